"""Waveform files as ngspice wrdata writes them with wr_singlescale and wr_vecnames.

The first line holds the names, the first column is the scale (time or
frequency), and a complex vector takes two neighbouring columns of the same
name, real part first.
"""

import math
from pathlib import Path

import numpy as np

SCALES = ("time", "frequency", "v-sweep")


class MeasureError(Exception):
    """A figure that cannot be decided from its input."""


class Waveform:
    def __init__(self, path, scale_name, scale, columns):
        self.path = Path(path)
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    @property
    def names(self):
        return [self.scale_name] + list(self.columns)

    def __contains__(self, name):
        return name == self.scale_name or name in self.columns

    def __getitem__(self, name):
        if name == self.scale_name:
            return self.scale
        if name not in self.columns:
            raise MeasureError(f"{self.path}: no column '{name}' (it has {', '.join(self.names)})")
        return self.columns[name]

    def real(self, name):
        values = self[name]
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is complex where a real vector is expected")
        return values

    def complex(self, name):
        values = self[name]
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is real where a complex AC vector is expected")
        return values


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file")

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = lines[0].split()
    groups = column_groups(path, header)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}:{number}: blank line inside the data (more than one sweep in the file?)")
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} values where the header has {len(header)} names "
                "(a vector name with spaces in it, or a cut line?)")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:80]}'")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is NaN or infinite")
        rows.append(row)

    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data line(s), too short to measure")

    data = np.array(rows)
    scale = data[:, 0]
    backwards = np.nonzero(np.diff(scale) < 0)[0]
    if backwards.size:
        raise MeasureError(
            f"{path}:{backwards[0] + 3}: {header[0]} goes backwards (two runs written into one file?)")

    columns = {}
    for name, first, width in groups:
        if width == 2:
            columns[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            columns[name] = data[:, first]
    return Waveform(path, header[0], scale, columns)


def column_groups(path, header):
    """Names with their first column and width, 2 for a complex vector."""
    if not header:
        raise MeasureError(f"{path}: empty header line")
    scale = header[0]
    if scale not in SCALES:
        if is_number(scale):
            raise MeasureError(f"{path}: no header line of names (was wr_vecnames set?)")
        raise MeasureError(f"{path}: first column is '{scale}', expected time, frequency or v-sweep")

    groups = []
    index = 1
    while index < len(header):
        name = header[index]
        width = 1
        while index + width < len(header) and header[index + width] == name:
            width += 1
        groups.append((name, index, width))
        index += width

    seen = set()
    for name, first, width in groups:
        if name in SCALES:
            raise MeasureError(f"{path}: the scale '{name}' appears again in the header (was wr_singlescale set?)")
        if name in seen:
            raise MeasureError(f"{path}: column '{name}' appears twice in the header")
        if width > 2 or (width == 2 and scale == "time"):
            raise MeasureError(f"{path}: column '{name}' is written {width} times in a row, which is ambiguous")
        seen.add(name)
    return groups


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def write(path, scale_name, scale, columns):
    """Write columns in the wrdata layout, a complex array as two columns."""
    names = [scale_name]
    parts = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            parts += [values.real, values.imag]
        else:
            names.append(name)
            parts.append(values.astype(float))

    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(parts):
        lines.append(" ".join(f"{value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")
