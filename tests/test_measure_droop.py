import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.transient import detector_timing

ns = 1e-9
TIME = np.linspace(0, 2000 * ns, 20001)


def pwl(*corners):
    times, values = zip(*corners)
    return np.interp(TIME, np.array(times) * ns, values)


# Ramp from 100 to 1100 ns, back down from 1500 to 1600 ns
ILOAD = pwl((0, 1e-7), (100, 1e-7), (1100, 5e-4), (1500, 5e-4), (1600, 1e-7), (2000, 1e-7))

# Pulse rises from 150 to 170 ns, so it crosses its half swing at 160 ns, 60 ns into the ramp
PULSE = pwl((0, 0), (150, 0), (170, 1.2), (400, 1.2), (420, 0), (2000, 0))

# 20 uA from 160 ns on: 1.2 pC by 100 ns after the ramp's start, 0.4 pC by 80 ns
PULL = pwl((0, 0), (160, 0), (160.1, 2e-5), (2000, 2e-5))


def test_firing_time_and_charge():
    figures = detector_timing(TIME, ILOAD, PULSE, PULL, 120)
    assert figures["fire_ns"] == pytest.approx(60, abs=0.5)
    assert figures["pull_pc"] == pytest.approx(1.2, rel=0.02)


def test_shorter_budget_takes_less_charge():
    assert detector_timing(TIME, ILOAD, PULSE, PULL, 80)["pull_pc"] == pytest.approx(0.4, rel=0.02)


def test_falling_pulse_edge_is_not_the_firing():
    late = pwl((0, 0), (300, 0), (320, 1.2), (2000, 1.2))
    assert detector_timing(TIME, ILOAD, late, PULL, 120)["fire_ns"] == pytest.approx(210, abs=0.5)


def test_quiet_detector_reports_no_firing():
    figures = detector_timing(TIME, ILOAD, np.zeros_like(TIME), np.zeros_like(TIME), 120)
    assert figures == {"droop_fired": 0, "pull_pc": 0}


def test_firing_detector_says_so():
    assert detector_timing(TIME, ILOAD, PULSE, PULL, 120)["droop_fired"] == 1


def test_missing_pulse_fails():
    with pytest.raises(MeasureError):
        detector_timing(TIME, ILOAD, None, PULL, 120)
