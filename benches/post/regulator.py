import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError, read, report, transient


def phase_names(text):
    names = [name.strip() for name in text.split(",")]
    for name in names:
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise MeasureError(f"phase name '{name}' is not a plain word")
    if len(set(names)) != len(names):
        raise MeasureError(f"phase names repeat in '{text}'")
    return names


def figures(names_text, wakes_text):
    names = phase_names(names_text)
    wave = read(report.run_folder() / "regulator.txt")
    t = wave.real("time")
    phase = wave.real("phase")
    results = transient.phase_errors(t, wave.real("v(vout)"), phase, names)
    if wakes_text:
        gap = wave.real("gate_sw") - wave.real("g")
        spans = transient.phase_spans(t, phase)
        for name in phase_names(wakes_text):
            if name not in names:
                raise MeasureError(f"wake phase {name} is not one of the phases")
            start = spans[names.index(name)][0]
            if transient.segments_joined(gap[max(start - 1, 0)]):
                # Only this wake's figures are withheld, so that its rows find no figure and fail.
                print(f"GATE_SW already sits at G when the {name} phase starts at {t[start] * 1e6:.6g} us, so "
                      "the regulator is not in retention there and the run gives no figure for that wake",
                      file=sys.stderr)
                for figure in (f"dip_{name}_mv", f"error_{name}_mv", f"{name}_dip_mv"):
                    results.pop(figure, None)
    return results


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--names", required=True, help="one name per phase, comma separated, in order")
    parser.add_argument("--wakes", default="", help="phases that must start in retention, comma separated")
    arguments = parser.parse_args()
    report.main(lambda: figures(arguments.names, arguments.wakes))
