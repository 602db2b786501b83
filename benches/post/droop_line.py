import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import operating, read, report

# The regulator starts from EN, has settled by 600 us, and VIN first steps at 650 us
SETTLED = 600e-6
FIRST_STEP = 650e-6


def figures():
    wave = read(report.run_folder() / "droop_line.txt")
    t = wave.real("time")
    after = t >= SETTLED
    operating.regulating(t, wave.real("v(vout)"), SETTLED, FIRST_STEP)
    vout = wave.real("v(vout)")[after]
    return {
        "droop_peak_v": wave.real("v(xdut.xcore.droop)")[after].max(),
        "pull_peak_ua": wave.real("ipull")[after].max() * 1e6,
        "vout_min_v": vout.min(),
        "vout_max_v": vout.max(),
    }


if __name__ == "__main__":
    report.main(figures)
