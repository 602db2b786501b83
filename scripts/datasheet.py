"""Plots and tables of doc/datasheet.rst, from signoff runs of the schematic."""

import argparse
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, loop, read
from model import report as model_report
from model import simulate as model_simulate
from model.parameters import ParameterError, load as load_parameters

CONFIG = "signoff/ldo.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_room", "ff_hot"]
OUT = ROOT / "build" / "datasheet"
PLOTS = ROOT / "doc" / "plots"
DATASHEET = ROOT / "doc" / "datasheet.rst"

# Our own runs: the curves at tt, and the figures that no row of the whole run gives
SIMS = {
    "step": ("step", "tt", ["retention=0,1"]),
    "loop": ("loop", "tt", ["retention=0"]),
    "startup": ("startup", "tt", ["fullload=0,1"]),
    "wake": ("wake", "ss_hot", []),
    "psr_sweep": ("psr_sweep", ",".join(CORNERS), ["retention=0,1", "fullload=0,1"]),
    "noise_density": ("noise_density", ",".join(CORNERS), ["retention=0,1"]),
    "line": ("line", ",".join(CORNERS), ["retention=0,1"]),
    "idle_hot": ("idle", "ss_hot,ff_hot", ["retention=0,1"]),
}

# Benches of the whole run that the table reads, for a run of our own when there is none
WHOLE_BENCHES = ["idle", "load_reg", "step", "loop", "startup", "wake", "regulator"]

# Characteristics: parameter, conditions, origin of the runs, bench, figure, filter, unit
ACTIVE = {"retention": 0}
RETENTION = {"retention": 1}
FULL_ACTIVE = {"retention": 0, "fullload": 1}
ROWS = [
    ("Ground current, 100 nA load", "tt, VIN 1.08 and 1.32 V, both ranges", "whole", "idle", "iq_na", {}, "nA"),
    ("Ground current, 2 uA load", "ss_hot and ff_hot, VIN 1.08 and 1.32 V, both ranges", "idle_hot", "idle", "iq_na", {}, "nA"),
    ("VOUT error from 0.9 V, minimum to full load", "active", "whole", "load_reg", "vout_error_mv", ACTIVE, "mV"),
    ("VOUT error from 0.9 V, minimum to full load", "retention", "whole", "load_reg", "vout_error_mv", RETENTION, "mV"),
    ("Undershoot, minimum load to 5 mA in 1 us", "active", "whole", "step", "undershoot_mv", ACTIVE, "mV"),
    ("Undershoot, minimum load to 500 uA in 1 us", "retention", "whole", "step", "undershoot_mv", RETENTION, "mV"),
    ("Overshoot on release, 5 mA to minimum load in 1 us", "active", "whole", "step", "overshoot_mv", ACTIVE, "mV"),
    ("Overshoot on release, 500 uA to minimum load in 1 us", "retention", "whole", "step", "overshoot_mv", RETENTION, "mV"),
    ("Release to VOUT within 0.9 V +- 35 mV", "active", "whole", "step", "settle_us", ACTIVE, "us"),
    ("Release to VOUT within 0.9 V +- 35 mV", "retention", "whole", "step", "settle_us", RETENTION, "us"),
    ("Droop detector firing after the ramp starts", "active, 5 mA in 1 us", "whole", "step", "fire_ns", ACTIVE, "ns"),
    ("Droop detector firing after the ramp starts", "retention, 500 uA in 1 us", "whole", "step", "fire_ns", RETENTION, "ns"),
    ("Phase margin, least of five loads and two probes", "active", "whole", "loop", "pm_deg", ACTIVE, "deg"),
    ("Phase margin, least of five loads and two probes", "retention", "whole", "loop", "pm_deg", RETENTION, "deg"),
    ("Start-up, EN to VOUT within 2 %", "minimum load", "whole", "startup", "settle_us", {"fullload": 0}, "us"),
    ("Start-up, EN to VOUT within 2 %", "5 mA", "whole", "startup", "settle_us", {"fullload": 1}, "us"),
    ("Supply rejection at 1 kHz", "5 mA, active", "psr_sweep", "psr_sweep", "psr_1khz_db", FULL_ACTIVE, "dB"),
    ("Supply rejection at 1 MHz", "5 mA, active", "psr_sweep", "psr_sweep", "psr_1mhz_db", FULL_ACTIVE, "dB"),
    ("Output noise, 10 Hz to 100 kHz", "minimum load, active", "noise_density", "noise_density", "noise_uvrms", ACTIVE, "uVrms"),
    ("Output noise, 10 Hz to 100 kHz", "minimum load, retention", "noise_density", "noise_density", "noise_uvrms", RETENTION, "uVrms"),
    ("RANGE falling to all ten segments on G", "wake during a ramp from 500 uA to 5 mA", "whole", "wake", "wake_join_ns", {}, "ns"),
    ("VOUT dip on a wake", "wake during a ramp from 500 uA to 5 mA", "whole", "wake", "wake_dip_mv", {}, "mV"),
    ("VOUT peak on VIN 1.08 to 1.32 V in 1 us", "minimum load, active", "line", "line", "rise_deviation_mv", ACTIVE, "mV"),
    ("VOUT peak on VIN 1.08 to 1.32 V in 1 us", "minimum load, retention", "line", "line", "rise_deviation_mv", RETENTION, "mV"),
    ("VOUT peak on VIN 1.32 to 1.08 V in 1 us", "minimum load, active", "line", "line", "fall_deviation_mv", ACTIVE, "mV"),
    ("VOUT peak on VIN 1.32 to 1.08 V in 1 us", "minimum load, retention", "line", "line", "fall_deviation_mv", RETENTION, "mV"),
    ("VIN rise to VOUT back within 35 mV", "minimum load, active", "line", "line", "rise_back_us", ACTIVE, "us"),
    ("VIN rise to VOUT back within 35 mV", "minimum load, retention", "line", "line", "rise_back_us", RETENTION, "us"),
    ("VIN fall to VOUT back within 35 mV", "minimum load, active", "line", "line", "fall_back_us", ACTIVE, "us"),
    ("VIN fall to VOUT back within 35 mV", "minimum load, retention", "line", "line", "fall_back_us", RETENTION, "us"),
    ("Undershoot, minimum load to 5 mA in 1 us", "active, behavioural model", "whole", "model", "model_undershoot_mv", {}, "mV"),
    ("Model against transistors, that undershoot", "active", "whole", "model", "undershoot_error_pct", {}, "%"),
    ("Largest settled error, whole-regulator sequence", "enable, ranges, load steps", "whole", "regulator", "settled_error_mv", {}, "mV"),
    ("VOUT at 5 mA, 30 mismatch samples", "ss_cold, VIN 1.08 V", "whole", "mc", "vout_full_v", {}, "V"),
]

# A run whose operating point has VOUT outside the window is not regulating, and gives no figure
VOUT_TARGET = 0.9
VOUT_BAND = 0.035

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")
STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
ERROR = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small", re.M)


# Runs

def simulate(name, bench, corners, conditions):
    out = OUT / name
    command = ["signoff", "sim", CONFIG, bench, "-j", "2", "--corner", corners, "--out", str(out.relative_to(ROOT))]
    for condition in conditions:
        command += ["--at", condition]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)


def where(folder):
    """Corner and conditions of a run folder, as tt_retention_0.0 or ss_cold_sample_9."""
    corner = next((c for c in sorted(CORNERS, key=len, reverse=True) if folder.name.startswith(c)), None)
    if corner is None:
        return None, {}
    words = folder.name[len(corner):].strip("_").split("_")
    return corner, {key: float(value) for key, value in zip(words[::2], words[1::2])}


def figures(folder):
    """Figures that a run printed, none if ngspice reported an error, as signoff voids such a run."""
    values = {}
    log = folder / "run.log"
    if not log.is_file():
        log = folder / "command.log"
    if not log.is_file() or ERROR.search(log.read_text(errors="replace")):
        return values
    for log in ("run.log", "command.log", "post.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    try:
                        values[match[1]] = float(match[2])
                    except ValueError:
                        pass
    if abs(values.get("vout_op_v", VOUT_TARGET) - VOUT_TARGET) > VOUT_BAND:
        return {}
    return values


def reason(folder, figure=""):
    """Why a run gave no figure: ngspice's stop, a false operating point, or the post's refusal."""
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    stops = STOP.findall(log)
    if stops:
        return f"ngspice stopped at {float(stops[-1]) * 1e6:.0f} us (time step too small)"
    if "operating point could not be simulated" in log or "Transient op failed" in log:
        return "no operating point"
    operating = re.search(r"vout_op_v\s*=\s*(\S+)", log)
    if operating and abs(float(operating[1]) - VOUT_TARGET) > VOUT_BAND:
        return f"the operating point has VOUT at {float(operating[1]):.3g} V"
    post = folder / "post.log"
    printed = figures(folder)
    if printed.get("droop_fired") == 0:
        return "the detector did not fire"
    if printed.get(figure.removesuffix("_us")) == 0:
        return "VOUT is not back within 35 mV by the next edge"
    if post.is_file() and post.read_text().strip() and not FIGURE_LINE.match(post.read_text()):
        return "the post refused the run: " + post.read_text().strip().split(": ", 1)[-1].split(", so")[0]
    return "no figure"


def runs(base, bench, condition):
    """(corner, folder) of every run of bench under base whose conditions hold condition."""
    found = []
    for folder in sorted((base / "spec" / bench).glob("*")):
        corner, at = where(folder)
        if corner and all(at.get(key) == value for key, value in condition.items()):
            found.append((corner, folder))
    return found


def run_named(base, bench, corner="tt", **condition):
    matches = [folder for found, folder in runs(base, bench, condition) if found == corner]
    if not matches:
        raise MeasureError(f"no run of {bench} at {corner} with {condition} under {base}")
    return matches[0]


# Whole run and commits

def commit_of(folder):
    top = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    commit = top.stdout.strip() or "unknown"
    return commit + (" with uncommitted changes" if dirty.stdout.strip() else "")


def changed_inputs(whole):
    report = whole / "report.json"
    if not report.is_file():
        return None
    changed = []
    for path, digest in json.loads(report.read_text())["inputs"].items():
        here = ROOT / path
        if not here.is_file() or hashlib.sha256(here.read_bytes()).hexdigest() != digest:
            changed.append(path)
    return changed


# Table

def significant(value, digits=3):
    return f"{value:.{digits}g}"


def characteristics(bases):
    lines = []
    missing = []
    for parameter, conditions, origin, bench, figure, condition, unit in ROWS:
        base = bases[origin]
        values = {}
        gaps = []
        for corner, folder in runs(base, bench, condition):
            found = figures(folder)
            if figure in found:
                values.setdefault(corner, []).append(found[figure])
            else:
                gaps.append(f"{folder.name}: {reason(folder, figure)}")
        every = [value for corner_values in values.values() for value in corner_values]
        total = len(every) + len(gaps)
        if not total:
            continue
        typical = values.get("tt", [])
        cells = [parameter, conditions]
        cells += [significant(min(every)), significant(typical[0]) if len(typical) == 1 else "",
                  significant(max(every))] if every else ["", "", ""]
        label = "S" if origin == "whole" else "D"
        cells += [unit, "model" if bench == "model" else "schematic", label, f"{len(every)} of {total}"]
        lines.append(cells)
        if gaps:
            missing.append(f"{parameter} ({conditions}): " + "; ".join(gaps))
    return lines, missing


def list_table(caption, header, rows, widths):
    text = [f".. list-table:: {caption}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(text)


def limits(name):
    return {spec["name"]: spec for spec in tomllib.loads((ROOT / name).read_text()).get("spec", [])}


def pending():
    reasons = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        match = re.match(r"ldo:spec:(\w+)\s+(.*)", line)
        if match:
            reasons[match[1]] = match[2]
    return reasons


def misses(whole, own):
    """Rows of the whole run that are not met, with the pending list's reason.

    own picks the rows of signoff/ldo.toml, else those of the specification's limits.
    """
    report = whole / "report.json"
    reasons = pending()
    specs = limits(CONFIG if own else "signoff/ldo.limits.toml")
    rows = []
    if report.is_file():
        for item in json.loads(report.read_text())["checks"]["spec"]["items"]:
            if item["status"] == "pass" or item["name"] not in specs:
                continue
            spec = specs[item["name"]]
            gaps = re.match(r"(\d+ of \d+ runs gave no value)", item["text"])
            result = gaps[1] if gaps else item["text"].split(";")[0]
            rows.append([item["name"], limit_text(spec), result, reasons.get(item["name"], "")])
    else:
        for name, text in reasons.items():
            if name in specs:
                rows.append([name, limit_text(specs[name]), "", text])
    return rows


def limit_text(spec):
    bound = f"at most {spec['max']}" if "max" in spec else f"at least {spec['min']}"
    return f"{bound} {spec.get('unit', '')}".strip()


def replace_block(text, name, block):
    pattern = re.compile(rf"(\.\. begin generated {name}\n).*?(\.\. end generated {name}\n)", re.S)
    if not pattern.search(text):
        raise SystemExit(f"{DATASHEET}: no generated block named {name}")
    return pattern.sub(lambda match: match[1] + "\n" + block + "\n\n" + match[2], text)


# Plots

def canvas(rows=1, columns=1, height=3.2):
    fig, axes = plt.subplots(rows, columns, figsize=(6.4, height), sharex="col", squeeze=False)
    for axis in axes.flat:
        axis.grid(True, linewidth=0.4, alpha=0.5)
        axis.tick_params(labelsize=8)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(PLOTS / name, dpi=90, pil_kwargs={"optimize": True})
    plt.close(fig)


def window(t, start, end, *signals):
    inside = (t >= start) & (t <= end)
    return [t[inside] * 1e6] + [signal[inside] for signal in signals]


def plot_load(base):
    fig, axes = canvas(2, 2, 4.0)
    for column, (retention, name) in enumerate(((0, "active, 5 mA"), (1, "retention, 500 uA"))):
        wave = read(run_named(base, "step", retention=retention) / "step.txt")
        t, vout, iload = window(wave.real("time"), 410e-6, 600e-6, wave.real("v(vout)"), wave.real("iload"))
        axes[0, column].plot(t, vout, linewidth=0.8)
        axes[0, column].set_title(name, fontsize=9)
        axes[1, column].plot(t, iload * 1e3, linewidth=0.8, color="tab:orange")
        axes[1, column].set_xlabel("time (us)", fontsize=8)
    axes[0, 0].set_ylabel("VOUT (V)", fontsize=8)
    axes[1, 0].set_ylabel("load (mA)", fontsize=8)
    save(fig, "load_transient.png")


def return_ratio(path):
    wave = read(path)
    T = loop.return_ratio(*[wave.complex(name) for name in ("va1", "vb1", "ip1", "va2", "vb2", "ip2")])
    return wave.real("frequency"), T


def plot_loop(base):
    folder = run_named(base, "loop", retention=0)
    fig, axes = canvas(2, 1, 4.0)
    for point, load in ((1, "minimum load"), (5, "5 mA")):
        for probe, style in (("g", "-"), ("ctrl", "--")):
            frequency, T = return_ratio(folder / f"point_{point}" / f"loop_{probe}.txt")
            label = f"{load}, {'G' if probe == 'g' else 'VCTRL'}"
            axes[0, 0].semilogx(frequency, 20 * np.log10(np.abs(T)), style, linewidth=0.8, label=label)
            axes[1, 0].semilogx(frequency, loop.phase_deg(T), style, linewidth=0.8)
    axes[0, 0].axhline(0, color="black", linewidth=0.5)
    axes[0, 0].set_ylabel("loop gain (dB)", fontsize=8)
    axes[1, 0].set_ylabel("phase (deg)", fontsize=8)
    axes[1, 0].set_xlabel("frequency (Hz)", fontsize=8)
    axes[0, 0].legend(fontsize=7)
    save(fig, "loop_gain.png")


def plot_psr(base):
    fig, axes = canvas()
    for retention, fullload, label in ((0, 0, "active, minimum load"), (0, 1, "active, 5 mA"),
                                       (1, 0, "retention, minimum load"), (1, 1, "retention, 500 uA")):
        folder = run_named(base, "psr_sweep", retention=retention, fullload=fullload)
        if not figures(folder):
            print(f"plot_psr: {label} left out, {reason(folder)}", file=sys.stderr)
            continue
        wave = read(folder / "psr_sweep.txt")
        axes[0, 0].semilogx(wave.real("frequency"), wave.real("psr_db"), linewidth=0.8, label=label)
    axes[0, 0].set_ylabel("VOUT / VIN (dB)", fontsize=8)
    axes[0, 0].set_xlabel("frequency (Hz)", fontsize=8)
    axes[0, 0].legend(fontsize=7)
    save(fig, "psr.png")


def plot_noise(base):
    fig, axes = canvas()
    wave = read(run_named(base, "noise_density", retention=0) / "noise_density.txt")
    axes[0, 0].loglog(wave.real("frequency"), wave.real("density") * 1e9, linewidth=0.8)
    axes[0, 0].set_ylabel("VOUT noise (nV/rtHz)", fontsize=8)
    axes[0, 0].set_xlabel("frequency (Hz)", fontsize=8)
    save(fig, "noise.png")


def plot_startup(base):
    fig, axes = canvas()
    for fullload, label in ((0, "minimum load"), (1, "5 mA")):
        wave = read(run_named(base, "startup", fullload=fullload) / "startup.txt")
        t, vout = window(wave.real("time"), 0, 400e-6, wave.real("v(vout)"))
        axes[0, 0].plot(t, vout, linewidth=0.8, label=label)
    t, en = window(wave.real("time"), 0, 400e-6, wave.real("v(en)"))
    axes[0, 0].plot(t, en, linewidth=0.8, color="gray", label="EN")
    axes[0, 0].set_ylabel("voltage (V)", fontsize=8)
    axes[0, 0].set_xlabel("time (us)", fontsize=8)
    axes[0, 0].legend(fontsize=7)
    save(fig, "startup.png")


def plot_wake(base):
    wave = read(run_named(base, "wake", corner="ss_hot") / "wake.txt")
    t, vout, range_pin, gate_sw, g = window(wave.real("time"), 940e-6, 980e-6, wave.real("v(vout)"),
                                           wave.real("range"), wave.real("gate_sw"), wave.real("g"))
    fig, axes = canvas(2, 1, 4.0)
    axes[0, 0].plot(t, vout, linewidth=0.8)
    axes[0, 0].set_ylabel("VOUT (V)", fontsize=8)
    for signal, label in ((range_pin, "RANGE"), (g, "G"), (gate_sw, "GATE_SW")):
        axes[1, 0].plot(t, signal, linewidth=0.8, label=label)
    axes[1, 0].set_ylabel("voltage (V)", fontsize=8)
    axes[1, 0].set_xlabel("time (us)", fontsize=8)
    axes[1, 0].legend(fontsize=7)
    save(fig, "wake.png")


def plot_model(base):
    """The model's active step against the transistors' at tt, both from the whole run's model bench."""
    folder = base / "spec" / "model" / "tt"
    try:
        parameters = load_parameters(folder / "parameters.json")
    except ParameterError as error:
        raise MeasureError(str(error)) from None
    wave = read(folder / "blocks" / "step.txt")
    t, vout = window(wave.real("time"), 419.5e-6, 423e-6, wave.real("v(vout)"))
    time, model_vout, _, _, _ = model_simulate.load_step(parameters, parameters["i_load_min"], 5e-3, 1e-6,
                                                         run_time=3.6e-6)
    fig, axes = canvas(1, 1, 2.8)
    axes[0, 0].plot(t - 420, vout, linewidth=0.8, label="transistors")
    axes[0, 0].plot((time - model_simulate.STEP_START) * 1e6, model_vout - model_vout[0] + vout[0],
                    linewidth=0.8, label="model")
    axes[0, 0].set_xlabel("time from the start of the ramp (us)", fontsize=8)
    axes[0, 0].set_ylabel("VOUT (V)", fontsize=8)
    axes[0, 0].legend(fontsize=8)
    save(fig, "model_step.png")


def model_tables(base):
    """Droop against step and edge, VOUT against load and the line steps, from the model at tt."""
    parameters = load_parameters(base / "spec" / "model" / "tt" / "parameters.json")
    lines = ["Undershoot from the minimum load, against the step and its edge:", ""]
    lines += model_report.droop_table(parameters)
    lines += ["", "Settled VOUT against load, with the EA and with VCTRL frozen at its idle level:", ""]
    lines += model_report.load_table(parameters)
    up = model_report.line_step(parameters, 1.08, 1.32)
    down = model_report.line_step(parameters, 1.32, 1.08)
    lines += ["", f"VIN 1.08 to 1.32 V in 1 us lifts the model's VOUT by {up[0]:.0f} mV, and 1.32 to 1.08 V "
                  f"lowers it by {down[1]:.0f} mV, at the minimum load. The model runs only 3 us past each edge, "
                  f"so it leaves out the slow fall that the transistors show tens of microseconds after VIN falls."]
    return "\n".join(markdown_to_grid(lines))


def markdown_to_grid(lines):
    """The report's pipe tables as rst list tables."""
    out = []
    table = []
    for line in lines + [""]:
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if not all(set(cell) <= {"-"} for cell in cells):
                table.append(cells)
            continue
        if table:
            out += [".. list-table::", "   :header-rows: 1", ""]
            for row in table:
                out.append("   * - " + row[0])
                out += [f"     - {cell}" for cell in row[1:]]
            out.append("")
            table = []
        out.append(line)
    return out


def plot_line(base):
    fig, axes = canvas(2, 1, 4.0)
    for retention, label in ((0, "active"), (1, "retention")):
        wave = read(run_named(base, "line", retention=retention) / "line.txt")
        axes[0, 0].plot(wave.real("time") * 1e6, wave.real("v(vout)"), linewidth=0.8, label=label)
    axes[1, 0].plot(wave.real("time") * 1e6, wave.real("v(vin)"), linewidth=0.8, color="gray")
    axes[0, 0].set_ylabel("VOUT (V)", fontsize=8)
    axes[0, 0].legend(fontsize=7)
    axes[1, 0].set_ylabel("VIN (V)", fontsize=8)
    axes[1, 0].set_xlabel("time (us)", fontsize=8)
    save(fig, "line_transient.png")


# Area

def size(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def device_areas():
    """MIM plate area and MOS gate area (W x L) of the macro, in um2, by instance from ldo down."""
    cells = {}
    for path in (ROOT / "ip").glob("*.spice"):
        cell = None
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1].lower()
                cells[cell] = []
            elif words[0].lower() == ".ends":
                cell = None
            elif cell and words[0][0] in "Xx":
                model = [word for word in words[1:] if "=" not in word][-1].lower()
                cells[cell].append((model, dict(word.split("=", 1) for word in words if "=" in word)))

    def total(cell):
        mim = gate = 0.0
        for model, parameters in cells[cell]:
            if model in cells:
                inner = total(model)
                mim, gate = mim + inner[0], gate + inner[1]
            elif model == "cap_cmim":
                mim += size(parameters["w"]) * size(parameters["l"]) * 1e12
            elif model.startswith("sg13_"):
                gate += size(parameters["w"]) * size(parameters["l"]) * 1e12
        return mim, gate

    return total("ldo")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", default="build/signoff/ldo", help="folder of a whole signoff run")
    parser.add_argument("--reuse", action="store_true", help="keep our own runs that are already there")
    args = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)
    bases = {}
    for name, (bench, corners, conditions) in SIMS.items():
        bases[name] = OUT / name
        if not (args.reuse and bases[name].is_dir()):
            simulate(name, bench, corners, conditions)
            (OUT / f"{name}.commit").write_text(commit_of(ROOT) + "\n")
    own_commits = sorted({(OUT / f"{name}.commit").read_text().strip() if (OUT / f"{name}.commit").is_file()
                          else "unknown" for name in SIMS})

    whole = Path(args.signoff)
    whole = whole if whole.is_absolute() else ROOT / whole
    if (whole / "spec" / "values.csv").is_file():
        changed = changed_inputs(whole)
        whole_text = f"``signoff run {CONFIG}`` on commit {commit_of(whole)}"
        if changed:
            whole_text += f", whose inputs differ from this tree's in {', '.join(changed)}"
    else:
        whole = OUT / "whole"
        if not (args.reuse and whole.is_dir()):
            command = ["signoff", "sim", CONFIG, *WHOLE_BENCHES, "-j", "2", "--samples", "0",
                       "--out", str(whole.relative_to(ROOT))]
            print(" ".join(command), flush=True)
            subprocess.run(command, cwd=ROOT)
        whole_text = (f"``signoff sim {CONFIG} {' '.join(WHOLE_BENCHES)} --samples 0`` over each row's "
                      f"corners, by this script, on commit {commit_of(ROOT)}")
    bases["whole"] = whole

    for plot, base in ((plot_load, "step"), (plot_loop, "loop"), (plot_psr, "psr_sweep"), (plot_noise, "noise_density"),
                       (plot_startup, "startup"), (plot_wake, "wake"), (plot_line, "line"), (plot_model, "whole")):
        try:
            plot(bases[base])
        except MeasureError as error:
            print(f"{plot.__name__}: {error}", file=sys.stderr)

    rows, missing = characteristics(bases)
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source", "Run", "Runs"]
    table = list_table("Characteristics", header, rows, [28, 20, 7, 7, 7, 6, 9, 4, 7])
    table += (f"\n\nS is {whole_text}. D is ``make datasheet`` (``python3 scripts/datasheet.py``), its runs on "
              f"commit {' and '.join(own_commits)}.")
    if missing:
        table += " These runs gave no figure:\n\n" + "\n".join(f"- {line}" for line in missing)
    header = ["Row", "Limit", "Result", "Reason"]
    miss_table = list_table("Rows of the specification not met, schematic", header, misses(whole, False), [18, 12, 25, 45])
    own_table = list_table("Rows of our own not met, schematic", header, misses(whole, True), [18, 12, 25, 45])
    mim, gate = device_areas()
    area = (f"The schematic holds {mim:.0f} um2 of cap_cmim plate and {gate:.0f} um2 of MOS gate (W x L). This is the "
            f"sum of device areas from ``ip/``, not a drawn area.")

    try:
        model = model_tables(whole) + f"\n\nFrom the parameters that {whole_text} fitted at tt."
    except (ParameterError, model_simulate.ModelError) as error:
        model = f"No model tables: {error}."

    text = DATASHEET.read_text()
    for name, block in (("characteristics", table), ("misses", miss_table), ("own misses", own_table), ("area", area),
                        ("model", model)):
        text = replace_block(text, name, block)
    DATASHEET.write_text(text)


if __name__ == "__main__":
    main()
