import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError, loop, operating, read, report

PROBES = ("g", "ctrl")


def points(folder):
    """The load points' folders, point_1 to point_N."""
    numbers = []
    for path in folder.glob("point_*"):
        match = re.fullmatch(r"point_(\d+)", path.name)
        if not match or not path.is_dir():
            raise MeasureError(f"{path}: not a load point's folder")
        numbers.append(int(match[1]))
    numbers.sort()
    if not numbers:
        raise MeasureError(f"{folder}: no point_<k> folders")
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasureError(f"the load points are numbered {numbers}, expected 1 to N")
    return [(k, folder / f"point_{k}") for k in numbers]


def checked_point(k, folder):
    """VOUT and its drift at point k, once its settling run and every .ac run pass the check."""
    state, asked, vin = operating.settled_run(folder / "settle.txt")
    runs = []
    for probe in PROBES:
        runs += operating.carried(folder / f"op_{probe}.txt", ("1", "2"))
    return operating.operating_point(k, state, runs, asked, vin)


def figures():
    folder = report.run_folder()

    result = {}
    margins = {probe: [] for probe in PROBES}
    crossovers = []
    gain_margins = []
    drifts = []
    for k, point in points(folder):
        vout, drift = checked_point(k, point)
        result[f"vout_op_{k}_v"] = vout
        drifts.append(drift)
        for probe in PROBES:
            wave = read(point / f"loop_{probe}.txt")
            vectors = [wave.complex(name) for name in ("va1", "vb1", "ip1", "va2", "vb2", "ip2")]
            try:
                T = loop.return_ratio(*vectors)
                phase_margin, crossover, gain_margin = loop.margins(wave.real("frequency"), T)
            except MeasureError as error:
                raise MeasureError(f"{wave.path}: {error}")
            result[f"pm_{probe}_{k}_deg"] = phase_margin
            margins[probe].append(phase_margin)
            crossovers.append(crossover)
            if gain_margin is not None:
                gain_margins.append(gain_margin)

    result["op_drift_mv"] = max(drifts) * 1e3
    result["pm_g_deg"] = min(margins["g"])
    result["pm_ctrl_deg"] = min(margins["ctrl"])
    result["pm_deg"] = min(result["pm_g_deg"], result["pm_ctrl_deg"])
    result["crossover_hz"] = min(crossovers)
    result["phase180_found"] = int(bool(gain_margins))
    if gain_margins:
        result["gm_db"] = min(gain_margins)
    return result


if __name__ == "__main__":
    report.main(figures)
