import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import read, report, transient


def figures():
    wave = read(report.run_folder() / "idle.txt")
    t = wave.real("time")
    figures = transient.idle_currents(t, wave.real("ivin"), wave.real("ibias"), wave.real("iout"))
    figures["vout_idle_v"] = transient.average(t, wave.real("v(vout)"), 0.5 * (t[0] + t[-1]), t[-1])
    return figures


if __name__ == "__main__":
    report.main(figures)
