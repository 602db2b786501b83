"""The droop detector's unit bench at a corner of the crossing runs (benches/crossings.toml)."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read, report, transient
from model.ngspice import Corner, SimulationError, run

UNIT_DECK = ROOT / "benches" / "droop_unit.sp"

# Timing of benches/droop_unit.sp
DROOP_START = 20e-6
VOUT_TURN = 20.2e-6
BEFORE_DROOP = 19.9e-6


def unit_deck(corner):
    """The unit deck behind the corner's header, with the corner's netlist in place of its own include."""
    title, *body = UNIT_DECK.read_text().splitlines()
    lines = [line for line in body if not line.lower().startswith(".include")]
    return corner.preamble(title) + "\n".join(lines) + "\n"


def droop_figures(folder, vdd):
    """The detector's figures from the unit deck's waveform in folder."""
    wave = read(Path(folder) / "droop_unit.txt")
    t = wave.real("time")
    droop = wave.real("v(droop)")
    vout = wave.real("v(vout)")
    pull = -wave.real("i(vg)")
    before = t.searchsorted(BEFORE_DROOP)
    start = t.searchsorted(DROOP_START)

    figures = {
        "droop_idle_v": droop[before],
        "d1_below_vin_mv": (vdd - wave.real("v(xdroop.d1)")[before]) * 1e3,
        "droop_fired": 0,
    }
    fired, fire = transient.first_reach(t, droop, 0.5 * vdd, rising=True, start=start)
    if fired is None:
        return figures

    figures.update(
        droop_fired=1,
        fire_ns=(fire - DROOP_START) * 1e9,
        fire_droop_mv=(transient.VOUT_TARGET - np.interp(fire, t, vout)) * 1e3,
        pull_peak_ua=pull[start:].max() * 1e6,
    )
    ended, end = transient.first_reach(t, droop, 0.5 * vdd, rising=False, start=fired)
    if ended is None:
        raise MeasureError(f"DROOP is still high at {t[-1] * 1e6:.6g} us, the end of the run")
    figures["pulse_end_ns"] = (end - VOUT_TURN) * 1e9
    return figures


def figures():
    try:
        corner = Corner()
        run(corner, "droop_unit", unit_deck(corner), [], ".")
    except SimulationError as error:
        raise MeasureError(str(error)) from None
    return droop_figures(corner.folder, corner.vdd)


if __name__ == "__main__":
    report.main(figures)
