import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import write
from measure.loop import margins

us = 1e-6
TIME = np.linspace(0, 100 * us, 2001)


def pwl(*corners):
    times, values = zip(*corners)
    return np.interp(TIME, np.array(times) * us, values)


def run_post(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post" / script), *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    return figures


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


ILOAD = pwl((0, 1e-7), (10, 1e-7), (11, 5e-3), (60, 5e-3), (61, 1e-7), (100, 1e-7))
VOUT = pwl((0, 0.9), (10, 0.9), (11, 0.82), (18, 0.89), (60, 0.89), (61, 0.96), (67, 0.9), (100, 0.9))


def write_step(folder, **columns):
    write(folder / "step.txt", "time", TIME, columns)


def test_step_end_to_end(tmp_path):
    write_step(tmp_path, **{"v(vout)": VOUT, "iload": ILOAD, "imd": pwl((0, 0), (12, 3e-5), (20, 0), (100, 0))})
    figures = figures_of(run_post("step.py", tmp_path))
    assert list(figures) == ["undershoot_mv", "overshoot_mv", "settle_us", "settle_rise_us", "md_peak_ua"]
    assert figures["undershoot_mv"] == pytest.approx(80, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(70, abs=0.01)
    assert figures["settle_us"] == pytest.approx(2.6, abs=0.001)
    assert figures["settle_rise_us"] == pytest.approx(4.6, abs=0.001)
    assert figures["md_peak_ua"] == pytest.approx(30, abs=0.001)


def test_step_missing_file(tmp_path):
    assert_fails(run_post("step.py", tmp_path), r"step\.txt: file missing")


def test_step_missing_column(tmp_path):
    write_step(tmp_path, **{"v(vout)": VOUT})
    assert_fails(run_post("step.py", tmp_path), r"no column 'iload'")


def test_step_garbled_line(tmp_path):
    write_step(tmp_path, **{"v(vout)": VOUT, "iload": ILOAD})
    lines = (tmp_path / "step.txt").read_text().splitlines()
    lines[700] = lines[700][:20] + "#" + lines[700][21:]
    (tmp_path / "step.txt").write_text("\n".join(lines) + "\n")
    assert_fails(run_post("step.py", tmp_path), r"step\.txt:701: not a number")


def test_step_cut_short(tmp_path):
    write_step(tmp_path, **{"v(vout)": VOUT, "iload": ILOAD})
    lines = (tmp_path / "step.txt").read_text().splitlines()
    (tmp_path / "step.txt").write_text("\n".join(lines[:2]) + "\n")
    assert_fails(run_post("step.py", tmp_path), r"too short")


def test_step_run_ends_before_settling(tmp_path):
    vout = pwl((0, 0.9), (10, 0.9), (11, 0.82), (18, 0.89), (60, 0.89), (61, 0.96), (100, 0.95))
    write_step(tmp_path, **{"v(vout)": vout, "iload": ILOAD})
    assert_fails(run_post("step.py", tmp_path), r"cannot be decided")


def test_without_signoff_dir():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "benches/post/idle.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert_fails(result, "SIGNOFF_DIR is not set")


def test_startup_end_to_end(tmp_path):
    time = np.linspace(0, 300 * us, 3001)
    vout = np.interp(time, np.array([0, 10, 30, 40, 300]) * us, [0, 0, 0.95, 0.9, 0.9])
    en = np.interp(time, np.array([0, 5, 6, 300]) * us, [0, 0, 1.2, 1.2])
    write(tmp_path / "startup.txt", "time", time, {"v(vout)": vout, "v(en)": en})
    figures = figures_of(run_post("startup.py", tmp_path))
    assert figures == pytest.approx({"settle_us": 30.9, "overshoot_mv": 50, "final_v": 0.9}, abs=0.001)


def test_idle_end_to_end(tmp_path):
    columns = {"ivin": pwl((0, 5e-6), (49, 5e-6), (50, 100e-9), (100, 300e-9)),
               "ibias": np.full_like(TIME, 50e-9), "iout": np.full_like(TIME, 100e-9)}
    write(tmp_path / "idle.txt", "time", TIME, columns)
    figures = figures_of(run_post("idle.py", tmp_path))
    assert figures == pytest.approx({"iq_na": 150, "ivin_na": 200, "ibias_na": 50}, abs=0.001)


def write_regulator(folder):
    phase = pwl((0, 0), (24.9, 0), (25, 1), (49.9, 1), (50, 2), (74.9, 2), (75, 3), (100, 3))
    vout = pwl((0, 0.9), (1, 0.88), (10, 0.905), (25, 0.905), (26, 0.845), (35, 0.92), (50, 0.92),
               (75, 0.92), (76, 0.9), (100, 0.9))
    write(folder / "regulator.txt", "time", TIME, {"v(vout)": vout, "phase": phase})


def test_regulator_end_to_end(tmp_path):
    write_regulator(tmp_path)
    figures = figures_of(run_post("regulator.py", tmp_path, "--names", "enable,wake,full,sleep"))
    expected = {
        "error_enable_mv": 5, "dip_enable_mv": 20,
        "error_wake_mv": 20, "dip_wake_mv": 60,
        "error_full_mv": 20, "dip_full_mv": 0,
        "error_sleep_mv": 0, "dip_sleep_mv": 20,
        "settled_error_mv": 20, "wake_dip_mv": 60,
    }
    assert figures == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("gap, joined", [(0.5, False), (0.0, True)])
def test_regulator_wake_must_start_in_retention(tmp_path, gap, joined):
    phase = pwl((0, 0), (24.9, 0), (25, 1), (49.9, 1), (50, 2), (74.9, 2), (75, 3), (100, 3))
    vout = pwl((0, 0.9), (100, 0.9))
    g = np.full_like(TIME, 0.6)
    gate_sw = g + pwl((0, gap), (25, gap), (25.1, 0), (100, 0))
    write(tmp_path / "regulator.txt", "time", TIME, {"v(vout)": vout, "phase": phase, "gate_sw": gate_sw, "g": g})
    result = run_post("regulator.py", tmp_path, "--names", "enable,wake,full,sleep", "--wakes", "wake")
    figures = figures_of(result)
    assert "dip_full_mv" in figures
    if joined:
        assert "dip_wake_mv" not in figures and "error_wake_mv" not in figures and "wake_dip_mv" not in figures
        assert "already sits at G when the wake phase starts" in result.stderr
    else:
        assert figures["dip_wake_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("names, message", [
    ("enable,wake,full", "3 phase names given but the run has 4"),
    ("enable,rest,full,sleep", "no phase is named wake"),
    ("enable,wake,wake,sleep", "repeat"),
])
def test_regulator_bad_names(tmp_path, names, message):
    write_regulator(tmp_path)
    assert_fails(run_post("regulator.py", tmp_path, "--names", names), message)


FREQUENCY = np.logspace(0, 9, 721)
S = 2j * np.pi * FREQUENCY


def tian_vectors(gain, zo, zi):
    """Both runs on a source gain * v(b) behind zo at a, with zi from b to ground."""
    ip1 = -1 / (zo + zi - gain * zi)
    vb1 = zi * ip1
    va1 = vb1 + 1
    vb2 = zi * zo / (zo + zi - gain * zi)
    va2 = vb2
    ip2 = (gain - 1) * vb2 / zo
    return {"va1": va1, "vb1": vb1, "ip1": ip1, "va2": va2, "vb2": vb2, "ip2": ip2}


def loop_case(second_pole, third_pole=None):
    gain = -1e4 / ((1 + S / (2 * np.pi * 100)) * (1 + S / (2 * np.pi * second_pole)))
    if third_pole:
        gain = gain / (1 + S / (2 * np.pi * third_pole))
    zo = 10e3 / (1 + S * 10e3 * 1e-12)
    zi = 40e3 / (1 + S * 40e3 * 0.5e-12)
    return tian_vectors(gain, zo, zi), margins(FREQUENCY, -gain * zi / (zo + zi))


def write_loop(folder, probe, k, vectors):
    write(folder / f"loop_{probe}_{k}.txt", "frequency", FREQUENCY, vectors)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_loop_takes_the_worst_file(tmp_path, order):
    g_cases = [loop_case(3e6), loop_case(1e6)]
    ctrl_cases = [loop_case(5e6, 5e7), loop_case(2e6)]
    for k, index in enumerate(order, start=1):
        write_loop(tmp_path, "g", k, g_cases[index][0])
        write_loop(tmp_path, "ctrl", k, ctrl_cases[1 - index][0])

    figures = figures_of(run_post("loop.py", tmp_path))
    g_margins = [case[1][0] for case in g_cases]
    ctrl_margins = [case[1][0] for case in ctrl_cases]
    assert min(g_margins) + 5 < max(g_margins) and min(ctrl_margins) + 5 < max(ctrl_margins)
    assert min(g_margins) + 5 < min(ctrl_margins)

    for k, index in enumerate(order, start=1):
        assert figures[f"pm_g_{k}_deg"] == pytest.approx(g_margins[index], abs=0.01)
        assert figures[f"pm_ctrl_{k}_deg"] == pytest.approx(ctrl_margins[1 - index], abs=0.01)
    assert figures["pm_g_deg"] == pytest.approx(min(g_margins), abs=0.01)
    assert figures["pm_ctrl_deg"] == pytest.approx(min(ctrl_margins), abs=0.01)
    assert figures["pm_deg"] == pytest.approx(min(g_margins), abs=0.01)

    crossovers = [case[1][1] for case in g_cases + ctrl_cases]
    assert figures["crossover_hz"] == pytest.approx(min(crossovers), rel=1e-4)
    assert figures["phase180_found"] == 1
    assert figures["gm_db"] == pytest.approx(ctrl_cases[0][1][2], abs=0.01)


def test_loop_without_phase_crossing_prints_no_gain_margin(tmp_path):
    vectors, _ = loop_case(3e6)
    write_loop(tmp_path, "g", 1, vectors)
    write_loop(tmp_path, "ctrl", 1, vectors)
    figures = figures_of(run_post("loop.py", tmp_path))
    assert figures["phase180_found"] == 0
    assert "gm_db" not in figures


@pytest.mark.parametrize("files, message", [
    ([("g", 1)], "no loop_ctrl"),
    ([("g", 1), ("g", 2), ("ctrl", 1)], r"loop_g has files \[1, 2\] but loop_ctrl has \[1\]"),
    ([("g", 1), ("g", 3), ("ctrl", 1), ("ctrl", 3)], "expected 1 to N"),
    ([("g", 1), ("ctrl", 1), ("gate", 1)], "not a loop file of a known probe"),
])
def test_loop_file_sets(tmp_path, files, message):
    vectors, _ = loop_case(3e6)
    for probe, k in files:
        write_loop(tmp_path, probe, k, vectors)
    assert_fails(run_post("loop.py", tmp_path), message)


def test_loop_real_column_fails(tmp_path):
    vectors, _ = loop_case(3e6)
    write_loop(tmp_path, "g", 1, vectors)
    write_loop(tmp_path, "ctrl", 1, dict(vectors, ip2=vectors["ip2"].real))
    assert_fails(run_post("loop.py", tmp_path), r"loop_ctrl_1\.txt: column 'ip2' is real")


def write_load_reg(folder, drop=None, left=False):
    index = np.minimum((TIME / (25 * us)).astype(int), 3)
    columns = {"v(vout)": np.array([0.9, 0.895, 0.89, 0.885])[index], "ve": np.full_like(TIME, 0.9),
               "tail": np.full_like(TIME, 0.72), "phase": index.astype(float),
               "asked": np.ones_like(TIME), "retain": np.where(index > 1, 0.0, 1.1) if left else np.full_like(TIME, 1.1)}
    columns.pop(drop, None)
    write(folder / "load_reg.txt", "time", TIME, columns)


def test_load_reg_end_to_end(tmp_path):
    write_load_reg(tmp_path)
    figures = figures_of(run_post("load_reg.py", tmp_path))
    assert figures["vout_error_mv"] == pytest.approx(15, abs=1e-3)
    assert figures["ea_headroom_mv"] == pytest.approx(180, abs=1e-3)


def test_load_reg_missing_column(tmp_path):
    write_load_reg(tmp_path, drop="tail")
    assert_fails(run_post("load_reg.py", tmp_path), "tail")


def test_load_reg_missing_range_signal(tmp_path):
    write_load_reg(tmp_path, drop="retain")
    assert_fails(run_post("load_reg.py", tmp_path), "retain")


def test_load_reg_that_left_retention_fails(tmp_path):
    write_load_reg(tmp_path, left=True)
    assert_fails(run_post("load_reg.py", tmp_path), "active range at the point from 50 us")


WAKE_TIME = np.linspace(0, 100 * us, 40001)


def wake_columns(gap_before_second_wake):
    """Two wakes: RANGE crosses half way 5 ns before 30 and 80 us, GATE_SW comes within 30 mV of G 19 ns after."""
    def at(*corners):
        times, values = zip(*corners)
        return np.interp(WAKE_TIME, np.array(times) * us, values)
    g = np.full_like(WAKE_TIME, 0.5)
    gate_sw = at((0, 1.1), (30, 1.1), (30.02, 0.5), (60, 0.5), (60.1, 0.5 + gap_before_second_wake),
                 (80, 0.5 + gap_before_second_wake), (80.02, 0.5), (100, 0.5))
    return {
        "v(vout)": at((0, 0.9), (30, 0.9), (30.5, 0.85), (35, 0.9), (80, 0.9), (80.5, 0.88), (85, 0.9), (100, 0.9)),
        "range": at((0, 0.9), (29.99, 0.9), (30, 0), (60, 0), (60.01, 0.9), (79.99, 0.9), (80, 0), (100, 0)),
        "gate_sw": gate_sw,
        "g": g,
        "phase": at((0, 0), (20, 0), (20.001, 1), (25, 1), (25.001, 2), (50, 2), (50.001, 3), (55, 3), (55.001, 4),
                    (75, 4), (75.001, 5), (100, 5)),
    }


def test_wake_from_retention_end_to_end(tmp_path):
    write(tmp_path / "wake.txt", "time", WAKE_TIME, wake_columns(0.6))
    figures = figures_of(run_post("wake.py", tmp_path))
    assert figures["wake_dip_mv"] == pytest.approx(50, abs=0.5)
    assert figures["wake500_dip_mv"] == pytest.approx(20, abs=0.5)
    assert figures["wake500_join_ns"] == pytest.approx(24, abs=0.5)


def test_wake_when_already_active_fails(tmp_path):
    write(tmp_path / "wake.txt", "time", WAKE_TIME, wake_columns(0.0))
    assert_fails(run_post("wake.py", tmp_path), "already sits at G when RANGE falls in the wake500 phase")

