import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError, read, report, transient

RANGE_LEVEL = 0.45
BEFORE = 5e-6
TAIL = 5e-6


def phase_start(t, phase, number):
    index, time = transient.first_reach(t, phase, number - 0.5, rising=True)
    if index is None:
        raise MeasureError(f"the run never reaches phase {number}")
    return index, time


def wake_figures(t, vout, range_pin, gap, phase, number, name):
    first, start = phase_start(t, phase, number)
    stop = len(t) if number + 1 > phase.max() + 0.5 else phase_start(t, phase, number + 1)[0]
    end = t[stop - 1]

    edge_index, edge = transient.first_reach(t, range_pin, RANGE_LEVEL, rising=False, start=first)
    if edge_index is None or edge > end:
        raise MeasureError(f"RANGE does not fall in the {name} phase")
    if transient.segments_joined(gap[edge_index]):
        raise MeasureError(
            f"GATE_SW already sits at G when RANGE falls in the {name} phase, so the regulator "
            "is not in retention there and the run gives no wake figure")
    join_index, join = transient.first_reach(t, np.abs(gap), transient.JOIN_GAP, rising=False, start=edge_index)
    if join_index is None or join > end:
        raise MeasureError(f"GATE_SW never comes within {transient.JOIN_GAP * 1e3:g} mV of G in the {name} phase")

    level = transient.average(t, vout, edge - BEFORE, edge)
    _, after = transient.segment(t, vout, edge, end)
    _, tail = transient.segment(t, vout, end - TAIL, end)
    inside = np.abs(vout - transient.VOUT_TARGET) <= transient.VOUT_BAND
    outside_time = transient.integral(t, (~inside).astype(float), edge, end)
    return {
        f"{name}_dip_mv": (level - after.min()) * 1e3,
        f"{name}_overshoot_mv": (after.max() - level) * 1e3,
        f"{name}_settled_error_mv": np.abs(tail - transient.VOUT_TARGET).max() * 1e3,
        f"{name}_join_ns": (join - edge) * 1e9,
        f"{name}_outside_us": outside_time * 1e6,
    }


def figures():
    wave = read(report.run_folder() / "wake.txt")
    t = wave.real("time")
    vout = wave.real("v(vout)")
    range_pin = wave.real("range")
    gap = wave.real("gate_sw") - wave.real("g")
    phase = wave.real("phase")
    results = wake_figures(t, vout, range_pin, gap, phase, 2, "wake")
    results.update(wake_figures(t, vout, range_pin, gap, phase, 5, "wake500"))
    return results


if __name__ == "__main__":
    report.main(figures)
