"""Command bench of the model: block simulations, the fit, the model's step and the transistors' step."""

import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, report, transient

from . import blocks, simulate
from .equations import thermal_voltage
from .fit import FitError
from .ngspice import Corner, SimulationError, run
from .parameters import ParameterError, check, save

ROOT = Path(__file__).resolve().parents[1]
FULL_LOAD = 5e-3
EDGE = 1e-6


def fit_parameters(corner):
    netlist = corner.netlist.read_text()
    p = {"vin": corner.vdd, "vout_0": blocks.VREF, "thermal": thermal_voltage(corner.temp),
         "i_load_min": corner.iload_min}
    p.update(blocks.capacitors(corner, netlist))
    p.update(blocks.pass_device(corner, netlist))
    p.update(blocks.fold(corner, netlist, corner.iload_min / p["replica_ratio"], FULL_LOAD / p["replica_ratio"]))
    p.update(blocks.dynamic_bias(corner, netlist))
    p.update(blocks.excess_path(corner, netlist))
    p.update(blocks.detector(corner, netlist))
    p["c_stage"] = p["c_stage_couple"] / p.pop("stage_ratio")
    return check(p)


def top_level():
    """The top-level subcircuit without its includes, since the cells come from signoff's netlist."""
    lines = (ROOT / "ip" / "ldo.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def transistor_step(corner):
    """The step bench's active-range step on the cells of this run."""
    deck = (ROOT / "benches" / "step.sp").read_text()
    dut = (ROOT / "benches" / "dut.spice").read_text()
    # The release at 520 us is all that the undershoot needs, so the run stops 20 us after it.
    own = {"tran 0.05u 700u": "tran 0.05u 540u",
           ".include fixture.spice": (ROOT / "benches" / "fixture.spice").read_text(),
           ".include dut.spice": top_level() + "\n" + "\n".join(
               line for line in dut.splitlines() if not line.lower().startswith(".include"))}
    title, rest = deck.split("\n", 1)
    for line, replacement in own.items():
        if line not in rest:
            raise SimulationError(f"benches/step.sp has no line '{line}'")
        rest = rest.replace(line, replacement)
    text = corner.preamble("model bench: " + title) + ".param retention=0\n" + rest
    (wave,) = run(corner, "step", text, ["step.txt"])
    t = wave.real("time")
    vout = wave.real("v(vout)")
    # The undershoot alone, so that a run that never settles afterwards still gives its droop.
    start, _, end, _ = transient.load_edges(t, wave.real("iload"))
    fall, lowest, _ = transient.undershoot(t, vout, start, end)
    return fall * 1e3, lowest - start


def figures():
    corner = Corner()
    parameters = fit_parameters(corner)
    save(parameters, corner.folder / "parameters.json")

    time, vout, _, pulled, _ = simulate.load_step(parameters, corner.iload_min, FULL_LOAD, EDGE)
    fall, model_lowest = simulate.undershoot(time, vout)
    model_mv = fall * 1e3
    transistor_mv, transistor_lowest = transistor_step(corner)
    if not transistor_mv > 0:
        raise MeasureError(f"the transistors' undershoot is {transistor_mv:.3g} mV")
    results = {
        "undershoot_error_pct": abs(model_mv - transistor_mv) / transistor_mv * 100,
        "model_undershoot_mv": model_mv,
        "transistor_undershoot_mv": transistor_mv,
        "model_lowest_ns": model_lowest * 1e9,
        "transistor_lowest_ns": transistor_lowest * 1e9,
        "md_coupling_us": parameters["tau_couple"] * 1e6,
        "detector_delay_ns": parameters["t_delay"] * 1e9,
    }
    fired = simulate.fire_time(time, pulled)
    if np.isfinite(fired):
        results["model_fire_ns"] = fired * 1e9
    return results


def main():
    try:
        report.main(figures)
    except (SimulationError, FitError, ParameterError, simulate.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
