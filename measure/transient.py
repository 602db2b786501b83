"""Transient figures of the regulator benches.

Times are in seconds and voltages in volts inside; the figure functions
return their results in the units of the figure names.
"""

import numpy as np

from .waveform import MeasureError

VOUT_TARGET = 0.9
VOUT_BAND = 0.035
LEVEL_WINDOW = 1e-6

# Start-up is judged against the settled VOUT: its mean over the last 10 us, once it has
# moved by no more than 3 mV over the last 100 us.
FINAL_WINDOW = 10e-6
DRIFT_WINDOW = 100e-6
DRIFT_LIMIT = 3e-3

# A load point settles once VOUT stays within 1 mV of its settled value. That is a third of
# the drift limit and finer than the 2 to 10 mV by which the whole load range moves VOUT.
SETTLE_BAND = 1e-3

# A load sample within 0.01% of the step from a level counts as sitting on it. We keep this
# tight because ngspice's first step after a breakpoint can already be 1% into the edge.
AT_LEVEL = 1e-4


def segment(t, y, start, end):
    """Samples of y on [start, end], with the ends interpolated."""
    if start < t[0] or end > t[-1]:
        raise MeasureError(
            f"window {start * 1e6:.6g} us to {end * 1e6:.6g} us lies outside the run "
            f"({t[0] * 1e6:.6g} us to {t[-1] * 1e6:.6g} us)")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return times, values


def integral(t, y, start, end):
    """Integral of y over [start, end] by trapezoids."""
    times, values = segment(t, y, start, end)
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))


def average(t, y, start, end):
    """Time-weighted mean of y over [start, end] by trapezoids."""
    if not end > start:
        raise MeasureError(f"empty averaging window at {start * 1e6:.6g} us")
    return integral(t, y, start, end) / (end - start)


def first_reach(t, y, level, rising, start=0):
    """First sample index from start where y reaches level, and the interpolated time."""
    reached = y[start:] >= level if rising else y[start:] <= level
    hits = np.nonzero(reached)[0]
    if not hits.size:
        return None, None
    index = start + hits[0]
    if index == start:
        return index, t[index]
    before = index - 1
    fraction = (level - y[before]) / (y[index] - y[before])
    return index, t[before] + fraction * (t[index] - t[before])


def settle_time(t, v, start, center, band, end=None):
    """Time from start until v is inside center +- band for good.

    The last sample outside the band, and its interpolated way back in, end the
    settling. A run that is still outside at its end cannot decide it.
    """
    end = t[-1] if end is None else end
    times, values = segment(t, v, start, end)
    if abs(values[-1] - center) > band:
        raise MeasureError(
            f"VOUT is {values[-1]:.6g} V at {end * 1e6:.6g} us, outside {center:.6g} V +- "
            f"{band * 1e3:.3g} mV, so the settling cannot be decided (run too short?)")
    entry = last_entry(times, values, center, band)
    return 0.0 if entry is None else entry - start


def last_entry(times, values, center, band):
    """Interpolated time at which values come back inside center +- band for good.

    None where they never leave it. The last sample must lie inside.
    """
    outside = np.nonzero(np.abs(values - center) > band)[0]
    if not outside.size:
        return None
    last = outside[-1]
    edge = center + band if values[last] > center else center - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return times[last] + fraction * (times[last + 1] - times[last])


def load_edges(t, iload):
    """Start and end times of the rising and falling load edges."""
    low = iload[0]
    high = iload.max()
    swing = high - low
    if not swing > 0:
        raise MeasureError("iload never rises above its starting level")
    if abs(iload[-1] - low) > 0.1 * swing:
        raise MeasureError("iload does not come back to its low level, so there is no falling edge")

    rise_cross, rise_start, rise_top, rise_end = rising_edge(t, iload, low, high)

    fall_cross, _ = first_reach(t, iload, high - 0.1 * swing, rising=False, start=rise_top)
    if fall_cross is None:
        raise MeasureError("iload has no falling edge")
    fall_start = last_on_level(iload, high, swing, before=fall_cross)
    fall_bottom, fall_end = first_reach(t, iload, low + 0.1 * swing, rising=False, start=fall_cross)

    if np.any(iload[fall_bottom:] >= low + 0.1 * swing):
        raise MeasureError("iload rises again after its falling edge; expected a single load step")
    return t[rise_start], rise_end, t[fall_start], fall_end


def rising_edge(t, iload, low, high):
    """Sample indices where the load passes a tenth of its swing and where its rise starts, the
    index where it reaches nine tenths, and the interpolated time of that."""
    swing = high - low
    cross, _ = first_reach(t, iload, low + 0.1 * swing, rising=True)
    start = last_on_level(iload, low, swing, before=cross)
    top, end = first_reach(t, iload, high - 0.1 * swing, rising=True, start=cross)
    return cross, start, top, end


def last_on_level(y, level, swing, before):
    on_level = np.nonzero(np.abs(y[:before] - level) <= AT_LEVEL * swing)[0]
    if not on_level.size:
        raise MeasureError("iload has no sample on its level before the edge")
    return on_level[-1]


def undershoot(t, vout, start, end):
    """Fall of VOUT below its level over the LEVEL_WINDOW before start, and the time of its lowest point."""
    level = average(t, vout, start - LEVEL_WINDOW, start)
    times, during = segment(t, vout, start, end)
    lowest = int(np.argmin(during))
    return level - during[lowest], times[lowest], level


HELD_LOAD = 100e-6
HELD_TAIL = 20e-6


def held_step(t, vout, iload, pulse):
    """VOUT after a rise to a load that is held to the end of the run.

    The error is the largest distance from 0.9 V over the last HELD_TAIL of the hold, the
    time outside counts from the start of the rise to VOUT's last exit from the window, and
    the firings are the detector's rising edges through half its swing during the hold.
    """
    low = iload[0]
    high = iload.max()
    swing = high - low
    if not swing > 0:
        raise MeasureError("iload never rises above its starting level")
    _, start, rise_top, rise_end = rising_edge(t, iload, low, high)
    rise_start = t[start]
    if np.any(iload[rise_top:] < high - 0.1 * swing):
        raise MeasureError("iload falls again after its rise; expected a load held to the end of the run")
    if t[-1] - rise_end < HELD_LOAD:
        raise MeasureError(
            f"the load is held for {(t[-1] - rise_end) * 1e6:.6g} us, less than {HELD_LOAD * 1e6:.6g} us")

    _, tail = segment(t, vout, t[-1] - HELD_TAIL, t[-1])
    times, hold = segment(t, vout, rise_start, t[-1])
    if abs(hold[-1] - VOUT_TARGET) > VOUT_BAND:
        last_exit = times[-1]
    else:
        entry = last_entry(times, hold, VOUT_TARGET, VOUT_BAND)
        last_exit = rise_start if entry is None else entry

    idle = pulse[start]
    peak = pulse[start:].max()
    firings = 0
    if peak > idle + 0.1:
        fired = pulse[start:] > 0.5 * (idle + peak)
        firings = int(np.count_nonzero(fired[1:] & ~fired[:-1]) + fired[0])

    return {
        "hold_error_mv": np.abs(tail - VOUT_TARGET).max() * 1e3,
        "outside_us": (last_exit - rise_start) * 1e6,
        "firings": firings,
    }


def step_response(t, vout, iload, imd=None):
    rise_start, rise_end, fall_start, fall_end = load_edges(t, iload)

    fall, _, _ = undershoot(t, vout, rise_start, fall_start)

    level_before_fall = average(t, vout, fall_start - LEVEL_WINDOW, fall_start)
    _, after_fall = segment(t, vout, fall_start, t[-1])
    overshoot = max(0.0, after_fall.max() - level_before_fall)

    settle_rise = settle_time(t, vout, rise_end, VOUT_TARGET, VOUT_BAND, end=fall_start)
    settle = settle_time(t, vout, fall_end, VOUT_TARGET, VOUT_BAND)

    figures = {
        "undershoot_mv": fall * 1e3,
        "overshoot_mv": overshoot * 1e3,
        "settle_us": settle * 1e6,
        "settle_rise_us": settle_rise * 1e6,
    }
    if imd is not None:
        figures["md_peak_ua"] = imd.max() * 1e6
    return figures


def startup_response(t, vout, en, drift_window=DRIFT_WINDOW):
    """Enable to VOUT within 2% of its settled value, judged only on a run that has settled.

    The settled value is VOUT's mean over the last FINAL_WINDOW of the run. A VOUT that still
    moves by more than DRIFT_LIMIT over the last drift_window, or that ends outside the VOUT
    window, has no settled value, and the run cannot decide the figure.
    """
    en_final = en[-1]
    if not en_final > 0 or en[0] >= 0.5 * en_final:
        raise MeasureError(f"EN does not rise (from {en[0]:.6g} V to {en_final:.6g} V)")
    _, enable = first_reach(t, en, 0.5 * en_final, rising=True)

    if t[-1] - drift_window < enable:
        raise MeasureError(
            f"the run ends {(t[-1] - enable) * 1e6:.6g} us after enable, shorter than the "
            f"{drift_window * 1e6:.6g} us drift window")
    final = average(t, vout, t[-1] - FINAL_WINDOW, t[-1])
    if final < 0.5 * VOUT_TARGET:
        raise MeasureError(f"VOUT ends at {final:.6g} V, so the regulator did not start")
    _, tail = segment(t, vout, t[-1] - drift_window, t[-1])
    drift = tail.max() - tail.min()
    if drift > DRIFT_LIMIT:
        raise MeasureError(
            f"VOUT still moves by {drift * 1e3:.3g} mV over the last {drift_window * 1e6:.6g} us "
            f"(at most {DRIFT_LIMIT * 1e3:.3g} mV), so it has not settled (run too short?)")
    if abs(final - VOUT_TARGET) > VOUT_BAND:
        raise MeasureError(
            f"VOUT settles at {final:.6g} V, outside {VOUT_TARGET:.6g} V +- {VOUT_BAND * 1e3:.3g} mV")

    settle = settle_time(t, vout, enable, final, 0.02 * final)
    _, after_enable = segment(t, vout, enable, t[-1])
    overshoot = max(0.0, after_enable.max() - final)
    return {"settle_us": settle * 1e6, "overshoot_mv": overshoot * 1e3, "final_v": final}


def idle_currents(t, ivin, ibias, iout):
    middle = 0.5 * (t[0] + t[-1])
    return {
        "iq_na": average(t, ivin + ibias - iout, middle, t[-1]) * 1e9,
        "ivin_na": average(t, ivin, middle, t[-1]) * 1e9,
        "ibias_na": average(t, ibias, middle, t[-1]) * 1e9,
    }


def phase_spans(t, phase):
    """First and past-last sample index of each phase."""
    number = np.floor(phase + 0.5).astype(int)
    if number[0] != 0:
        raise MeasureError(f"the phase signal starts at {phase[0]:.6g}, not 0")
    steps = np.diff(number)
    bad = np.nonzero((steps < 0) | (steps > 1))[0]
    if bad.size:
        at = bad[0] + 1
        raise MeasureError(
            f"the phase signal jumps from {number[at - 1]} to {number[at]} at {t[at] * 1e6:.6g} us; "
            "phases must count up by one")
    starts = [0] + list(np.nonzero(steps)[0] + 1)
    return list(zip(starts, starts[1:] + [len(t)]))


def phase_errors(t, vout, phase, names):
    spans = phase_spans(t, phase)
    if len(spans) != len(names):
        raise MeasureError(f"{len(names)} phase names given but the run has {len(spans)} phases")
    if "wake" not in names:
        raise MeasureError("no phase is named wake")

    figures = {}
    errors = {}
    dips = {}
    for k, ((first, stop), name) in enumerate(zip(spans, names)):
        times, values = t[first:stop], vout[first:stop]
        start = times[0]
        end = t[stop] if stop < len(t) else t[-1]

        tail = values[times >= end - 0.05 * (end - start)]
        if tail.size < 3:
            raise MeasureError(f"phase {name} has {tail.size} samples in its last 5%, fewer than 3")
        errors[name] = np.abs(tail - VOUT_TARGET).max() * 1e3

        level = VOUT_TARGET if k == 0 else average(t, vout, start - LEVEL_WINDOW, start)
        dips[name] = max(0.0, level - values.min()) * 1e3

        figures[f"error_{name}_mv"] = errors[name]
        figures[f"dip_{name}_mv"] = dips[name]

    figures["settled_error_mv"] = max(errors.values())
    figures["wake_dip_mv"] = dips["wake"]
    return figures


def point_tails(t, phase):
    """Start time, sample slice and last-tenth mask of each steady point of a stepped load."""
    for first, stop in phase_spans(t, phase):
        times = t[first:stop]
        end = t[stop] if stop < len(t) else t[-1]
        yield times[0], slice(first, stop), times >= end - 0.1 * (end - times[0])


def load_edge_end(t, iload, first, stop):
    """End of the load edge that opens the point on samples first to stop."""
    start = t[first]
    before = iload[first - 1]
    after = iload[stop - 1]
    step = after - before
    if not abs(step) > 0:
        raise MeasureError(f"the load does not change at the point from {start * 1e6:.6g} us")
    near = AT_LEVEL * abs(step)
    rising = step > 0
    index, end = first_reach(t, iload, after - near if rising else after + near, rising, start=first)
    if index is None or index >= stop:
        raise MeasureError(f"the load does not reach its level in the point from {start * 1e6:.6g} us")
    if np.any(np.abs(iload[index:stop] - after) > near):
        raise MeasureError(f"the load does not stay at its level in the point from {start * 1e6:.6g} us")
    return end


def settled_points(t, vout, ve, tail, phase, iload, drift_window=DRIFT_WINDOW):
    """Load regulation from a stepped load, each point judged on its settled VOUT.

    A point's settled value is VOUT's mean over its last FINAL_WINDOW, once VOUT has moved
    by no more than DRIFT_LIMIT over its last drift_window. Its settling runs from the end
    of its load edge until VOUT stays within SETTLE_BAND of that value. The first point,
    reached from enable, has no load edge and so no settling figure.
    """
    spans = phase_spans(t, phase)
    if len(spans) < 2:
        raise MeasureError(f"{len(spans)} load point found, at least 2 are needed")

    levels = []
    headroom = []
    drifts = []
    figures = {}
    for k, (first, stop) in enumerate(spans):
        start, end = t[first], t[stop - 1]
        if end - start < drift_window:
            raise MeasureError(
                f"the point from {start * 1e6:.6g} us holds {(end - start) * 1e6:.6g} us, shorter "
                f"than the {drift_window * 1e6:.6g} us drift window")

        if k == 0:
            if np.any(np.abs(iload[first:stop] - iload[0]) > AT_LEVEL * np.ptp(iload)):
                raise MeasureError("the load moves during the first point")
        else:
            edge_end = load_edge_end(t, iload, first, stop)
            if edge_end > end - drift_window:
                raise MeasureError(
                    f"the load edge of the point from {start * 1e6:.6g} us ends "
                    f"{(end - edge_end) * 1e6:.6g} us before the point does, inside its drift window")

        _, last = segment(t, vout, end - drift_window, end)
        drift = last.max() - last.min()
        if drift > DRIFT_LIMIT:
            raise MeasureError(
                f"VOUT still moves by {drift * 1e3:.3g} mV over the last {drift_window * 1e6:.6g} us of "
                f"the point from {start * 1e6:.6g} us (at most {DRIFT_LIMIT * 1e3:.3g} mV), so it has "
                "not settled (hold too short?)")
        drifts.append(drift)

        level = average(t, vout, end - FINAL_WINDOW, end)
        levels.append(level)
        headroom.append(average(t, ve - tail, end - FINAL_WINDOW, end))
        if k > 0:
            figures[f"settle_{k}_us"] = settle_time(t, vout, edge_end, level, SETTLE_BAND, end=end) * 1e6

    levels = np.array(levels)
    return {
        "vout_error_mv": np.abs(levels - VOUT_TARGET).max() * 1e3,
        "vout_min_v": levels.min(),
        "vout_max_v": levels.max(),
        "ea_headroom_mv": min(headroom) * 1e3,
        **figures,
        "settle_max_us": max(figures.values()),
        "drift_max_mv": max(drifts) * 1e3,
    }


def range_held(t, phase, asked, retain):
    """Refuse a run that asked for retention but left it before a steady point was read.

    asked is the requested range (1 for retention) and retain the range block's own
    retention signal. Leaving retention is held until RANGE falls, so a point whose last
    tenth is in the active range was read there.
    """
    if np.all(asked < 0.5):
        return
    if not np.all(asked > 0.5):
        raise MeasureError("the requested range changes during the run")
    for start, window, last in list(point_tails(t, phase))[1:]:
        if np.any(retain[window][last] < 0.5):
            raise MeasureError(
                f"retention was asked, but the regulator was in the active range at the point from "
                f"{start * 1e6:.6g} us, so this run gives no retention figure")


ENTRY_HOLD = 300e-6


def retention_entry(t, vout, request, retain):
    """Whether retention, asked for by a rising request, is still in force ENTRY_HOLD later.

    The range block's retention signal must be high, and VOUT inside the window, over the last
    tenth of that time. The sag counts from VOUT's level over the LEVEL_WINDOW before the
    request, and the time low is the time VOUT spends below the window until the end of the hold.
    """
    if not request[0] < 0.5 <= request[-1]:
        raise MeasureError(f"the request does not rise (from {request[0]:.6g} to {request[-1]:.6g})")
    _, asked = first_reach(t, request, 0.5, rising=True)
    end = asked + ENTRY_HOLD
    if t[-1] < end:
        raise MeasureError(
            f"the run ends {(t[-1] - asked) * 1e6:.6g} us after retention was asked, "
            f"shorter than {ENTRY_HOLD * 1e6:.6g} us")

    _, held = segment(t, retain, end - 0.1 * ENTRY_HOLD, end)
    _, regulated = segment(t, vout, end - 0.1 * ENTRY_HOLD, end)
    level = average(t, vout, asked - LEVEL_WINDOW, asked)
    times, after = segment(t, vout, asked, end)
    low = after < VOUT_TARGET - VOUT_BAND
    time_low = np.sum(np.diff(times) * low[:-1])
    return {
        "retention_held": int(np.all(held > 0.5)
                              and np.all(np.abs(regulated - VOUT_TARGET) <= VOUT_BAND)),
        "entry_sag_mv": max(0.0, level - after.min()) * 1e3,
        "entry_low_us": time_low * 1e6,
    }


def low_vout_trip(t, vout, forced, iload, start):
    """VOUT and the load where the forced-active latch sets, for a load that grows from start.

    VOUT's drop at the trip and its largest sag before it count from its mean over the
    LEVEL_WINDOW before start.
    """
    if np.any(forced[t <= start] > 0.5):
        raise MeasureError(f"the active range is already forced at {start * 1e6:.6g} us")
    index, trip = first_reach(t, forced, 0.5, rising=True, start=int(np.searchsorted(t, start)))
    if trip is None:
        raise MeasureError("the active range is never forced, so the run has no trip point")
    level = average(t, vout, start - LEVEL_WINDOW, start)
    at_trip = np.interp(trip, t, vout)
    _, before = segment(t, vout, start, trip)
    return {
        "trip_v": at_trip,
        "trip_drop_mv": (level - at_trip) * 1e3,
        "sag_before_trip_mv": (level - before.min()) * 1e3,
        "trip_load_ua": np.interp(trip, t, iload) * 1e6,
    }


JOIN_GAP = 0.03


def segments_joined(gap):
    """Whether GATE_SW minus G is within JOIN_GAP, so the nine segments are on G."""
    return abs(gap) <= JOIN_GAP


def detector_timing(t, iload, pulse, pull_current, budget_ns):
    """Firing time of the droop detector and the charge it pulls from G by the budget time.

    Both are counted from the start of the load ramp. The detector fires when its pulse
    crosses half of its swing above the level it had at the ramp's start.
    """
    if pulse is None or pull_current is None:
        raise MeasureError("the detector's pulse and pull current are both needed")
    if not budget_ns > 0:
        raise MeasureError(f"budget of {budget_ns} ns is not positive")
    rise_start, _, fall_start, _ = load_edges(t, iload)
    start = np.searchsorted(t, rise_start)
    idle = pulse[start]
    peak = pulse[start:np.searchsorted(t, fall_start)].max()
    charge = integral(t, pull_current, rise_start, rise_start + budget_ns * 1e-9)
    figures = {"droop_fired": 0, "pull_pc": charge * 1e12}

    # A detector that stays quiet has no firing time, and the step's own figures still stand.
    if peak > idle + 0.1:
        _, fire = first_reach(t, pulse, 0.5 * (idle + peak), rising=True, start=start)
        figures.update(droop_fired=1, fire_ns=(fire - rise_start) * 1e9)
    return figures
