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


def idle_columns(vout):
    return {"ivin": pwl((0, 5e-6), (49, 5e-6), (50, 100e-9), (100, 300e-9)),
            "ibias": np.full_like(TIME, 50e-9), "iout": np.full_like(TIME, 100e-9), "v(vout)": vout}


def test_idle_end_to_end(tmp_path):
    write(tmp_path / "idle.txt", "time", TIME, idle_columns(pwl((0, 0.7), (40, 0.9), (100, 0.902))))
    figures = figures_of(run_post("idle.py", tmp_path))
    assert figures == pytest.approx({"iq_na": 150, "ivin_na": 200, "ibias_na": 50, "vout_idle_v": 0.901}, abs=0.001)


def test_idle_reports_a_vout_that_does_not_regulate(tmp_path):
    write(tmp_path / "idle.txt", "time", TIME, idle_columns(pwl((0, 1.04), (100, 1.04))))
    figures = figures_of(run_post("idle.py", tmp_path))
    assert figures["vout_idle_v"] == pytest.approx(1.04)
    assert figures["iq_na"] == pytest.approx(150, abs=0.001)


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


SETTLE_TIME = np.linspace(0, 1e-3, 1001)


def write_point(folder, k, g_vectors, ctrl_vectors, vout=0.9, drift=0.0, retain=0.0, asked=0.0, ac_vout=None):
    """One load point's folder: its settling run, both probes' loop files and their operating points."""
    point = folder / f"point_{k}"
    point.mkdir()
    write(point / "loop_g.txt", "frequency", FREQUENCY, g_vectors)
    write(point / "loop_ctrl.txt", "frequency", FREQUENCY, ctrl_vectors)
    tail = np.clip((SETTLE_TIME - 0.9e-3) / 0.1e-3, 0, 1)
    write(point / "settle.txt", "time", SETTLE_TIME, {
        "v(vin)": np.full(SETTLE_TIME.size, 1.2), "v(asked)": np.full(SETTLE_TIME.size, asked),
        "v(vout)": vout - drift + drift * tail, "v(xdut.xcore.ready)": np.full(SETTLE_TIME.size, 1.2),
        "v(xdut.xcore.xrange.retain)": np.full(SETTLE_TIME.size, retain)})
    state = {"vout": vout if ac_vout is None else ac_vout, "ready": 1.2, "retain": retain}
    for probe in ("g", "ctrl"):
        columns = {f"{name}{run}": np.full(FREQUENCY.size, value, complex)
                   for run in ("1", "2") for name, value in state.items()}
        write(point / f"op_{probe}.txt", "frequency", FREQUENCY, columns)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_loop_takes_the_worst_point(tmp_path, order):
    g_cases = [loop_case(3e6), loop_case(1e6)]
    ctrl_cases = [loop_case(5e6, 5e7), loop_case(2e6)]
    for k, index in enumerate(order, start=1):
        write_point(tmp_path, k, g_cases[index][0], ctrl_cases[1 - index][0])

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
    write_point(tmp_path, 1, vectors, vectors)
    figures = figures_of(run_post("loop.py", tmp_path))
    assert figures["phase180_found"] == 0
    assert "gm_db" not in figures


def test_loop_prints_each_operating_point(tmp_path):
    vectors, _ = loop_case(3e6)
    write_point(tmp_path, 1, vectors, vectors, vout=0.91, drift=0.002)
    write_point(tmp_path, 2, vectors, vectors, vout=0.895, drift=0.001, retain=1.2, asked=1.0)
    figures = figures_of(run_post("loop.py", tmp_path))
    assert figures["vout_op_1_v"] == pytest.approx(0.91)
    assert figures["vout_op_2_v"] == pytest.approx(0.895)
    assert figures["op_drift_mv"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("point, message", [
    ({"vout": 0.5}, "VOUT is 0.5 V"),
    ({"retain": 1.2}, "active range was asked but the settling run's end is in the retention"),
    ({"asked": 1.0}, "retention range was asked but the settling run's end is in the active"),
    ({"drift": 0.005}, "has not settled"),
    ({"ac_vout": 0.85}, r"VOUT is 0\.85 V at \.ac run 1"),
    ({"asked": 0.5}, "the asked range is 0.5"),
])
def test_loop_refuses_a_false_operating_point(tmp_path, point, message):
    vectors, _ = loop_case(3e6)
    write_point(tmp_path, 1, vectors, vectors, **point)
    assert_fails(run_post("loop.py", tmp_path), message)


@pytest.mark.parametrize("points, missing, message", [
    ([], None, "no point_<k> folders"),
    ([1, 3], None, r"numbered \[1, 3\], expected 1 to N"),
    ([1], "loop_ctrl.txt", r"point_1/loop_ctrl\.txt: file missing"),
    ([1], "op_g.txt", r"point_1/op_g\.txt: file missing"),
    ([1], "settle.txt", r"point_1/settle\.txt: file missing"),
])
def test_loop_point_sets(tmp_path, points, missing, message):
    vectors, _ = loop_case(3e6)
    for k in points:
        write_point(tmp_path, k, vectors, vectors)
    if missing:
        (tmp_path / "point_1" / missing).unlink()
    assert_fails(run_post("loop.py", tmp_path), message)


def test_loop_stray_folder_fails(tmp_path):
    vectors, _ = loop_case(3e6)
    write_point(tmp_path, 1, vectors, vectors)
    (tmp_path / "point_x").mkdir()
    assert_fails(run_post("loop.py", tmp_path), "not a load point's folder")


def test_loop_real_column_fails(tmp_path):
    vectors, _ = loop_case(3e6)
    write_point(tmp_path, 1, vectors, dict(vectors, ip2=vectors["ip2"].real))
    assert_fails(run_post("loop.py", tmp_path), r"loop_ctrl\.txt: column 'ip2' is real")


LOAD_TIME = np.linspace(0, 1240 * us, 12401)


def load_reg_columns(drift=0.0):
    """Four points of 310 us, each a 10 us load ramp of 1 uA and a hold.

    VOUT comes back from 30 mV low in 60 us, from 20 mV high in 40 us and from 40 mV low in
    100 us, so against 1 mV it settles 58, 38 and 97.5 us after each ramp. drift moves the
    last point by that much over each of its last two 100 us.
    """
    def at(*corners):
        times, values = zip(*corners)
        return np.interp(LOAD_TIME, np.array(times) * us, values)
    vout = at((0, 0.9), (310, 0.9), (320, 0.865), (380, 0.895), (620, 0.895), (630, 0.91), (670, 0.89),
              (930, 0.89), (940, 0.845), (1040, 0.885), (1240, 0.885 + 2 * drift))
    iload = at((0, 0), (310, 0), (320, 1e-6), (620, 1e-6), (630, 2e-6), (930, 2e-6), (940, 3e-6), (1240, 3e-6))
    index = np.minimum((LOAD_TIME / (310 * us)).astype(int), 3)
    return {"v(vout)": vout, "ve": np.full_like(LOAD_TIME, 0.9), "tail": np.full_like(LOAD_TIME, 0.72),
            "phase": index.astype(float), "asked": np.ones_like(LOAD_TIME), "retain": np.full_like(LOAD_TIME, 1.1),
            "iload": iload}


def write_load_reg(folder, drop=None, **changes):
    columns = dict(load_reg_columns(), **changes)
    columns.pop(drop, None)
    write(folder / "load_reg.txt", "time", LOAD_TIME, columns)


def test_load_reg_end_to_end(tmp_path):
    write_load_reg(tmp_path)
    figures = figures_of(run_post("load_reg.py", tmp_path))
    assert list(figures) == ["vout_error_mv", "vout_min_v", "vout_max_v", "ea_headroom_mv",
                             "settle_1_us", "settle_2_us", "settle_3_us", "settle_max_us", "drift_max_mv"]
    assert figures["vout_error_mv"] == pytest.approx(15, abs=1e-3)
    assert figures["vout_min_v"] == pytest.approx(0.885, abs=1e-6)
    assert figures["vout_max_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["ea_headroom_mv"] == pytest.approx(180, abs=1e-3)
    assert figures["settle_1_us"] == pytest.approx(58, abs=0.01)
    assert figures["settle_2_us"] == pytest.approx(38, abs=0.01)
    assert figures["settle_3_us"] == pytest.approx(97.5, abs=0.01)
    assert figures["settle_max_us"] == pytest.approx(97.5, abs=0.01)
    assert figures["drift_max_mv"] == pytest.approx(0, abs=1e-6)


def test_load_reg_drift_within_the_limit_passes(tmp_path):
    write_load_reg(tmp_path, **{"v(vout)": load_reg_columns(drift=0.0025)["v(vout)"]})
    assert figures_of(run_post("load_reg.py", tmp_path))["drift_max_mv"] == pytest.approx(2.5, abs=1e-3)


def test_load_reg_drifting_point_fails(tmp_path):
    write_load_reg(tmp_path, **{"v(vout)": load_reg_columns(drift=0.004)["v(vout)"]})
    assert_fails(run_post("load_reg.py", tmp_path), "moves by 4 mV over the last 100 us of the point from 930 us")


def test_load_reg_missing_file(tmp_path):
    assert_fails(run_post("load_reg.py", tmp_path), r"load_reg\.txt: file missing")


@pytest.mark.parametrize("column", ["tail", "iload", "retain"])
def test_load_reg_missing_column(tmp_path, column):
    write_load_reg(tmp_path, drop=column)
    assert_fails(run_post("load_reg.py", tmp_path), f"no column '{re.escape(column)}'")


def test_load_reg_garbled_line(tmp_path):
    write_load_reg(tmp_path)
    lines = (tmp_path / "load_reg.txt").read_text().splitlines()
    lines[5000] = lines[5000][:20] + "#" + lines[5000][21:]
    (tmp_path / "load_reg.txt").write_text("\n".join(lines) + "\n")
    assert_fails(run_post("load_reg.py", tmp_path), r"load_reg\.txt:5001: not a number")


def test_load_reg_that_left_retention_fails(tmp_path):
    write_load_reg(tmp_path, retain=np.where(LOAD_TIME > 700 * us, 0.0, 1.1))
    assert_fails(run_post("load_reg.py", tmp_path), "active range at the point from 620 us")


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

