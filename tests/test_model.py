import json
import math

import numpy as np
import pytest

from model import fit, simulate
from model.equations import Regulator, pass_current, thermal_voltage
from model.ngspice import Corner, SimulationError
from model.parameters import ParameterError, check, load, save

# Fitted by the model bench at tt (signoff sim signoff/ldo.toml model --corner tt), rounded to four digits
TYPICAL = {
    "a_fold": 0.1545, "a_load_g": 0.05191, "a_release": 0.3408, "boost_width": 0.08382, "c_couple": 1.018e-12,
    "c_g": 5.548e-13, "c_m": 5.964e-12, "c_out": 5.035e-11, "c_stage": 2.036e-13, "c_stage_couple": 2.002e-13,
    "i_fold": 1.509e-08, "i_fold_max": 2.636e-05, "i_load_g": 9.977e-09, "i_load_min": 1e-07,
    "i_off": 2.574e-08, "i_pull": 3.716e-05, "i_release": 1.378e-08, "i_release_max": 6.547e-05,
    "i_specific": 0.000188, "i_specific_boost": 4.351e-07, "i_specific_md": 1.13e-07, "i_stage": 1.479e-08,
    "i_sub": 8.306e-08, "i_trip": 1.189e-07, "k_couple": 0.9876, "k_excess": 3.564, "k_release": 10.16,
    "lambda_pass": 0.55, "log_i_on": -13.4, "n_boost": 0.928, "n_mc1": 1.234, "n_md": 1, "n_pass": 1.308,
    "n_stage": 1.383, "pass_fit_rms": 0.05334, "replica_ratio": 807.8, "t_delay": 1.205e-08,
    "tau_couple": 2.156e-05, "thermal": 0.02586, "v_pull": 0.346, "v_threshold": 0.395,
    "v_threshold_boost": 0.458, "v_threshold_md": 0.318, "vctrl": 0.7198, "vin": 1.2, "vout_0": 0.9,
    "vsg_md": 0.2837,
}


def quiet(parameters):
    """Only the output node and the pass device: no fold, MD, detector or Miller coupling."""
    p = dict(parameters)
    p.update(c_m=1e-18, c_g=1.0, i_fold=2e-9, a_fold=0.0, i_load_g=1e-9, a_load_g=0.0, k_release=1e-9)
    return p


# Output node and pass device

def test_resistive_pass_gives_the_rc_answer():
    resistance, i_low, i_high = 300.0, 1e-3, 2e-3
    p = quiet(TYPICAL)
    p["vout_0"] = p["vin"] - i_low * resistance
    law = lambda vsg, vsd: vsd / resistance
    time, vout, _, _, _ = simulate.load_step(p, i_low, i_high, 1e-12, md=False, detector=False,
                                              pass_law=law, run_time=0.2e-6, dt=10e-12)
    tau = resistance * p["c_out"]
    after = time > simulate.STEP_START
    expected = p["vin"] - i_high * resistance + (i_high - i_low) * resistance * np.exp(
        -(time[after] - simulate.STEP_START) / tau)
    assert np.max(np.abs(vout[after] - expected)) < 2e-3 * (i_high - i_low) * resistance


def test_unhelped_ramp_is_a_parabola():
    p = quiet(TYPICAL)
    edge, step = 1e-6, 5e-3
    law = lambda vsg, vsd: TYPICAL["i_load_min"]
    time, vout, _, _, _ = simulate.load_step(p, TYPICAL["i_load_min"], step, edge, md=False, detector=False,
                                              pass_law=law, run_time=0.2e-6)
    t = time[-1] - simulate.STEP_START
    expected = (step - TYPICAL["i_load_min"]) / edge * t ** 2 / (2 * p["c_out"])
    assert p["vout_0"] - vout[-1] == pytest.approx(expected, rel=0.01)


def test_miller_capacitor_carries_the_droop_onto_the_gate():
    p = dict(TYPICAL)
    time, vout, vg, _, _ = simulate.load_step(p, p["i_load_min"], 5e-3, 1e-6, md=False, detector=False,
                                              run_time=0.15e-6)
    droop = vout[0] - vout[-1]
    gate = vg[0] - vg[-1]
    assert droop > 0.01
    assert gate == pytest.approx(droop * p["c_m"] / (p["c_m"] + p["c_g"]), rel=0.1)


def test_idle_state_is_balanced():
    p, vout, vg = simulate.idle(TYPICAL, 1e-7)
    regulator = Regulator(p)
    dvout, dvg, dvd, dvs = regulator.derivatives(vout, vg, 0.0, 0.0, 1e-7, p["vin"], 0.0, False)
    assert abs(dvout) < 1.0 and abs(dvg) < 1.0
    assert abs(dvd) < 1.0 and abs(dvs) < 1.0


def test_pass_law_in_saturation_and_off():
    vt = thermal_voltage(27)
    on = pass_current(1e-4, 0.4, 1.3, 0.0, vt, 0.8, 0.5)
    twice = pass_current(1e-4, 0.4, 1.3, 0.0, vt, 0.8, 1.0)
    off = pass_current(1e-4, 0.4, 1.3, 0.0, vt, 0.0, 0.5)
    assert twice == pytest.approx(on, rel=1e-3)
    assert off < 1e-3 * on
    assert pass_current(1e-4, 0.4, 1.3, 0.0, vt, 0.8, 0.0) == 0.0


# MD, detector and the fold

def test_each_mechanism_cuts_the_undershoot():
    figures = {}
    for md, detector in ((True, True), (False, True), (True, False), (False, False)):
        time, vout, _, _, _ = simulate.load_step(TYPICAL, TYPICAL["i_load_min"], 5e-3, 1e-6, md=md,
                                                 detector=detector, run_time=1.5e-6, dt=40e-12)
        figures[md, detector] = simulate.undershoot(time, vout)[0]
    assert figures[True, True] < figures[False, True] < figures[False, False]
    assert figures[True, True] < figures[True, False] < figures[False, False]


def test_detector_fires_on_a_droop_after_its_delay():
    time, vout, _, pulled, _ = simulate.load_step(TYPICAL, TYPICAL["i_load_min"], 5e-3, 1e-6,
                                                  run_time=0.3e-6, dt=40e-12)
    fired = simulate.fire_time(time, pulled)
    assert TYPICAL["t_delay"] < fired < 100e-9


def test_detector_stays_quiet_on_a_rising_output():
    regulator = Regulator(TYPICAL)
    assert regulator.stage_current(+0.2) < TYPICAL["i_off"] < TYPICAL["i_trip"]
    assert regulator.stage_current(-0.2) > TYPICAL["i_trip"]


def test_detector_pulse_outlasts_its_trip():
    time, _, _, pulled, _ = simulate.load_step(TYPICAL, TYPICAL["i_load_min"], 5e-3, 1e-6, md=False,
                                               run_time=0.4e-6, dt=40e-12)
    p = dict(TYPICAL, i_off=TYPICAL["i_trip"])
    _, _, _, short, _ = simulate.load_step(p, p["i_load_min"], 5e-3, 1e-6, md=False, run_time=0.4e-6, dt=40e-12)
    assert pulled.sum() > short.sum() > 0


def test_release_pulls_gate_up_and_droop_pulls_it_down():
    p, vout, vg = simulate.idle(TYPICAL, 1e-7)
    regulator = Regulator(p, md=False, detector=False)
    up = regulator.currents(vout + 0.1, vg, 0.0, 0.0, p["vin"], False)
    down = regulator.currents(vout - 0.1, vg, 0.0, 0.0, p["vin"], False)
    assert up[3] - up[4] > 10 * (p["i_load_g"])
    assert down[4] > down[3]


def test_frozen_ctrl_load_regulation_follows_mc1():
    p, _, _ = simulate.idle(TYPICAL, TYPICAL["i_load_min"])
    full = simulate.static_vout(TYPICAL, 5e-3, ea=False)
    i_replica = 5e-3 / p["replica_ratio"]
    ratio = (p["i_fold"] + p["a_fold"] * i_replica - p["i_load_g"] - p["a_load_g"] * i_replica) / p["i_mc1"]
    assert full - p["vout_0"] == pytest.approx(p["n_mc1"] * p["thermal"] * math.log(ratio), rel=1e-9)
    assert simulate.static_vout(TYPICAL, 5e-3) == p["vout_0"]


# Fits

def test_pass_fit_recovers_its_parameters():
    vt = thermal_voltage(27)
    vsg, vsd = np.meshgrid(np.linspace(0.2, 1.0, 81), np.array([0.05, 0.1, 0.2, 0.4]))
    current = pass_current(2e-4, 0.42, 1.35, 0.5, vt, vsg.ravel(), vsd.ravel())
    found = fit.pass_device(vsg.ravel(), vsd.ravel(), current, vt)
    assert found["v_threshold"] == pytest.approx(0.42, abs=0.002)
    assert found["n_pass"] == pytest.approx(1.35, abs=0.005)
    assert found["i_specific"] == pytest.approx(2e-4, rel=0.02)
    assert found["pass_fit_rms"] < 0.01


def test_exponential_fit():
    x = np.linspace(-0.1, 0.1, 50)
    i_0, v1 = fit.exponential(x, 5e-9 * np.exp(x / 0.032), 1e-10, 1e-7)
    assert i_0 == pytest.approx(5e-9, rel=1e-6)
    assert v1 == pytest.approx(0.032, rel=1e-6)


def test_exponential_fit_refuses_a_falling_current():
    x = np.linspace(0, 0.1, 50)
    with pytest.raises(fit.FitError):
        fit.exponential(x, 5e-9 * np.exp(-x / 0.032), 1e-12, 1e-7)


def test_logistic_fit():
    x = np.linspace(-16, -10, 601)
    y = 3e-5 / (1 + np.exp(-(x + 13.2) / 0.05))
    top, centre, width = fit.logistic(x, y)
    assert top == pytest.approx(3e-5, rel=1e-3)
    assert centre == pytest.approx(-13.2, abs=0.01)
    assert width == pytest.approx(0.05, rel=0.05)


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    save(TYPICAL, tmp_path / "p.json")
    assert load(tmp_path / "p.json") == pytest.approx(TYPICAL)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        load(tmp_path / "none.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "p.json"
    path.write_text(json.dumps(TYPICAL)[:-40])
    with pytest.raises(ParameterError, match="not a parameter file"):
        load(path)


@pytest.mark.parametrize("name, value", [("c_m", None), ("c_out", -5e-11), ("i_pull", "37u"),
                                         ("n_pass", float("nan")), ("c_g", True)])
def test_bad_parameter_values(name, value):
    p = dict(TYPICAL)
    if value is None:
        del p[name]
    else:
        p[name] = value
    with pytest.raises(ParameterError):
        check(p)


def test_unknown_parameter():
    with pytest.raises(ParameterError, match="unknown"):
        check(dict(TYPICAL, i_bogus=1.0))


def test_bench_refuses_to_run_outside_signoff():
    with pytest.raises(SimulationError, match="SIGNOFF_CORNER"):
        Corner({})


# Tables

def test_noise_of_a_flat_density(tmp_path):
    from measure import write
    from model.report import output_noise_uvrms
    frequency = np.logspace(1, 5, 81)
    write(tmp_path / "noise_density.txt", "frequency", frequency, {"density": np.full(81, 1e-7)})
    uvrms, _ = output_noise_uvrms(tmp_path / "noise_density.txt")
    assert uvrms == pytest.approx(1e-7 * math.sqrt(1e5 - 10) * 1e6, rel=1e-6)


def test_noise_file_missing(tmp_path):
    from measure import MeasureError
    from model.report import output_noise_uvrms
    with pytest.raises(MeasureError):
        output_noise_uvrms(tmp_path / "noise_density.txt")


def test_retention_is_one_segment_of_ten():
    from model.compare import retention
    p = retention(TYPICAL)
    assert p["i_specific"] == pytest.approx(TYPICAL["i_specific"] / 10)
    assert p["c_g"] == pytest.approx(TYPICAL["c_g"] / 10)
    assert p["c_m"] == TYPICAL["c_m"]
