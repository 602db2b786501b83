import argparse
import csv
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read, transient

BUILD = Path("build/compare_md")
CONFIG = BUILD / "ldo.toml"
TABLE = BUILD / "undershoot.csv"
PRODUCT_SCHEMATIC = 'schematic = "ip/{cell}.spice"'
COPY_SCHEMATIC = f'schematic = "{BUILD}/$variant/{{cell}}.spice"'
RANGES = {0: "active", 1: "retention"}
JOBS = 2
WAVEFORM_MARK = " (w)"

# We keep each cut device and move only its drain onto a net of its own, so that XD, XDB and
# DROOP keep their loads, the bench's probe on XMPULL still resolves, and F and G lose no more
# than the devices' idle leakage.
CUTS = {
    "md_boost": [
        ("ldo_dynbias.spice", "XMXK", "F", "XK_DRAIN"),
        ("ldo_dynbias.spice", "XMBST", "G", "BOOST_DRAIN"),
    ],
    "detector": [
        ("ldo_droop.spice", "XMPULL", "G", "PULL_DRAIN"),
    ],
}


@dataclass
class Variant:
    name: str
    title: str
    cuts: list


VARIANTS = [
    Variant("product", "Product", []),
    Variant("without_md_boost", "Without MD's boost", ["md_boost"]),
    Variant("without_md_boost_or_detector", "Without boost and pull", ["md_boost", "detector"]),
]


class CompareError(Exception):
    pass


def cut_drain(text, device, drain, new_drain):
    pattern = re.compile(rf"^({device}\s+)(\S+)(\s)", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise CompareError(f"{device}: {len(found)} instance lines found, expected one")
    if found[0][1] != drain:
        raise CompareError(f"{device}: drain is {found[0][1]}, expected {drain}")
    return pattern.sub(rf"\g<1>{new_drain}\g<3>", text)


def make_copy(variant):
    folder = BUILD / variant.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for source in Path("ip").glob("*.spice"):
        shutil.copy(source, folder / source.name)

    for cut in variant.cuts:
        for file_name, device, drain, new_drain in CUTS[cut]:
            path = folder / file_name
            path.write_text(cut_drain(path.read_text(), device, drain, new_drain))


def write_config():
    text = Path("signoff/ldo.toml").read_text()
    if text.count(PRODUCT_SCHEMATIC) != 1:
        raise CompareError(f"signoff/ldo.toml: '{PRODUCT_SCHEMATIC}' not found exactly once")
    text = text.replace(PRODUCT_SCHEMATIC, COPY_SCHEMATIC)
    text += '\n[vars]\nvariant = "product"\n'
    CONFIG.write_text(text)


def corners():
    limits = tomllib.loads(Path("signoff/ldo.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def run_folder(variant):
    return BUILD / "runs" / variant.name


def simulate(variant, corner_names):
    command = ["signoff", "sim", str(CONFIG), "step", "-D", f"variant={variant.name}",
               "-j", str(JOBS), "--corner", ",".join(corner_names), "--at", "retention=0,1",
               "--out", str(run_folder(variant))]
    log = BUILD / f"{variant.name}.log"
    print(" ".join(command), flush=True)
    with open(log, "w") as output:
        subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if not any((folder / "run.log").is_file() for folder in step_folders(variant).values()):
        raise CompareError(f"signoff sim left no step runs for {variant.name}, see {log}")


def figures_of(folder):
    post = folder / "post.log"
    figures = {}
    if post.is_file():
        for line in post.read_text().splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                figures[match[1]] = float(match[2])
    return figures


def stop_time(folder):
    log = folder / "run.log"
    if not log.is_file():
        return None
    match = re.search(r"timestep too small; time = ([0-9.eE+-]+)", log.read_text(), re.IGNORECASE)
    return float(match[1]) if match else None


def post_module():
    spec = importlib.util.spec_from_file_location("step_post", ROOT / "benches/post/step.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


STEP_POST = post_module()


def post_refusal(folder):
    post = folder / "post.log"
    lines = post.read_text().splitlines() if post.is_file() else []
    return lines[-1] if lines else "the post printed nothing"


def waveform_figures(folder, retention):
    """Undershoot and firing read from step.txt with the post's own functions."""
    wave = read(folder / "step.txt")
    t = wave.real("time")
    vout = wave.real("v(vout)")
    iload = wave.real("iload")
    rise_start, _, fall_start, _ = transient.load_edges(t, iload)
    fall, lowest, level = transient.undershoot(t, vout, rise_start, fall_start)

    budget = STEP_POST.BUDGET_RETENTION_NS if retention else STEP_POST.BUDGET_ACTIVE_NS
    figures = transient.detector_timing(
        t, iload, wave.real("v(xdut.xcore.droop)"), wave.real("ipull"), budget)
    figures.update(
        undershoot_mv=fall * 1e3,
        md_peak_ua=wave.real("imd").max() * 1e6,
        vout_before_v=level,
        lowest_us=(lowest - rise_start) * 1e6,
        still_falling=lowest > fall_start - transient.LEVEL_WINDOW)
    return figures


def step_folders(variant):
    """Each run's folder by corner and range, as signoff names them (tt_retention_0.0)."""
    folders = {}
    for folder in (run_folder(variant) / "spec" / "step").glob("*_retention_*"):
        corner, retention = folder.name.rsplit("_retention_", 1)
        folders[corner, round(float(retention))] = folder
    return folders


def result(variant, corner, retention, folders):
    folder = folders.get((corner, retention))
    row = {"variant": variant.name, "corner": corner, "range": RANGES[retention],
           "source": "", "undershoot_mv": "", "fire_ns": "", "pull_pc": "", "md_peak_ua": "",
           "vout_before_v": "", "lowest_us": "", "note": "", "run": str(folder or "")}
    if folder is None or not (folder / "run.log").is_file():
        row["source"] = "not run"
        return row

    stop = stop_time(folder)
    if stop is not None:
        row["source"] = f"stops at {stop * 1e6:.1f} us"
        return row

    post = figures_of(folder)
    try:
        wave = waveform_figures(folder, retention)
    except MeasureError as error:
        row["source"] = "no figure"
        row["note"] = str(error)
        return row

    if "undershoot_mv" in post:
        if abs(post["undershoot_mv"] - wave["undershoot_mv"]) > 0.05:
            raise CompareError(
                f"{folder}: the post's undershoot {post['undershoot_mv']} mV differs from "
                f"{wave['undershoot_mv']:.6g} mV read from the waveform")
        row["source"] = "post"
        figures = post
    else:
        row["source"] = "waveform"
        row["note"] = post_refusal(folder)
        figures = wave

    row["undershoot_mv"] = f"{figures['undershoot_mv']:.1f}"
    if wave["still_falling"]:
        row["undershoot_mv"] = f"at least {row['undershoot_mv']}"
    row["fire_ns"] = f"{figures['fire_ns']:.1f}" if figures["droop_fired"] else "not fired"
    row["pull_pc"] = f"{figures['pull_pc']:.3g}"
    row["md_peak_ua"] = f"{figures['md_peak_ua']:.3g}"
    row["vout_before_v"] = f"{wave['vout_before_v']:.4f}"
    row["lowest_us"] = f"{wave['lowest_us']:.3g}"
    return row


def measured(row):
    return row["source"] in ("post", "waveform")


def shown(row, name):
    """A figure, or the reason there is none."""
    if not measured(row):
        return row["source"]
    mark = WAVEFORM_MARK if row["source"] == "waveform" and name != "vout_before_v" else ""
    return row[name] + mark


def share(larger, smaller):
    if not (measured(larger) and measured(smaller)):
        return "no figure"
    if "at least" in larger["undershoot_mv"] + smaller["undershoot_mv"]:
        return "no figure"
    difference = float(larger["undershoot_mv"]) - float(smaller["undershoot_mv"])
    mark = WAVEFORM_MARK if "waveform" in (larger["source"], smaller["source"]) else ""
    return f"{difference:+.1f}{mark}"


def rst_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def tables(results, corner_names):
    product, boost, both = (variant.name for variant in VARIANTS)
    undershoot_rows = []
    fire_rows = []
    level_rows = []
    for corner in corner_names:
        for range_name in RANGES.values():
            by_variant = {row["variant"]: row for row in results
                          if row["corner"] == corner and row["range"] == range_name}
            rows = [by_variant[variant.name] for variant in VARIANTS]
            undershoot_rows.append(
                [corner, range_name] + [shown(row, "undershoot_mv") for row in rows]
                + [share(by_variant[boost], by_variant[product]),
                   share(by_variant[both], by_variant[boost])])
            fire_rows.append([corner, range_name] + [shown(row, "fire_ns") for row in rows])
            level_rows.append([corner, range_name] + [shown(row, "vout_before_v") for row in rows])

    titles = [variant.title for variant in VARIANTS]
    undershoot = rst_table(
        ["Corner", "Range"] + [f"{title} (mV)" for title in titles]
        + ["Boost share (mV)", "Pull share (mV)"],
        undershoot_rows)
    fire = rst_table(["Corner", "Range"] + [f"{title} (ns)" for title in titles], fire_rows)
    level = rst_table(["Corner", "Range"] + [f"{title} (V)" for title in titles], level_rows)
    return undershoot, fire, level


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", action="store_true",
                        help="rebuild the table from the runs already in build/compare_md/runs")
    arguments = parser.parse_args()
    os.chdir(ROOT)
    corner_names = corners()

    if not arguments.table:
        BUILD.mkdir(parents=True, exist_ok=True)
        for variant in VARIANTS:
            make_copy(variant)
        write_config()
        for variant in VARIANTS:
            simulate(variant, corner_names)

    results = []
    for variant in VARIANTS:
        folders = step_folders(variant)
        results += [result(variant, corner, retention, folders)
                    for corner in corner_names for retention in RANGES]
    with open(TABLE, "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=list(results[0]))
        writer.writeheader()
        writer.writerows(results)

    undershoot, fire, level = tables(results, corner_names)
    print(f"\nUndershoot, and each mechanism's share of it ({TABLE})\n")
    print(undershoot)
    print("\nDetector firing after the start of the ramp\n")
    print(fire)
    print("\nVOUT over the microsecond before the step\n")
    print(level)
    print(f"\n{WAVEFORM_MARK.strip()} read from step.txt with measure.transient where the post gave no "
          "figure (its reason is in the note column of the CSV)")


if __name__ == "__main__":
    try:
        main()
    except CompareError as error:
        print(f"compare_md: {error}", file=sys.stderr)
        sys.exit(1)
