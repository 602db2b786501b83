import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError, read, report, transient

# VIN steps between these levels, and each edge counts from where VIN leaves its level
VIN_LOW = 1.08
VIN_HIGH = 1.32
BAND = 0.035
LATE = 250e-6
RANGE_LEVEL = 0.45
ON_LEVEL = 1e-3


def edges(t, vin):
    """Start times of the rising and the falling VIN edge."""
    middle = 0.5 * (VIN_LOW + VIN_HIGH)
    rise_index, _ = transient.first_reach(t, vin, middle, rising=True)
    if rise_index is None:
        raise MeasureError("VIN never steps up")
    fall_index, _ = transient.first_reach(t, vin, middle, rising=False, start=rise_index)
    if fall_index is None:
        raise MeasureError("VIN never steps back down")
    low = np.nonzero(vin[:rise_index] <= VIN_LOW + ON_LEVEL)[0]
    high = np.nonzero(vin[rise_index:fall_index] >= VIN_HIGH - ON_LEVEL)[0]
    if not low.size or not high.size:
        raise MeasureError(f"VIN does not sit at {VIN_LOW} V and {VIN_HIGH} V before its edges")
    return t[low[-1]], t[rise_index + high[-1]]


def settled_level(t, vout, edge):
    """VOUT's mean over the last LEVEL_WINDOW before edge, refused while it still drifts."""
    start = edge - transient.DRIFT_WINDOW
    _, before = transient.segment(t, vout, start, edge)
    drift = before.max() - before.min()
    if drift > transient.DRIFT_LIMIT:
        raise MeasureError(
            f"VOUT moves by {drift * 1e3:.3g} mV over the {transient.DRIFT_WINDOW * 1e6:.6g} us before "
            f"VIN steps up at {edge * 1e6:.6g} us, so the regulator has not settled")
    return transient.average(t, vout, edge - transient.LEVEL_WINDOW, edge)


def deviation(t, vout, level, start, end):
    _, values = transient.segment(t, vout, start, end)
    worst = np.argmax(np.abs(values - level))
    return values[worst] - level


def back_in_band(t, vout, level, start, end):
    """Time from start until VOUT is within BAND of level for good, or None if it is not by end."""
    try:
        return transient.settle_time(t, vout, start, level, BAND, end=end)
    except MeasureError:
        return None


def figures():
    wave = read(report.run_folder() / "line.txt")
    t = wave.real("time")
    vout = wave.real("v(vout)")
    rise, fall = edges(t, wave.real("v(vin)"))
    level = settled_level(t, vout, rise)

    results = {
        "settled_v": level,
        "rise_deviation_mv": deviation(t, vout, level, rise, fall) * 1e3,
        "fall_deviation_mv": deviation(t, vout, level, fall, t[-1]) * 1e3,
    }

    # A VOUT still outside the band at the next edge or at the end gets no time, but a flag.
    for name, start, end in (("rise", rise, fall), ("fall", fall, t[-1])):
        time = back_in_band(t, vout, level, start, end)
        results[f"{name}_back"] = int(time is not None)
        if time is not None:
            results[f"{name}_back_us"] = time * 1e6

    # A retention run whose range block joins the segments has been forced into the active range.
    if np.any(wave.real("range") > RANGE_LEVEL):
        join = wave.real("join") > 0.5 * wave.real("v(vin)")
        if join[t <= rise].any():
            raise MeasureError("retention was asked, but the range block is active before VIN steps up")
        results["retention_left"] = int(join.any())

    if t[-1] < fall + LATE:
        raise MeasureError(f"the run ends {(t[-1] - fall) * 1e6:.6g} us after VIN falls, before {LATE * 1e6:.6g} us")
    results["vout_late_v"] = np.interp(fall + LATE, t, vout)
    results["vout_end_v"] = transient.average(t, vout, t[-1] - transient.LEVEL_WINDOW, t[-1])
    return results


if __name__ == "__main__":
    report.main(figures)
