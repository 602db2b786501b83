"""Operating points taken from a settled regulator, and their checks."""

import numpy as np

from .transient import DRIFT_LIMIT, DRIFT_WINDOW, VOUT_BAND, VOUT_TARGET
from .waveform import MeasureError, read


# DC Newton from the settling run's end lands on the equilibrium that run is heading for, which
# may lie up to the drift limit away from its last sample. A false point lies far from it.
SAME_POINT = DRIFT_LIMIT


def settled_state(t, vout, ready, retain):
    """VOUT at the end of a settling run, its drift over the last DRIFT_WINDOW, READY and the range."""
    if t[-1] - t[0] < DRIFT_WINDOW:
        raise MeasureError(f"the settling run lasts {(t[-1] - t[0]) * 1e6:.6g} us, shorter than the "
                           f"{DRIFT_WINDOW * 1e6:g} us drift window")
    tail = t >= t[-1] - DRIFT_WINDOW
    return {"vout": float(vout[-1]), "drift": float(np.ptp(vout[tail])),
            "ready": float(ready[-1]), "retain": float(retain[-1])}


def check_inputs(where, runs, retention, vin):
    if not vin > 0:
        raise MeasureError(f"{where}VIN is {vin:.6g} V")
    if retention not in (0, 1):
        raise MeasureError(f"{where}the asked range is {retention!r}, not 0 or 1")
    if not runs:
        raise MeasureError(f"{where}no .ac run to check")


def operating_point(point, settled, runs, retention, vin):
    """Refuse a point whose analyses did not linearise a settled, regulating state.

    settled is the end of the point's settling run (settled_state), runs the operating points
    that its .ac runs linearised, each a dict of vout, ready and retain. retention is 1 where
    the retention range was asked and 0 for the active range.
    """
    check_inputs(f"point {point}: ", runs, retention, vin)
    asked = "retention" if retention else "active"

    if settled["drift"] > DRIFT_LIMIT:
        raise MeasureError(
            f"point {point}: VOUT still moves by {settled['drift'] * 1e3:.3g} mV over the last "
            f"{DRIFT_WINDOW * 1e6:g} us of its settling run (at most {DRIFT_LIMIT * 1e3:g} mV), so the "
            "regulator has not settled")
    for where, state in [("the settling run's end", settled)] + [(f".ac run {k}", run) for k, run in
                                                                  enumerate(runs, start=1)]:
        if abs(state["vout"] - VOUT_TARGET) > VOUT_BAND:
            raise MeasureError(
                f"point {point}: VOUT is {state['vout']:.6g} V at {where}, outside {VOUT_TARGET:g} V +- "
                f"{VOUT_BAND * 1e3:g} mV, so a margin there describes no regulating state")
        if state["ready"] < 0.5 * vin:
            raise MeasureError(f"point {point}: READY is {state['ready']:.6g} V at {where}, so the "
                               "start-up has not handed over")
        held = "retention" if state["retain"] > 0.5 * vin else "active"
        if held != asked:
            raise MeasureError(f"point {point}: the {asked} range was asked but {where} is in the "
                               f"{held} range")
        if abs(state["vout"] - settled["vout"]) > SAME_POINT:
            raise MeasureError(
                f"point {point}: {where} has VOUT {(state['vout'] - settled['vout']) * 1e3:+.3g} mV "
                "away from the settling run's end, so it did not linearise the settled state")
    return settled["vout"], settled["drift"]


def state_figures(settled, runs, retention, vin):
    """The operating point's state as figures for rows to judge, where a bench's own figure must
    still be printed when the state is wrong (a fault that breaks regulation shows its current).

    Only an .ac whose operating point lies away from the settling run's end is refused, since
    then the figures would not be of the state that was checked.
    """
    check_inputs("", runs, retention, vin)
    for k, run in enumerate(runs, start=1):
        if abs(run["vout"] - settled["vout"]) > SAME_POINT:
            raise MeasureError(
                f".ac run {k} has VOUT {(run['vout'] - settled['vout']) * 1e3:+.3g} mV away from the settling "
                "run's end, so it did not linearise the settled state")
    held = all((state["retain"] > 0.5 * vin) == bool(retention) and state["ready"] > 0.5 * vin
               for state in [settled] + list(runs))
    return {"op_vout_v": settled["vout"], "op_drift_mv": settled["drift"] * 1e3, "op_ready_in_range": int(held)}


def regulating(t, vout, start, end=None):
    """Refuse a run whose VOUT over [start, end] drifts or lies outside the window; returns its mean."""
    end = t[-1] if end is None else end
    tail = (t >= start) & (t <= end)
    if np.count_nonzero(tail) < 3:
        raise MeasureError(f"fewer than 3 samples from {start * 1e6:.6g} to {end * 1e6:.6g} us")
    level = float(vout[tail].mean())
    drift = float(np.ptp(vout[tail]))
    if drift > DRIFT_LIMIT:
        raise MeasureError(f"VOUT moves by {drift * 1e3:.3g} mV after {start * 1e6:.6g} us "
                           f"(at most {DRIFT_LIMIT * 1e3:g} mV), so the figure is not of a settled regulator")
    if abs(level - VOUT_TARGET) > VOUT_BAND:
        raise MeasureError(f"VOUT sits at {level:.6g} V, outside {VOUT_TARGET:g} V +- {VOUT_BAND * 1e3:g} mV, "
                           "so the figure is not of a regulating state")
    return level


def settled_run(path):
    """The end state of a settling run's file, the range it asked for and VIN."""
    wave = read(path)
    state = settled_state(wave.real("time"), wave.real("v(vout)"), wave.real("v(xdut.xcore.ready)"),
                          wave.real("v(xdut.xcore.xrange.retain)"))
    asked = wave.real("v(asked)")[-1]
    if asked not in (0.0, 1.0):
        raise MeasureError(f"{wave.path}: the asked range is {asked:.6g}, not 0 or 1")
    return state, int(asked), float(wave.real("v(vin)")[-1])


def carried(path, runs=("",)):
    """The operating points that the carrier sources copied into an .ac run's results."""
    wave = read(path)
    points = []
    for run in runs:
        point = {}
        for name in ("vout", "ready", "retain"):
            column = wave.complex(name + run)
            if np.ptp(column.real) > 1e-9 or np.abs(column.imag).max() > 1e-9:
                raise MeasureError(f"{wave.path}: {name}{run} is not one real value over the sweep")
            point[name] = float(column.real[0])
        points.append(point)
    return points
