import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import write

TIME = np.linspace(0, 850e-6, 8501)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "droop_line.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True, timeout=60)


def write_run(folder, vout):
    vin = np.interp(TIME, [0, 650e-6, 651e-6, 750e-6, 751e-6, 850e-6], [1.08, 1.08, 1.32, 1.32, 1.08, 1.08])
    droop = np.where((TIME > 651e-6) & (TIME < 652e-6), 0.2, 1e-5)
    write(folder / "droop_line.txt", "time", TIME,
          {"v(vout)": vout, "v(vin)": vin, "v(xdut.xcore.droop)": droop, "ipull": droop * 1e-5})


def test_droop_line_figures(tmp_path):
    vout = np.interp(TIME, [0, 651e-6, 660e-6, 751e-6, 770e-6, 850e-6], [0.9, 0.9, 1.05, 0.9, 0.8, 0.9])
    write_run(tmp_path, vout)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["droop_peak_v"]) == pytest.approx(0.2)
    assert float(figures["pull_peak_ua"]) == pytest.approx(2.0)
    assert float(figures["vout_max_v"]) == pytest.approx(1.05)
    assert float(figures["vout_min_v"]) == pytest.approx(0.8)


@pytest.mark.parametrize("vout, message", [
    (np.full(TIME.size, 0.5), "outside 0.9 V"),
    (np.interp(TIME, [0, 600e-6, 650e-6, 850e-6], [0.9, 0.9, 0.91, 0.91]), "moves by 10 mV"),
])
def test_droop_line_refuses_a_start_that_does_not_regulate(tmp_path, vout, message):
    write_run(tmp_path, vout)
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr
