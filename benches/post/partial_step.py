import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import read, report, transient


def figures():
    wave = read(report.run_folder() / "partial_step.txt")
    return transient.held_step(wave.real("time"), wave.real("v(vout)"), wave.real("iload"),
                               wave.real("v(xdut.xcore.droop)"))


if __name__ == "__main__":
    report.main(figures)
