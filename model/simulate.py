"""Time and DC solutions of the model."""

import math

import numpy as np

from .equations import Regulator, headroom, scalar_pass

STEP_START = 0.1e-6
TIME_STEP = 40e-12
RUN_TIME = 4e-6


class ModelError(Exception):
    """A model that has no idle state or no solution."""


def gate_for(p, current, vout):
    """Gate voltage at which the pass device carries current with VOUT at vout."""
    low, high = -0.2, p["vin"]
    if scalar_pass(p, p["vin"] - low, p["vin"] - vout) < current:
        raise ModelError(f"the pass device cannot carry {current:.3g} A at VOUT {vout:.3f} V")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if scalar_pass(p, p["vin"] - middle, p["vin"] - vout) > current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def idle(parameters, i_load):
    """The idle state at a load, and the MC1 current that the EA settles for it."""
    p = dict(parameters)
    vout = p["vout_0"]
    i_replica = i_load / p["replica_ratio"]
    # The EA moves VCTRL until G's load and the fold balance, which sets MC1's current.
    vg = gate_for(p, i_load, vout)
    for _ in range(2):
        load_g = (p["i_load_g"] + p["a_load_g"] * i_replica) * headroom(p["vin"] - vg, p["thermal"])
        i_mc1 = p["i_fold"] + p["a_fold"] * i_replica - load_g / headroom(vg, p["thermal"])
        if not i_mc1 > 0:
            raise ModelError(f"G's load ({load_g:.3g} A) exceeds the fold's sink, so MC1 has no idle current")
        vg = gate_for(p, i_load + i_mc1, vout)
    p["i_mc1"] = i_mc1
    return p, vout, vg


def transient(parameters, i_start, load, vin=None, md=True, detector=True, pass_law=None, run_time=RUN_TIME,
              dt=TIME_STEP):
    """VOUT, G and the detector's pull from the idle state at i_start, under load(t) and vin(t)."""
    p, vout, vg = idle(parameters, i_start)
    vin = vin or (lambda t: p["vin"])
    regulator = Regulator(p, md=md, detector=detector, pass_law=pass_law)
    state = np.array([vout, vg, 0.0, 0.0])
    delay = max(1, round(p["t_delay"] / dt))
    fired = False
    steps = int(run_time / dt)
    time = np.arange(steps + 1) * dt
    record = np.empty((steps + 1, 3))
    history = []

    def slope(t, y, fired):
        supply = vin(t)
        rate = (vin(t + dt / 4) - vin(t - dt / 4)) / (dt / 2)
        return np.array(regulator.derivatives(y[0], y[1], y[2], y[3], load(t), supply, rate, fired))

    for k in range(steps + 1):
        t = time[k]
        history.append(regulator.stage_current(state[3]))
        seen = history[k - delay] if k >= delay else p["i_stage"]
        fired = seen > p["i_trip"] or (fired and seen > p["i_off"])
        record[k] = (state[0], state[1], 1.0 if fired else 0.0)
        if k == steps:
            break
        k1 = slope(t, state, fired)
        k2 = slope(t + dt / 2, state + dt / 2 * k1, fired)
        k3 = slope(t + dt / 2, state + dt / 2 * k2, fired)
        k4 = slope(t + dt, state + dt * k3, fired)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if not np.all(np.isfinite(state)):
            raise ModelError(f"the model diverged at {t * 1e9:.1f} ns")
    return time, record[:, 0], record[:, 1], record[:, 2]


def ramp(start, low, high, edge):
    return lambda t: low + (high - low) * min(max((t - start) / edge, 0.0), 1.0)


def load_step(parameters, i_low, i_high, edge, **options):
    """A load ramp from i_low to i_high starting at STEP_START."""
    load = ramp(STEP_START, i_low, i_high, edge)
    time, vout, vg, pulled = transient(parameters, i_low, load, **options)
    return time, vout, vg, pulled, np.array([load(t) for t in time])


def undershoot(time, vout):
    """Fall of VOUT below its level before the step, in volts, and the time of the minimum."""
    before = vout[time < STEP_START].mean()
    lowest = int(np.argmin(vout))
    return before - vout[lowest], time[lowest] - STEP_START


def fire_time(time, pulled):
    on = np.nonzero(pulled > 0.5)[0]
    return time[on[0]] - STEP_START if on.size else math.nan


def static_vout(parameters, i_load, ea=True):
    """Settled VOUT at a load: the EA holds VREF; with VCTRL frozen at the idle level the FVF alone regulates."""
    p, vout_0, _ = idle(parameters, parameters["i_load_min"])
    if ea:
        return vout_0
    i_replica = i_load / p["replica_ratio"]
    # G settles where the fold balances G's load, which asks MC1 for a new current
    i_mc1 = p["i_fold"] + p["a_fold"] * i_replica - p["i_load_g"] - p["a_load_g"] * i_replica
    if not i_mc1 > 0:
        raise ModelError(f"no MC1 current balances G at {i_load:.3g} A")
    return vout_0 + p["n_mc1"] * p["thermal"] * math.log(i_mc1 / p["i_mc1"])
