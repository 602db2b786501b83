import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.transient import held_step, low_vout_trip, retention_entry

us = 1e-6
TIME = np.linspace(0, 200 * us, 40001)


def pwl(*corners, t=TIME):
    times, values = zip(*corners)
    return np.interp(t, np.array(times) * us, values)


# Rise from 50 to 51 us, held to the end at 200 us
ILOAD = pwl((0, 1e-7), (50, 1e-7), (51, 5e-4), (200, 5e-4))
QUIET = np.zeros_like(TIME)


def pulses(*starts, width=0.1):
    pulse = np.zeros_like(TIME)
    for start in starts:
        pulse[(TIME >= start * us) & (TIME < (start + width) * us)] = 1.1
    return pulse


def test_settled_hold():
    # 90 mV dip, back inside 0.9 V +- 35 mV at 53.22 us, 12 mV high at the end
    vout = pwl((0, 0.9), (50, 0.9), (51.5, 0.81), (54, 0.89), (150, 0.905), (200, 0.912))
    figures = held_step(TIME, vout, ILOAD, pulses(51.2))
    assert figures["hold_error_mv"] == pytest.approx(12, abs=0.01)
    assert figures["outside_us"] == pytest.approx(53.21875 - 50, abs=1e-4)
    assert figures["firings"] == 1


def test_error_is_the_worst_of_the_last_20_us_on_either_side():
    high = pwl((0, 0.9), (50, 0.9), (185, 0.9), (190, 0.95), (195, 0.9), (200, 0.88))
    low = pwl((0, 0.9), (50, 0.9), (185, 0.9), (190, 0.85), (195, 0.9), (200, 0.92))
    assert held_step(TIME, high, ILOAD, QUIET)["hold_error_mv"] == pytest.approx(50, abs=0.01)
    assert held_step(TIME, low, ILOAD, QUIET)["hold_error_mv"] == pytest.approx(50, abs=0.01)


def test_swing_before_the_last_20_us_does_not_count():
    vout = pwl((0, 0.9), (50, 0.9), (100, 0.7), (150, 1.1), (179, 0.9), (200, 0.9))
    assert held_step(TIME, vout, ILOAD, QUIET)["hold_error_mv"] == pytest.approx(0, abs=0.01)


def test_oscillation_stays_outside_to_the_end():
    vout = 0.9 + 0.15 * np.sin(2 * np.pi * TIME / (0.47 * us)) * (TIME > 51 * us)
    figures = held_step(TIME, vout, ILOAD, pulses(*np.arange(52, 199, 0.47)))
    assert figures["hold_error_mv"] == pytest.approx(150, abs=0.5)
    assert figures["outside_us"] == pytest.approx(150, abs=0.47)
    assert figures["firings"] == len(np.arange(52, 199, 0.47))


def test_quiet_detector_counts_no_firing():
    vout = pwl((0, 0.9), (50, 0.9), (51.5, 0.88), (60, 0.9), (200, 0.9))
    figures = held_step(TIME, vout, ILOAD, QUIET + 0.02)
    assert figures["firings"] == 0
    assert figures["outside_us"] == pytest.approx(0, abs=1e-9)


def test_short_hold_fails():
    iload = pwl((0, 1e-7), (150, 1e-7), (151, 5e-4), (200, 5e-4))
    with pytest.raises(MeasureError, match="held for 49"):
        held_step(TIME, np.full_like(TIME, 0.9), iload, QUIET)


def test_load_that_falls_again_fails():
    iload = pwl((0, 1e-7), (50, 1e-7), (51, 5e-4), (150, 5e-4), (151, 1e-7), (200, 1e-7))
    with pytest.raises(MeasureError, match="falls again"):
        held_step(TIME, np.full_like(TIME, 0.9), iload, QUIET)


def test_flat_load_fails():
    with pytest.raises(MeasureError, match="never rises"):
        held_step(TIME, np.full_like(TIME, 0.9), np.full_like(TIME, 1e-7), QUIET)


ENTRY_TIME = np.linspace(0, 500 * us, 50001)
REQUEST = pwl((0, 0), (100, 0), (100.1, 1), (500, 1), t=ENTRY_TIME)


def test_entry_held():
    retain = pwl((0, 0), (101, 0), (102, 1.2), (500, 1.2), t=ENTRY_TIME)
    # 40 mV sag to 0.86 V, below the window from 118.375 to 123.625 us
    vout = pwl((0, 0.9), (100, 0.9), (121, 0.86), (142, 0.9), (500, 0.9), t=ENTRY_TIME)
    figures = retention_entry(ENTRY_TIME, vout, REQUEST, retain)
    assert figures["retention_held"] == 1
    assert figures["entry_sag_mv"] == pytest.approx(40, abs=0.01)
    assert figures["entry_low_us"] == pytest.approx(5.25, abs=0.01)


def test_entry_left_for_the_active_range_fails_the_figure():
    retain = pwl((0, 0), (101, 0), (102, 1.2), (205, 1.2), (206, 0), (500, 0), t=ENTRY_TIME)
    vout = pwl((0, 0.9), (100, 0.9), (150, 0.85), (200, 0.9), (500, 0.9), t=ENTRY_TIME)
    figures = retention_entry(ENTRY_TIME, vout, REQUEST, retain)
    assert figures["retention_held"] == 0
    assert figures["entry_sag_mv"] == pytest.approx(50, abs=0.01)


def test_entry_held_with_vout_off_its_level_fails_the_figure():
    # Retention stays set but VOUT has run up to 1.02 V by the end of the hold
    retain = pwl((0, 0), (101, 0), (102, 1.2), (500, 1.2), t=ENTRY_TIME)
    vout = pwl((0, 0.9), (100, 0.9), (120, 1.02), (500, 1.02), t=ENTRY_TIME)
    figures = retention_entry(ENTRY_TIME, vout, REQUEST, retain)
    assert figures["retention_held"] == 0
    assert figures["entry_sag_mv"] == pytest.approx(0, abs=1e-9)


def test_entry_never_taken():
    vout = np.full_like(ENTRY_TIME, 0.9)
    assert retention_entry(ENTRY_TIME, vout, REQUEST, np.zeros_like(ENTRY_TIME))["retention_held"] == 0


def test_entry_run_too_short_fails():
    request = pwl((0, 0), (300, 0), (300.1, 1), (500, 1), t=ENTRY_TIME)
    with pytest.raises(MeasureError, match="shorter than 300 us"):
        retention_entry(ENTRY_TIME, np.full_like(ENTRY_TIME, 0.9), request, np.zeros_like(ENTRY_TIME))


def test_entry_without_request_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        retention_entry(ENTRY_TIME, np.full_like(ENTRY_TIME, 0.9), np.zeros_like(ENTRY_TIME),
                        np.zeros_like(ENTRY_TIME))


GROWTH = np.linspace(0, 1000 * us, 100001)
GROWTH_LOAD = np.minimum(1e-7 * np.exp(np.maximum(GROWTH - 600 * us, 0) / (40 * us)), 5e-3)


def test_trip_point():
    # 0.902 V before the growth, falling 0.1 mV/us from 700 us, latch set at 900 us
    vout = pwl((0, 0.902), (700, 0.902), (1000, 0.872), t=GROWTH)
    forced = np.where(GROWTH >= 900 * us, 1.2, 0.0)
    figures = low_vout_trip(GROWTH, vout, forced, GROWTH_LOAD, 600 * us)
    assert figures["trip_v"] == pytest.approx(0.882, abs=1e-5)
    assert figures["trip_drop_mv"] == pytest.approx(20, abs=0.01)
    assert figures["sag_before_trip_mv"] == pytest.approx(20, abs=0.01)
    assert figures["trip_load_ua"] == pytest.approx(0.1 * np.exp(7.5), rel=1e-3)


def test_sag_before_trip_counts_the_lowest_point():
    vout = pwl((0, 0.902), (700, 0.902), (800, 0.85), (900, 0.88), (1000, 0.88), t=GROWTH)
    forced = np.where(GROWTH >= 950 * us, 1.2, 0.0)
    figures = low_vout_trip(GROWTH, vout, forced, GROWTH_LOAD, 600 * us)
    assert figures["trip_drop_mv"] == pytest.approx(22, abs=0.01)
    assert figures["sag_before_trip_mv"] == pytest.approx(52, abs=0.01)


def test_trip_never_set_fails():
    with pytest.raises(MeasureError, match="never forced"):
        low_vout_trip(GROWTH, np.full_like(GROWTH, 0.9), np.zeros_like(GROWTH), GROWTH_LOAD, 600 * us)


def test_trip_already_forced_fails():
    forced = np.where(GROWTH >= 300 * us, 1.2, 0.0)
    with pytest.raises(MeasureError, match="already forced"):
        low_vout_trip(GROWTH, np.full_like(GROWTH, 0.9), forced, GROWTH_LOAD, 600 * us)
