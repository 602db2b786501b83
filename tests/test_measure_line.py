import numpy as np
import pytest

from measure import write
from test_measure_post import assert_fails, figures_of, run_post

us = 1e-6
TIME = np.arange(0, 800.05, 0.1) * us


def pwl(*corners):
    times, values = zip(*corners)
    return np.interp(TIME, np.array(times) * us, values)


VIN = pwl((0, 1.08), (120, 1.08), (121, 1.32), (420, 1.32), (421, 1.08), (800, 1.08))
VOUT = pwl((0, 0.9), (120, 0.9), (125, 1.1), (200, 0.9), (421, 0.9), (470, 0.8), (600, 0.9), (800, 0.9))


def write_line(folder, vout=VOUT, vin=VIN):
    zeros = np.zeros_like(TIME)
    write(folder / "line.txt", "time", TIME, {"v(vout)": vout, "v(vin)": vin, "range": zeros, "join": zeros})


def test_line_end_to_end(tmp_path):
    write_line(tmp_path)
    figures = figures_of(run_post("line.py", tmp_path))
    assert figures["settled_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["rise_deviation_mv"] == pytest.approx(200, abs=0.01)
    assert figures["fall_deviation_mv"] == pytest.approx(-100, abs=0.01)
    assert figures["rise_back_us"] == pytest.approx(66.875, abs=0.01)
    assert figures["fall_back_us"] == pytest.approx(134.5, abs=0.01)
    assert figures["vout_late_v"] == pytest.approx(0.9, abs=1e-6)


def test_line_refuses_a_drifting_start(tmp_path):
    write_line(tmp_path, vout=VOUT + pwl((0, 0), (120, 0.02), (800, 0.02)))
    assert_fails(run_post("line.py", tmp_path), "has not settled")


def test_line_not_back_gives_a_flag_and_no_time(tmp_path):
    write_line(tmp_path, vout=pwl((0, 0.9), (120, 0.9), (125, 1.1), (420, 1.0), (470, 0.8), (800, 0.8)))
    figures = figures_of(run_post("line.py", tmp_path))
    assert figures["rise_back"] == 0 and "rise_back_us" not in figures
    assert figures["fall_back"] == 0 and "fall_back_us" not in figures


def test_line_without_a_step(tmp_path):
    write_line(tmp_path, vin=np.full_like(TIME, 1.08))
    assert_fails(run_post("line.py", tmp_path), "never steps up")
