"""Tables of the model at one corner, from the parameters that its command bench fitted."""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, read

from . import simulate
from .parameters import ParameterError, load

STEPS = (0.5e-3, 1e-3, 2e-3, 5e-3)
EDGES = (0.1e-6, 0.3e-6, 1e-6, 3e-6)
LOADS = (1e-7, 1e-6, 1e-5, 1e-4, 5e-4, 1e-3, 5e-3)
LINE_EDGE = 1e-6


def droop_table(p):
    rows = ["| step | " + " | ".join(f"{edge * 1e6:g} us edge" for edge in EDGES) + " |",
            "|---" * (len(EDGES) + 1) + "|"]
    for step in STEPS:
        cells = []
        for edge in EDGES:
            time, vout, _, _, _ = simulate.load_step(p, p["i_load_min"], step, edge,
                                                     run_time=simulate.STEP_START + edge + 1.5e-6, dt=40e-12)
            cells.append(f"{simulate.undershoot(time, vout)[0] * 1e3:.0f} mV")
        rows.append(f"| {step * 1e3:g} mA | " + " | ".join(cells) + " |")
    return rows


def load_table(p):
    rows = ["| load | VOUT with the EA | VOUT with VCTRL frozen |", "|---|---|---|"]
    for load in LOADS:
        frozen = simulate.static_vout(p, load, ea=False)
        rows.append(f"| {load * 1e6:g} uA | {simulate.static_vout(p, load) * 1e3:.1f} mV | {frozen * 1e3:.1f} mV |")
    return rows


def line_step(p, low, high):
    """Largest move of VOUT while VIN ramps from low to high in 1 us at the minimum load."""
    supply = simulate.ramp(simulate.STEP_START, low, high, LINE_EDGE)
    start = dict(p, vin=low)
    time, vout, _, _ = simulate.transient(start, p["i_load_min"], lambda t: p["i_load_min"], vin=supply,
                                          run_time=simulate.STEP_START + LINE_EDGE + 3e-6, dt=40e-12)
    before = vout[0]
    return (vout.max() - before) * 1e3, (before - vout.min()) * 1e3


def output_noise_uvrms(path):
    """VOUT's noise over the density's band: the model has no noise sources, so this is the transistors' .noise."""
    wave = read(path)
    frequency = wave.scale
    power = wave.real("density") ** 2
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))) * 1e6, frequency


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.json written by the model bench")
    parser.add_argument("--noise", help="noise_density.txt written by the noise_density bench at the same corner")
    arguments = parser.parse_args()
    try:
        p = load(arguments.parameters)
        noise = output_noise_uvrms(arguments.noise) if arguments.noise else None
    except (ParameterError, MeasureError) as error:
        print(f"model report: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"Model at VIN {p['vin']:g} V, {p['thermal'] / 8.617333e-5 - 273.15:.0f} C, from {arguments.parameters}\n")
    print("Undershoot from the minimum load, against step and edge\n")
    print("\n".join(droop_table(p)))
    print("\nSettled VOUT against load\n")
    print("\n".join(load_table(p)))
    up = line_step(p, 1.08, 1.32)
    down = line_step(p, 1.32, 1.08)
    print("\nLine steps of 240 mV in 1 us at the minimum load\n")
    print("| VIN | rise of VOUT | fall of VOUT |\n|---|---|---|")
    print(f"| 1.08 to 1.32 V | {up[0]:.1f} mV | {up[1]:.1f} mV |")
    print(f"| 1.32 to 1.08 V | {down[0]:.1f} mV | {down[1]:.1f} mV |")
    if noise:
        uvrms, frequency = noise
        print(f"\nOutput noise {uvrms:.0f} uVrms from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
              f"from the transistors' .noise in {arguments.noise}, since the model has no noise sources")


if __name__ == "__main__":
    main()
