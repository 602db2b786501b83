import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import read, report, transient


def figures():
    wave = read(report.run_folder() / "range_entry.txt")
    return transient.retention_entry(wave.real("time"), wave.real("v(vout)"), wave.real("request"),
                                     wave.real("retain"))


if __name__ == "__main__":
    report.main(figures)
