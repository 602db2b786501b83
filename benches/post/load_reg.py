import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import read, report, transient


def figures():
    wave = read(report.run_folder() / "load_reg.txt")
    transient.range_held(wave.real("time"), wave.real("phase"), wave.real("asked"), wave.real("retain"))
    return transient.settled_points(
        wave.real("time"), wave.real("v(vout)"), wave.real("ve"), wave.real("tail"), wave.real("phase"),
        wave.real("iload"))


if __name__ == "__main__":
    report.main(figures)
