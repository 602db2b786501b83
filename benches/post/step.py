import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import read, report, transient

# Budget time of the detector's 1 pC pull, by the height of the load step
RETENTION_STEP = 1e-3
BUDGET_RETENTION_NS = 150
BUDGET_ACTIVE_NS = 80


def figures():
    wave = read(report.run_folder() / "step.txt")
    t = wave.real("time")
    iload = wave.real("iload")
    imd = wave.real("imd") if "imd" in wave else None
    figures = transient.step_response(t, wave.real("v(vout)"), iload, imd)
    budget = BUDGET_RETENTION_NS if iload.max() - iload[0] < RETENTION_STEP else BUDGET_ACTIVE_NS
    if "v(xdut.xcore.droop)" in wave or "ipull" in wave:
        figures.update(transient.detector_timing(
            t, iload, wave.real("v(xdut.xcore.droop)"), wave.real("ipull"), budget))
    return figures


if __name__ == "__main__":
    report.main(figures)
