"""Benches whose analysis needs the enabled operating point: a settling run, then the bench's deck.

The settling run starts from EN on the bench's own circuit and load, and writes every node
voltage where it ends. The bench's deck then sets every node there with .nodeset and finds its
operating point by DC Newton alone. Each operating point is checked against the settling run
before any figure of the bench is printed.
"""

import argparse
import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))

from measure import MeasureError, operating, report
from model.ngspice import Corner, SimulationError, run
from model.ngspice import ports as subckt_ports

CIRCUITS = ("dut.spice", "loop_circuit.spice")
OWN_PARAMETERS = ("share", "retention")
NODE = re.compile(r"\.ic\s+(v\(\S+\))\s*=\s*(\S+)")
FIGURE = re.compile(r"\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*")


# The loop is opened at G and at VCTRL between these block ports, as Tian's probes need: side A
# drives (the FVF's output and the EA), side B is driven. Wiring of the core keeps to side B.
LOOP_SIDES = {
    ("ldo_fvf", "G"): "GA", ("ldo_fvf", "GM"): "GB", ("ldo_fvf", "VCTRL"): "CB",
    ("ldo_ea", "VCTRL"): "CA", ("ldo_dynbias", "G"): "GA", ("ldo_droop", "G"): "GA",
    ("ldo_range", "G"): "GB", ("ldo_pass_unit", "G"): "GB",
}
LOOP_WIRING = {"G": "GB", "VCTRL": "CB"}


def loop_core(netlist):
    """The netlist's ldo_core, schematic or extracted, opened at G and VCTRL as loop_core."""
    body = re.search(r"^\.subckt\s+ldo_core\s+(.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise SimulationError("the netlist has no subcircuit ldo_core")
    lines = [f".subckt loop_core {body.group(1).strip()} GA GB CA CB"]
    opened = set()
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx":
            cell = words[-1]
            ports = subckt_ports(netlist, cell)
            nodes = words[1:-1]
            if len(nodes) != len(ports):
                raise SimulationError(f"{words[0]} wires {len(nodes)} of the {len(ports)} ports of {cell}")
            for k, port in enumerate(ports):
                side = LOOP_SIDES.get((cell.lower(), port.upper()))
                if side:
                    opened.add((cell.lower(), port.upper()))
                    nodes[k] = side
                else:
                    nodes[k] = LOOP_WIRING.get(nodes[k].upper(), nodes[k])
            words = [words[0], *nodes, cell]
        else:
            words = [words[0]] + [LOOP_WIRING.get(word.upper(), word) for word in words[1:3]] + words[3:]
        lines.append(" ".join(words))
    if opened != set(LOOP_SIDES):
        missing = ", ".join(f"{cell}.{port}" for cell, port in sorted(set(LOOP_SIDES) - opened))
        raise SimulationError(f"ldo_core has no {missing} to open the loop at")
    return "\n".join(lines + [".ends"])


def inlined(text, netlist):
    """A bench file with the bench files it includes written in, and the cells left to signoff's netlist."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] == "loop_core.spice":
            lines.append(loop_core(netlist))
            continue
        if len(words) == 2 and words[0].lower() == ".include":
            path = (BENCHES / words[1]).resolve()
            if path.parent == ROOT / "ip":
                cell = path.stem
                if not re.search(rf"^\.subckt\s+{cell}\s", netlist, re.M | re.I):
                    lines.append(inlined(path.read_text(), netlist))
                continue
            if path.parent == BENCHES and path.is_file():
                lines.append(inlined(path.read_text(), netlist))
                continue
        lines.append(line)
    return "\n".join(lines)


def parameter_lines(text):
    """The deck's own .param lines for the share of the full load and the range."""
    return {name: match[0] for name in OWN_PARAMETERS
            for match in [re.search(rf"^\.param {name}=.*$", text, re.M)] if match}


def deck(corner, text, parameters):
    """A deck for this corner's run, its title first, with these .param lines in place of its own."""
    title, rest = text.split("\n", 1)
    for name in OWN_PARAMETERS:
        rest = re.sub(rf"^\.param {name}=.*\n", "", rest, flags=re.M)
    lines = "".join(line + "\n" for line in parameters.values())
    return corner.preamble(title) + lines + inlined(rest, corner.netlist.read_text()) + "\n"


def circuit_of(text, name):
    found = [circuit for circuit in CIRCUITS if f".include {circuit}" in text]
    if len(found) != 1:
        raise SimulationError(f"benches/{name} must include exactly one of {', '.join(CIRCUITS)}")
    return found[0]


def nodesets(path):
    """The node voltages that wrnodev wrote, as .nodeset lines."""
    if not path.is_file():
        raise SimulationError(f"{path}: the settling run wrote no node voltages")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        match = NODE.fullmatch(line.strip())
        if not match:
            raise SimulationError(f"{path}: not a node voltage line: {line!r}")
        lines.append(f".nodeset {match[1]}={match[2]}")
    if not lines:
        raise SimulationError(f"{path}: no node voltages")
    return "\n".join(lines) + "\n"


def settle_and_run(corner, name, parameters, folder, outputs):
    """The settling run and then the bench's deck, both in folder; returns the deck's log."""
    text = (BENCHES / name).read_text()
    if "share" not in parameters:
        raise SimulationError(f"benches/{name} needs a '.param share=' line")
    settling = (BENCHES / "settle.sp").read_text().replace(".include dut.spice", f".include {circuit_of(text, name)}")
    run(corner, "settle", deck(corner, settling, parameters), ["settle.txt"], folder)
    place = corner.folder / folder
    (place / "settled_nodeset.spice").write_text(nodesets(place / "settle_nodes.txt"))
    run(corner, Path(name).stem, deck(corner, text, parameters), outputs, folder)
    return (place / f"{Path(name).stem}.log").read_text()


def printed_figures(log):
    """The figure lines that the bench's deck printed, in order."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def single(corner, name, post, state_figures):
    log = settle_and_run(corner, name, parameter_lines((BENCHES / name).read_text()), ".", ["operating.txt"])
    state, asked, vin = operating.settled_run(corner.folder / "settle.txt")
    runs = operating.carried(corner.folder / "operating.txt")
    if state_figures:
        figures = operating.state_figures(state, runs, asked, vin)
    else:
        vout, drift = operating.operating_point(1, state, runs, asked, vin)
        figures = {"vout_op_v": vout, "op_drift_mv": drift * 1e3}
    measured = post_figures(post) if post else printed_figures(log)
    if not measured:
        raise MeasureError(f"benches/{name} printed no figure")
    figures.update(measured)
    return figures


def post_figures(post):
    spec = importlib.util.spec_from_file_location("bench_post", ROOT / post)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.figures()


def points(corner, name, shares, post):
    parameters = parameter_lines((BENCHES / name).read_text())
    for k, share in enumerate(shares, start=1):
        parameters["share"] = f".param share={share:g}"
        settle_and_run(corner, name, parameters, f"point_{k}", [])
    if not post:
        raise SimulationError("load points need a --post script to read them")
    return post_figures(post)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck", help="the bench's deck in benches/")
    parser.add_argument("--shares", help="load points as shares of the full load, each in a folder point_<k>")
    parser.add_argument("--post", help="the post script that reads the run's files")
    parser.add_argument("--state-figures", action="store_true",
                        help="print the operating point's state for rows to judge rather than refuse it")
    arguments = parser.parse_args()

    def figures():
        corner = Corner()
        try:
            if arguments.shares:
                shares = [float(share) for share in arguments.shares.split(",")]
                return points(corner, arguments.deck, shares, arguments.post)
            return single(corner, arguments.deck, arguments.post, arguments.state_figures)
        except SimulationError as error:
            raise MeasureError(str(error)) from None

    report.main(figures)


if __name__ == "__main__":
    main()
