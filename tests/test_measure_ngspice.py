import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import read, write


def ngspice(deck, folder):
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH; these tests need it")
    result = subprocess.run([program, "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def post(script, folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / script)], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_transient_file_from_ngspice(tmp_path):
    ngspice("step_source.sp", tmp_path)
    wave = read(tmp_path / "step.txt")
    assert wave.names == ["time", "v(vout)", "iload"]
    assert wave.real("time")[-1] == pytest.approx(100e-6)
    assert np.interp(14e-6, wave["time"], wave["v(vout)"]) == pytest.approx(0.85, abs=1e-6)

    figures = post("step.py", tmp_path)
    assert figures == pytest.approx(
        {"undershoot_mv": 80, "overshoot_mv": 70, "settle_us": 2.6, "settle_rise_us": 4.6}, abs=1e-3)


def exact_loop(frequency):
    """Return ratio of tian_loop.sp with the probes shorted."""
    s = 2j * np.pi * frequency
    first_stage = 1e-3 * (1e6 * 10e6 / 11e6) / (1 + s * (1e6 * 10e6 / 11e6) * 159.155e-12)
    zi = 1e6 / (1 + s * 1e6 * 159e-12)
    return first_stage * zi / (1e3 + zi)


def settled_point(folder):
    """The settling run and operating points of a loop point, as the loop bench writes them."""
    time = np.linspace(0, 1.2e-3, 121)
    write(folder / "settle.txt", "time", time, {
        "v(vin)": np.full(time.size, 1.2), "v(asked)": np.zeros(time.size), "v(vout)": np.full(time.size, 0.9),
        "v(xdut.xcore.ready)": np.full(time.size, 1.2), "v(xdut.xcore.xrange.retain)": np.zeros(time.size)})
    frequency = np.logspace(0, 8, 5)
    for probe in ("g", "ctrl"):
        write(folder / f"op_{probe}.txt", "frequency", frequency,
              {f"{name}{run}": np.full(frequency.size, value, complex)
               for run in ("1", "2") for name, value in (("vout", 0.9), ("ready", 1.2), ("retain", 0.0))})


def test_tian_files_from_ngspice(tmp_path):
    (tmp_path / "point_1").mkdir()
    ngspice("tian_loop.sp", tmp_path)
    settled_point(tmp_path / "point_1")
    wave = read(tmp_path / "point_1" / "loop_g.txt")
    assert wave.names == ["frequency", "va1", "vb1", "ip1", "va2", "vb2", "ip2"]
    assert all(np.iscomplexobj(wave[name]) for name in wave.names[1:])

    low, high = 1e3, 1e9
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(exact_loop(middle)) > 1 else (low, middle)
    phase_margin = 180 + np.degrees(np.angle(exact_loop(low)))

    figures = post("loop.py", tmp_path)
    assert figures["pm_g_deg"] == pytest.approx(phase_margin, abs=0.02)
    assert figures["pm_ctrl_deg"] == pytest.approx(phase_margin, abs=0.02)
    assert figures["crossover_hz"] == pytest.approx(low, rel=1e-3)
    assert figures["phase180_found"] == 0
