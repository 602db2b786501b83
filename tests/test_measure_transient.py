import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.transient import (average, idle_currents, phase_errors, range_held, settle_time, startup_response,
                               settled_points, step_response)

us = 1e-6
TIME = np.linspace(0, 100 * us, 10001)


def pwl(*corners, t=TIME):
    times, values = zip(*corners)
    return np.interp(t, np.array(times) * us, values)


# Rise from 10 to 11 us, fall from 60 to 61 us
ILOAD = pwl((0, 1e-7), (10, 1e-7), (11, 5e-3), (60, 5e-3), (61, 1e-7), (100, 1e-7))

# Dip of 80 mV at the rise, back in the window at 15.5 us; 70 mV up at the fall, back in at 63.5 us
VOUT = pwl((0, 0.9), (10, 0.9), (11, 0.82), (18, 0.89), (60, 0.89), (61, 0.96), (67, 0.9), (100, 0.9))


def test_step_figures():
    figures = step_response(TIME, VOUT, ILOAD)
    assert figures["undershoot_mv"] == pytest.approx(80, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(70, abs=0.01)
    assert figures["settle_rise_us"] == pytest.approx(15.5 - 10.9, abs=0.001)
    assert figures["settle_us"] == pytest.approx(63.5 - 60.9, abs=0.001)
    assert "md_peak_ua" not in figures


def test_step_levels_come_from_before_each_edge():
    # VOUT sits at 0.95 V before the rise: the undershoot counts from there
    vout = pwl((0, 0.95), (10, 0.95), (11, 0.82), (18, 0.89), (60, 0.89), (61, 0.96), (67, 0.9), (100, 0.9))
    assert step_response(TIME, vout, ILOAD)["undershoot_mv"] == pytest.approx(130, abs=0.01)


def test_step_without_overshoot_gives_zero():
    vout = pwl((0, 0.9), (10, 0.9), (11, 0.82), (18, 0.89), (60, 0.89), (61, 0.88), (67, 0.885), (100, 0.885))
    assert step_response(TIME, vout, ILOAD)["overshoot_mv"] == pytest.approx(0, abs=1e-6)


def test_step_miller_current_peak():
    imd = pwl((0, 1e-8), (30, 2.5e-5), (40, 1e-6), (100, 1e-8))
    assert step_response(TIME, VOUT, ILOAD, imd)["md_peak_ua"] == pytest.approx(25)


def test_step_still_outside_at_end_fails():
    vout = pwl((0, 0.9), (10, 0.9), (11, 0.82), (18, 0.89), (60, 0.89), (61, 0.96), (100, 0.94))
    with pytest.raises(MeasureError, match="outside"):
        step_response(TIME, vout, ILOAD)


def test_step_unsettled_before_fall_fails():
    vout = pwl((0, 0.9), (10, 0.9), (11, 0.82), (60, 0.85), (61, 0.96), (67, 0.9), (100, 0.9))
    with pytest.raises(MeasureError, match="outside"):
        step_response(TIME, vout, ILOAD)


def test_step_without_history_before_rise_fails():
    iload = pwl((0, 1e-7), (0.5, 1e-7), (1.5, 5e-3), (60, 5e-3), (61, 1e-7), (100, 1e-7))
    with pytest.raises(MeasureError, match="outside the run"):
        step_response(TIME, VOUT, iload)


def test_step_without_fall_fails():
    iload = pwl((0, 1e-7), (10, 1e-7), (11, 5e-3), (100, 5e-3))
    with pytest.raises(MeasureError, match="falling edge"):
        step_response(TIME, VOUT, iload)


def test_settle_counts_the_last_exit():
    t = np.linspace(0, 10, 11)
    v = np.array([1.0, 0.0, 1.0, 0.0, 0.0, 0.5, 0.0, 0.0, 0.0, 0.0, 0.0])
    assert settle_time(t, v, 0.0, 0.0, 0.25) == pytest.approx(5.5)
    assert settle_time(t, v, 6.0, 0.0, 0.25) == 0


def test_average_is_time_weighted():
    t = np.array([0.0, 0.1, 0.2, 10.0])
    y = np.array([0.0, 0.1, 0.2, 10.0])
    assert average(t, y, 0.0, 10.0) == pytest.approx(5.0)
    assert average(t, y, 5.0, 10.0) == pytest.approx(7.5)


SHORT_DRIFT = 20 * us
START_TIME = np.linspace(0, 1500 * us, 15001)
ENABLE = pwl((0, 0), (10, 0), (10.1, 1.2), (1500, 1.2), t=START_TIME)


def test_startup_figures():
    en = pwl((0, 0), (5, 0), (6, 1.2), (100, 1.2))
    vout = pwl((0, 0), (10, 0), (30, 0.95), (40, 0.9), (100, 0.9))
    figures = startup_response(TIME, vout, en, drift_window=SHORT_DRIFT)
    assert figures["settle_us"] == pytest.approx(36.4 - 5.5, abs=0.001)
    assert figures["overshoot_mv"] == pytest.approx(50, abs=0.01)
    assert figures["final_v"] == pytest.approx(0.9)


def test_startup_without_overshoot():
    en = pwl((0, 0), (5, 0), (6, 1.2), (100, 1.2))
    vout = pwl((0, 0), (10, 0), (30, 0.88), (100, 0.88))
    figures = startup_response(TIME, vout, en, drift_window=SHORT_DRIFT)
    assert figures["overshoot_mv"] == 0
    assert figures["settle_us"] == pytest.approx(10 + 20 * 0.98 - 5.5, abs=0.001)


@pytest.mark.parametrize("corners", [
    [(0, 0), (10, 0), (30, 0.8), (95, 0.8), (99.5, 0.9), (100, 0.9)],
    [(0, 0), (10, 0), (30, 0.9), (98.5, 0.9), (98.9, 0.95), (99.3, 0.9), (100, 0.9)],
])
def test_startup_still_moving_at_the_end_fails(corners):
    en = pwl((0, 0), (5, 0), (6, 1.2), (100, 1.2))
    with pytest.raises(MeasureError, match="run too short"):
        startup_response(TIME, pwl(*corners), en, drift_window=SHORT_DRIFT)


FALL_TAU = 300


def overshoot_then_slow_fall(t):
    """Up to 1.03 V at 60 us, above 1.0 V until about 145 us, then a slow fall to 0.906 V."""
    fall = 0.906 + 0.124 * np.exp(-(t / us - 60) / FALL_TAU)
    return np.where(t < 60 * us, np.interp(t / us, [0, 10, 60], [0, 0, 1.03]), fall)


def test_startup_overshoot_then_slow_fall_gives_the_long_time():
    vout = overshoot_then_slow_fall(START_TIME)
    figures = startup_response(START_TIME, vout, ENABLE)
    final = figures["final_v"]
    entry = 60 + FALL_TAU * np.log(0.124 / (final - 0.906 + 0.02 * final))
    assert final == pytest.approx(0.907, abs=2e-4)
    assert figures["settle_us"] == pytest.approx(entry - 10.05, abs=0.5)
    assert 600 < figures["settle_us"] < 650
    assert figures["overshoot_mv"] == pytest.approx(123, abs=0.5)


def test_startup_overshoot_then_slow_fall_cut_short_fails():
    short = START_TIME[START_TIME <= 360 * us]
    with pytest.raises(MeasureError, match="has not settled"):
        startup_response(short, overshoot_then_slow_fall(short), ENABLE[:short.size])


def test_startup_slow_drift_out_of_the_window_fails():
    vout = pwl((0, 0), (10, 0), (60, 0.9), (1500, 0.83), t=START_TIME)
    with pytest.raises(MeasureError, match="has not settled"):
        startup_response(START_TIME, vout, ENABLE)


def test_startup_settled_outside_the_window_fails():
    vout = pwl((0, 0), (10, 0), (60, 0.85), (1500, 0.85), t=START_TIME)
    with pytest.raises(MeasureError, match="outside 0.9 V"):
        startup_response(START_TIME, vout, ENABLE)


def test_startup_run_shorter_than_the_drift_window_fails():
    short = START_TIME[START_TIME <= 80 * us]
    vout = pwl((0, 0), (10, 0), (30, 0.9), (80, 0.9), t=short)
    with pytest.raises(MeasureError, match="shorter than"):
        startup_response(short, vout, ENABLE[:short.size])


def test_startup_that_never_comes_up_fails():
    with pytest.raises(MeasureError, match="did not start"):
        startup_response(START_TIME, np.zeros_like(START_TIME), ENABLE)


def test_startup_without_enable_fails():
    with pytest.raises(MeasureError, match="EN does not rise"):
        startup_response(START_TIME, pwl((0, 0.9), (1500, 0.9), t=START_TIME), np.zeros_like(START_TIME))


def test_idle_average_over_second_half():
    # Dense samples where ivin is low: a plain sample mean would read low
    t = np.concatenate((np.linspace(0, 50, 51), np.linspace(50.5, 60, 500), np.linspace(61, 100, 40))) * us
    ivin = pwl((0, 5e-6), (49, 5e-6), (50, 100e-9), (100, 300e-9), t=t)
    ibias = np.full_like(t, 50e-9)
    iout = np.full_like(t, 100e-9)
    figures = idle_currents(t, ivin, ibias, iout)
    assert figures["iq_na"] == pytest.approx(150, abs=0.01)
    assert figures["ivin_na"] == pytest.approx(200, abs=0.01)
    assert figures["ibias_na"] == pytest.approx(50, abs=0.01)


NAMES = ["enable", "wake", "full", "sleep"]


def regulator_run(levels, dips):
    """Phases start at 0, 25, 50 and 75 us, each dips at its start and then holds its level."""
    phase = pwl((0, 0), (24.9, 0), (25, 1), (49.9, 1), (50, 2), (74.9, 2), (75, 3), (100, 3))
    corners = [(0, 0.9)]
    for k, (level, dip) in enumerate(zip(levels, dips)):
        start = 25 * k
        corners += [(start + 1, corners[-1][1] - dip), (start + 10, level), (start + 25, level)]
    return phase, pwl(*corners)


@pytest.mark.parametrize("levels, worst", [
    ([0.94, 0.91, 0.895, 0.9], 40),
    ([0.9, 0.91, 0.895, 0.87], 30),
])
def test_regulator_worst_error_either_end(levels, worst):
    phase, vout = regulator_run(levels, [0.0, 0.06, 0.01, 0.02])
    figures = phase_errors(TIME, vout, phase, NAMES)
    assert figures["settled_error_mv"] == pytest.approx(worst, abs=0.01)
    for name, level in zip(NAMES, levels):
        assert figures[f"error_{name}_mv"] == pytest.approx(abs(level - 0.9) * 1e3, abs=0.01)


def test_regulator_dips():
    phase, vout = regulator_run([0.91, 0.9, 0.89, 0.9], [0.03, 0.06, 0.01, 0.02])
    figures = phase_errors(TIME, vout, phase, NAMES)
    assert figures["dip_enable_mv"] == pytest.approx(30, abs=0.01)
    assert figures["dip_wake_mv"] == pytest.approx(60, abs=0.01)
    assert figures["dip_full_mv"] == pytest.approx(10, abs=0.01)
    assert figures["dip_sleep_mv"] == pytest.approx(20, abs=0.01)
    assert figures["wake_dip_mv"] == figures["dip_wake_mv"]


def test_regulator_name_count_must_match():
    phase, vout = regulator_run([0.9] * 4, [0.0] * 4)
    with pytest.raises(MeasureError, match="3 phase names given but the run has 4"):
        phase_errors(TIME, vout, phase, NAMES[:3])


def test_regulator_needs_wake():
    phase, vout = regulator_run([0.9] * 4, [0.0] * 4)
    with pytest.raises(MeasureError, match="wake"):
        phase_errors(TIME, vout, phase, ["a", "b", "c", "d"])


def test_regulator_phase_must_count_up():
    phase = pwl((0, 0), (25, 0), (25.01, 2), (100, 2))
    with pytest.raises(MeasureError, match="jumps from 0 to 2"):
        phase_errors(TIME, np.full_like(TIME, 0.9), phase, ["wake", "b"])


def test_regulator_short_phase_fails():
    phase = pwl((0, 0), (99.97, 0), (99.98, 1), (100, 1))
    with pytest.raises(MeasureError, match="fewer than 3"):
        phase_errors(TIME, np.full_like(TIME, 0.9), phase, ["wake", "b"])


RAMP = 10
HOLD = 300


def load_points(levels, offsets=None, recoveries=None, rooms=None, drift=None):
    """Stepped load from 0 in 1 uA steps, each point a 10 us ramp and a 300 us hold.

    At the end of point k's ramp VOUT sits offsets[k] from its level and comes back to
    it in a straight line over recoveries[k] us. drift = (k, volts) moves point k by that
    much over each of its last two 100 us.
    """
    count = len(levels)
    period = RAMP + HOLD
    offsets = offsets or [0.0] * count
    recoveries = recoveries or [20.0] * count
    rooms = rooms or [0.2] * count
    t = np.linspace(0, period * count * us, period * count * 10 + 1)

    load = [(0, 0.0), (period, 0.0)]
    vout = [(0, levels[0]), (period, levels[0])]
    for k in range(1, count):
        start = k * period
        edge_end = start + RAMP
        load += [(edge_end, k * 1e-6), (start + period, k * 1e-6)]
        vout += [(edge_end, levels[k] + offsets[k]), (edge_end + recoveries[k], levels[k]),
                 (start + period, levels[k])]
    if drift:
        k, volts = drift
        end = (k + 1) * period
        vout = [corner for corner in vout if corner[0] < end - 200 or corner[0] > end]
        vout += [(end - 200, levels[k]), (end, levels[k] + 2 * volts)]
        vout.sort(key=lambda corner: corner[0])

    index = np.minimum((t / (period * us)).astype(int), count - 1)
    tail = np.full_like(t, 0.7)
    return t, pwl(*vout, t=t), tail + np.array(rooms)[index], tail, index.astype(float), pwl(*load, t=t)


def test_load_regulation_settled_staircase():
    # From below in 60 us, from above in 40 us, from below in 100 us, all against a 1 mV band
    t, vout, ve, tail, phase, iload = load_points(
        [0.905, 0.9, 0.893, 0.91], offsets=[0, -0.03, 0.02, -0.04], recoveries=[0, 60, 40, 100],
        rooms=[0.2, 0.15, 0.3, 0.25])
    figures = settled_points(t, vout, ve, tail, phase, iload)
    assert list(figures) == ["vout_error_mv", "vout_min_v", "vout_max_v", "ea_headroom_mv",
                             "settle_1_us", "settle_2_us", "settle_3_us", "settle_max_us", "drift_max_mv"]
    assert figures["vout_error_mv"] == pytest.approx(10, abs=1e-6)
    assert figures["vout_min_v"] == pytest.approx(0.893)
    assert figures["vout_max_v"] == pytest.approx(0.91)
    assert figures["ea_headroom_mv"] == pytest.approx(150, abs=1e-6)
    assert figures["settle_1_us"] == pytest.approx(60 * (1 - 1 / 30), abs=0.01)
    assert figures["settle_2_us"] == pytest.approx(40 * (1 - 1 / 20), abs=0.01)
    assert figures["settle_3_us"] == pytest.approx(100 * (1 - 1 / 40), abs=0.01)
    assert figures["settle_max_us"] == figures["settle_3_us"]
    assert figures["drift_max_mv"] == pytest.approx(0, abs=1e-6)


def test_load_regulation_point_inside_the_band_settles_at_once():
    t, vout, ve, tail, phase, iload = load_points([0.9, 0.9], offsets=[0, 0.0008])
    assert settled_points(t, vout, ve, tail, phase, iload)["settle_1_us"] == 0


@pytest.mark.parametrize("levels", [[0.91, 0.9, 0.895, 0.88], [0.88, 0.895, 0.9, 0.91]])
def test_load_regulation_takes_the_worst_point_in_either_order(levels):
    t, vout, ve, tail, phase, iload = load_points(levels, rooms=[0.2, 0.15, 0.3, 0.25])
    figures = settled_points(t, vout, ve, tail, phase, iload)
    assert figures["vout_error_mv"] == pytest.approx(20, abs=1e-6)
    assert figures["vout_min_v"] == pytest.approx(0.88)
    assert figures["vout_max_v"] == pytest.approx(0.91)
    assert figures["ea_headroom_mv"] == pytest.approx(150, abs=1e-6)


@pytest.mark.parametrize("recoveries, worst", [([0, 80, 30, 20], 80), ([0, 20, 30, 80], 80)])
def test_load_regulation_takes_the_longest_settling_in_either_order(recoveries, worst):
    t, vout, ve, tail, phase, iload = load_points([0.9] * 4, offsets=[0, -0.02, -0.02, -0.02],
                                                  recoveries=recoveries)
    assert settled_points(t, vout, ve, tail, phase, iload)["settle_max_us"] == pytest.approx(worst * 0.95, abs=0.01)


def test_load_regulation_error_above_the_target_counts_too():
    t, vout, ve, tail, phase, iload = load_points([0.9, 0.94])
    assert settled_points(t, vout, ve, tail, phase, iload)["vout_error_mv"] == pytest.approx(40, abs=1e-6)


def test_load_regulation_reads_only_the_settled_end_of_each_point():
    t, vout, ve, tail, phase, iload = load_points([0.9, 0.9], offsets=[0, -0.2], recoveries=[0, 150])
    assert settled_points(t, vout, ve, tail, phase, iload)["vout_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("point", [1, 3])
def test_load_regulation_drift_within_the_limit_passes(point):
    # 2.5 mV over the last 100 us, 5 mV over the last 200 us
    t, vout, ve, tail, phase, iload = load_points([0.9] * 4, drift=(point, 0.0025))
    assert settled_points(t, vout, ve, tail, phase, iload)["drift_max_mv"] == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("point", [1, 3])
def test_load_regulation_drifting_point_fails(point):
    t, vout, ve, tail, phase, iload = load_points([0.9] * 4, drift=(point, 0.004))
    with pytest.raises(MeasureError, match=f"moves by 4 mV over the last 100 us of the point from {point * 310} us"):
        settled_points(t, vout, ve, tail, phase, iload)


def test_load_regulation_drifting_first_point_fails():
    t, vout, ve, tail, phase, iload = load_points([0.9] * 3, drift=(0, 0.004))
    with pytest.raises(MeasureError, match="moves by 4 mV over the last 100 us of the point from 0 us"):
        settled_points(t, vout, ve, tail, phase, iload)


def test_load_regulation_needs_two_points():
    t, vout, ve, tail, phase, iload = load_points([0.9])
    with pytest.raises(MeasureError, match="at least 2"):
        settled_points(t, vout, ve, tail, phase, iload)


def test_load_regulation_point_shorter_than_the_drift_window_fails():
    t, vout, ve, tail, phase, iload = load_points([0.9] * 3)
    phase = np.where(t > 340 * us, 2.0, phase)
    with pytest.raises(MeasureError, match="the point from 310 us holds 30 us, shorter than the 100 us"):
        settled_points(t, vout, ve, tail, phase, iload)


def test_load_regulation_load_that_does_not_change_fails():
    t, vout, ve, tail, phase, iload = load_points([0.9] * 3)
    iload = np.minimum(iload, 1e-6)
    with pytest.raises(MeasureError, match="does not change at the point from 620 us"):
        settled_points(t, vout, ve, tail, phase, iload)


def test_load_regulation_load_edge_inside_the_drift_window_fails():
    t, vout, ve, tail, phase, iload = load_points([0.9] * 3)
    iload = pwl((0, 0), (310, 0), (320, 1e-6), (620, 1e-6), (850, 2e-6), (930, 2e-6), t=t)
    with pytest.raises(MeasureError, match=r"from 620 us ends 80\.0\d* us before the point does, inside its drift window"):
        settled_points(t, vout, ve, tail, phase, iload)


def test_load_regulation_load_leaving_its_level_fails():
    t, vout, ve, tail, phase, iload = load_points([0.9] * 3)
    iload = np.where((t > 700 * us) & (t < 710 * us), 1.5e-6, iload)
    with pytest.raises(MeasureError, match="load does not stay at its level in the point from 620 us"):
        settled_points(t, vout, ve, tail, phase, iload)


def test_load_regulation_garbled_phase_fails():
    t, vout, ve, tail, phase, iload = load_points([0.9] * 3)
    phase = np.where(phase > 1.5, 3.0, phase)
    with pytest.raises(MeasureError, match="jumps from 1 to 3"):
        settled_points(t, vout, ve, tail, phase, iload)


def test_load_regulation_load_moving_in_the_first_point_fails():
    t, vout, ve, tail, phase, iload = load_points([0.9] * 3)
    iload = np.where((t > 100 * us) & (t < 110 * us), 5e-7, iload)
    with pytest.raises(MeasureError, match="load moves during the first point"):
        settled_points(t, vout, ve, tail, phase, iload)


def test_load_regulation_in_retention_held_passes():
    t, vout, ve, tail, phase, iload = load_points([0.9, 0.9, 0.9])
    range_held(t, phase, np.ones_like(t), np.full_like(t, 1.1))


def test_load_regulation_asked_active_ignores_the_range_signal():
    t, vout, ve, tail, phase, iload = load_points([0.9, 0.9])
    range_held(t, phase, np.zeros_like(t), np.zeros_like(t))


def test_load_regulation_left_retention_fails():
    t, vout, ve, tail, phase, iload = load_points([0.9, 0.9, 0.9])
    retain = np.where(t > 900 * us, 0.0, 1.1)
    with pytest.raises(MeasureError, match="active range at the point from 620 us"):
        range_held(t, phase, np.ones_like(t), retain)


def test_load_regulation_retention_left_only_during_the_start_up_is_fine():
    t, vout, ve, tail, phase, iload = load_points([0.9, 0.9, 0.9])
    retain = np.where(t < 150 * us, 0.0, 1.1)
    range_held(t, phase, np.ones_like(t), retain)
