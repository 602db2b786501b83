import importlib.util
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, write

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

VDD = 1.2

# DROOP rises through half of VIN at 20.05 us and falls through it at 20.30 us,
# 50 ns after the droop starts and 100 ns after VOUT turns up.
PULSE = [(0, 0), (1e-6, 0), (1.1e-6, VDD), (1.2e-6, 0), (19.9e-6, 2e-6), (20.04e-6, 2e-6), (20.06e-6, VDD),
         (20.29e-6, VDD), (20.31e-6, 0), (20.6e-6, 0)]


def unit_wave(folder, droop):
    """A waveform in the unit deck's layout, 1 ns a sample, with DROOP through these points."""
    t = np.linspace(0, 20.6e-6, 20601)

    def through(points):
        times, values = zip(*points)
        return np.interp(t, times, values)

    # A pull of 100 uA at start-up, before the droop, and one of 40 uA at 20.1 us
    pull = through([(0, 1e-9), (1e-6, 1e-9), (1.1e-6, 100e-6), (1.2e-6, 1e-9), (20e-6, 1e-9), (20.1e-6, 40e-6),
                    (20.2e-6, 1e-9), (20.6e-6, 1e-9)])
    # VOUT is 0.84 V, 60 mV low, at the firing time
    vout = through([(0, 0.9), (20e-6, 0.9), (20.1e-6, 0.78), (20.2e-6, 0.76), (20.6e-6, 1.16)])
    write(folder / "droop_unit.txt", "time", t, {
        "v(droop)": through(droop),
        "i(vg)": -pull,
        "v(xdroop.d1)": np.full(t.size, VDD - 0.025),
        "v(xdroop.s)": np.full(t.size, 0.04),
        "v(xdroop.d2)": np.full(t.size, 1e-4),
        "v(vout)": vout,
    })


def test_pulse_gives_its_firing_time_and_end(tmp_path):
    unit_wave(tmp_path, PULSE)
    figures = crossings.droop_figures(tmp_path, VDD)
    assert figures == {
        "droop_idle_v": pytest.approx(2e-6, rel=1e-6),
        "d1_below_vin_mv": pytest.approx(25, abs=1e-6),
        "droop_fired": 1,
        "fire_ns": pytest.approx(50, abs=1e-3),
        "fire_droop_mv": pytest.approx(60, abs=1e-3),
        "pull_peak_ua": pytest.approx(40, abs=1e-3),
        "pulse_end_ns": pytest.approx(100, abs=1e-3),
    }


@pytest.mark.parametrize("peak", [2e-6, 0.4 * VDD])
def test_detector_that_never_fires(tmp_path, peak):
    unit_wave(tmp_path, [(0, 2e-6), (20.05e-6, 2e-6), (20.1e-6, peak), (20.3e-6, 2e-6), (20.6e-6, 2e-6)])
    figures = crossings.droop_figures(tmp_path, VDD)
    assert figures["droop_fired"] == 0
    assert set(figures) == {"droop_idle_v", "d1_below_vin_mv", "droop_fired"}


def test_droop_still_high_at_the_end_fails(tmp_path):
    unit_wave(tmp_path, PULSE[:-3] + [(20.6e-6, VDD)])
    with pytest.raises(MeasureError, match="still high at 20.6 us"):
        crossings.droop_figures(tmp_path, VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="file missing"):
        crossings.droop_figures(tmp_path, VDD)


@pytest.mark.parametrize("text, message", [
    (" time v(droop) i(vg) v(xdroop.d1) v(vout)\n 0 0 0 1.2 0.9\n 1e-9 0 0 1.2\n", "values where the header has"),
    (" time v(droop) i(vg) v(xdroop.d1) v(vout)\n 0 0 0 1.2 0.9\n 1e-9 0 0 1.2 nan\n", "NaN"),
    (" time i(vg) v(xdroop.d1) v(vout)\n 0 0 1.2 0.9\n 1e-9 0 1.2 0.9\n", "no column 'v\\(droop\\)'"),
    ("", "empty"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    (tmp_path / "droop_unit.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        crossings.droop_figures(tmp_path, VDD)


class FakeCorner:
    def preamble(self, title):
        return f"{title}\n.include header.spice\n.include cells.spice\n"


def test_unit_deck_stands_behind_the_corner_header():
    lines = crossings.unit_deck(FakeCorner()).splitlines()
    assert lines[:3] == [crossings.UNIT_DECK.read_text().splitlines()[0], ".include header.spice",
                         ".include cells.spice"]
    assert not any(line.startswith(".include ../ip") for line in lines)
    assert any(line.startswith("XDROOP ") for line in lines)
    assert lines[-1] == ".end"


def corner_environment(monkeypatch, folder, ngspice):
    """A corner as signoff sets it for a command bench, with a stand-in for ngspice first on PATH."""
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* stand-in\n")
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\n{ngspice}\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_ILOAD_MIN", "1e-7")


def test_run_writes_the_deck_in_the_run_folder_and_reads_its_waveform(tmp_path, monkeypatch):
    unit_wave(tmp_path, PULSE)
    (tmp_path / "droop_unit.txt").rename(tmp_path / "prepared.txt")
    corner_environment(monkeypatch, tmp_path, "cp prepared.txt droop_unit.txt")
    figures = crossings.figures()
    assert figures["fire_ns"] == pytest.approx(50, abs=1e-3)
    assert figures["pulse_end_ns"] == pytest.approx(100, abs=1e-3)
    deck = (tmp_path / "droop_unit.sp").read_text().splitlines()
    assert deck[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]


def test_simulation_error_fails(tmp_path, monkeypatch):
    unit_wave(tmp_path, PULSE)
    corner_environment(monkeypatch, tmp_path, "echo 'Error: unknown subckt: ldo_droop'")
    with pytest.raises(MeasureError, match="ngspice says 'error:'"):
        crossings.figures()
