import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import read, report, transient

GROWTH_START = 600e-6


def figures():
    wave = read(report.run_folder() / "low_vout.txt")
    return transient.low_vout_trip(wave.real("time"), wave.real("v(vout)"), wave.real("forced"),
                                   wave.real("iload"), GROWTH_START)


if __name__ == "__main__":
    report.main(figures)
