import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError
from measure.operating import operating_point, regulating, settled_state, state_figures

VIN = 1.2


def settled(vout=0.9, drift=0.0, ready=VIN, retain=0.0):
    return {"vout": vout, "drift": drift, "ready": ready, "retain": retain}


def ac_runs(vout=0.9, ready=VIN, retain=0.0, count=4):
    return [{"vout": vout, "ready": ready, "retain": retain} for _ in range(count)]


def test_settled_state_reads_the_end_and_the_drift():
    t = np.linspace(0, 1e-3, 1001)
    vout = 0.9 + 0.004 * (t > 0.95e-3) * (t - 0.95e-3) / 0.05e-3
    state = settled_state(t, vout, np.full_like(t, VIN), np.zeros_like(t))
    assert state["vout"] == pytest.approx(0.904)
    assert state["drift"] == pytest.approx(0.004)
    assert state["ready"] == VIN


def test_settling_run_shorter_than_the_window_fails():
    t = np.linspace(0, 50e-6, 51)
    with pytest.raises(MeasureError, match="shorter than"):
        settled_state(t, np.full_like(t, 0.9), np.full_like(t, VIN), np.zeros_like(t))


def test_settled_point_passes():
    vout, drift = operating_point(3, settled(vout=0.91, drift=0.002), ac_runs(vout=0.9075), 0, VIN)
    assert vout == pytest.approx(0.91)
    assert drift == pytest.approx(0.002)


def test_retention_point_passes_in_retention():
    vout, _ = operating_point(5, settled(retain=VIN), ac_runs(retain=VIN), 1, VIN)
    assert vout == pytest.approx(0.9)


@pytest.mark.parametrize("state, runs, retention, message", [
    (settled(vout=0.5), ac_runs(vout=0.5), 0, "VOUT is 0.5 V at the settling run's end, outside"),
    (settled(vout=0.94), ac_runs(vout=0.94), 1, "outside"),
    (settled(vout=0.86), ac_runs(vout=0.86), 0, "outside"),
    (settled(), ac_runs(), 1, "retention range was asked but the settling run's end is in the active"),
    (settled(retain=VIN), ac_runs(retain=VIN), 0, "active range was asked but the settling run's end is in the retention"),
    (settled(ready=0.1), ac_runs(ready=0.1), 0, "READY"),
    (settled(drift=0.004), ac_runs(), 0, "has not settled"),
    (settled(), ac_runs(vout=0.904), 0, r"\.ac run 1 has VOUT \+4 mV away"),
    (settled(vout=0.904), ac_runs(), 0, r"\.ac run 1 has VOUT -4 mV away"),
    (settled(), ac_runs(vout=0.5), 0, r"VOUT is 0\.5 V at \.ac run 1"),
    (settled(retain=VIN), ac_runs(), 1, r"\.ac run 1 is in the active range"),
])
def test_false_operating_points_fail(state, runs, retention, message):
    with pytest.raises(MeasureError, match=message):
        operating_point(1, state, runs, retention, VIN)


def test_a_later_run_that_left_the_state_fails():
    runs = ac_runs()
    runs[3] = dict(runs[3], vout=0.8)
    with pytest.raises(MeasureError, match=r"\.ac run 4"):
        operating_point(2, settled(), runs, 0, VIN)


def test_no_runs_or_garbled_range_or_supply_fails():
    with pytest.raises(MeasureError, match="no .ac run"):
        operating_point(1, settled(), [], 0, VIN)
    with pytest.raises(MeasureError, match="not 0 or 1"):
        operating_point(1, settled(), ac_runs(), 0.5, VIN)
    with pytest.raises(MeasureError, match="VIN"):
        operating_point(1, settled(), ac_runs(), 0, 0.0)


def test_regulating_gives_the_mean_after_start():
    t = np.linspace(0, 300e-6, 301)
    vout = np.where(t < 150e-6, 0.6, 0.902)
    assert regulating(t, vout, 150e-6) == pytest.approx(0.902)


@pytest.mark.parametrize("vout, message", [
    (0.95, "outside"), (0.86, "outside"),
])
def test_regulating_refuses_a_level_outside_the_window(vout, message):
    t = np.linspace(0, 300e-6, 301)
    with pytest.raises(MeasureError, match=message):
        regulating(t, np.full_like(t, vout), 150e-6)


def test_regulating_refuses_a_drift():
    t = np.linspace(0, 300e-6, 301)
    with pytest.raises(MeasureError, match="moves by 4 mV"):
        regulating(t, 0.9 + 0.004 * t / t[-1], 0.0)


def test_state_figures_of_a_regulating_point():
    figures = state_figures(settled(vout=0.904, drift=0.0004), ac_runs(vout=0.9035), 0, VIN)
    assert figures == pytest.approx({"op_vout_v": 0.904, "op_drift_mv": 0.4, "op_ready_in_range": 1})


@pytest.mark.parametrize("state, runs, retention", [
    (settled(retain=VIN), ac_runs(retain=VIN), 0),
    (settled(), ac_runs(), 1),
    (settled(ready=0.1), ac_runs(ready=0.1), 0),
    (settled(), ac_runs(count=3) + [{"vout": 0.9, "ready": VIN, "retain": VIN}], 0),
])
def test_state_figures_flag_a_point_out_of_range_or_not_ready(state, runs, retention):
    assert state_figures(state, runs, retention, VIN)["op_ready_in_range"] == 0


def test_state_figures_report_a_vout_outside_the_window():
    figures = state_figures(settled(vout=1.04), ac_runs(vout=1.04), 0, VIN)
    assert figures["op_vout_v"] == pytest.approx(1.04)


def test_state_figures_refuse_an_ac_away_from_the_settled_state():
    with pytest.raises(MeasureError, match="did not linearise the settled state"):
        state_figures(settled(), ac_runs(vout=0.95), 0, VIN)
