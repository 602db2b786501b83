"""The model's undershoot with and without MD and the detector, at each corner the model bench fitted."""

import argparse
import sys
from pathlib import Path

from . import simulate
from .parameters import ParameterError, load

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_room", "ff_hot")
RANGES = {"active": 5e-3, "retention": 0.5e-3}
VARIANTS = {"product": (True, True), "without MD's boost": (False, True),
            "without MD's boost and the detector": (False, False)}
SEGMENTS = 10


def retention(parameters):
    """Segment 0 alone on G: a tenth of the pass device and of its gate."""
    p = dict(parameters)
    p["i_specific"] /= SEGMENTS
    p["c_g"] /= SEGMENTS
    return p


def undershoot_mv(parameters, range_name, md, detector):
    p = retention(parameters) if range_name == "retention" else parameters
    time, vout, _, _, _ = simulate.load_step(p, p["i_load_min"], RANGES[range_name], 1e-6, md=md, detector=detector,
                                             run_time=2.6e-6, dt=40e-12)
    return simulate.undershoot(time, vout)[0] * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the --out folder of 'signoff sim signoff/ldo.toml model'")
    arguments = parser.parse_args()
    print("| corner | range | " + " | ".join(VARIANTS) + " |")
    print("|---" * (len(VARIANTS) + 2) + "|")
    failed = False
    for corner in CORNERS:
        path = Path(arguments.runs) / "spec" / "model" / corner / "parameters.json"
        try:
            parameters = load(path)
        except ParameterError as error:
            print(f"| {corner} | | no parameters: {error} |")
            failed = True
            continue
        for range_name in RANGES:
            cells = [f"{undershoot_mv(parameters, range_name, *switches):.0f} mV" for switches in VARIANTS.values()]
            print(f"| {corner} | {range_name} | " + " | ".join(cells) + " |")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
