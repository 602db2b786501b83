"""Block decks run through ngspice in the command bench's folder."""

import os
import re
import subprocess
from pathlib import Path

from measure import read

# A small block deck runs in seconds; one that runs for minutes has lost its way.
DECK_MINUTES = 10

FAILURES = ("error:", "timestep too small", "simulation(s) aborted", "error on line", "unable to find definition",
            "doanalyses", "no convergence", "singular matrix")


class SimulationError(Exception):
    """A block simulation that ran badly or wrote no output."""


class Corner:
    """The corner of this run, as signoff sets it for a command bench."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.iload_min = float(environment["SIGNOFF_ILOAD_MIN"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; this command bench runs under signoff") from None
        except ValueError as error:
            raise SimulationError(f"a corner setting is not a number: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def preamble(self, title):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n"


def instance(netlist_text, subckt, name):
    """One instance line of a subcircuit in the netlist, split into fields."""
    body = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise SimulationError(f"the netlist has no subcircuit {subckt}")
    for line in body.group(0).splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            return fields
    raise SimulationError(f"subcircuit {subckt} has no instance {name}")


def ports(netlist_text, subckt):
    match = re.search(rf"^\.subckt\s+{subckt}\s+(.*)$", netlist_text, re.M | re.I)
    if not match:
        raise SimulationError(f"the netlist has no subcircuit {subckt}")
    return match.group(1).split()


def call(netlist_text, name, subckt, nodes):
    """An instance line that wires a block by the names of its schematic's ports.

    An extracted block also passes some inner nets up as ports. Those get nodes of their own,
    named as ngspice names the schematic's inner nets (xdr.s), and the pass unit's substrate
    VSS goes to ground.
    """
    schematic = ports((Path(__file__).parents[1] / "ip" / f"{subckt}.spice").read_text(), subckt)
    nodes = nodes.split()
    if len(nodes) != len(schematic):
        raise SimulationError(f"{name}: {len(nodes)} nodes for the {len(schematic)} ports of {subckt}")
    wired = {port.upper(): node for port, node in zip(schematic, nodes)}
    declared = ports(netlist_text, subckt)
    missing = set(wired) - {port.upper() for port in declared}
    if missing:
        raise SimulationError(f"{subckt} in the netlist lacks the ports {' '.join(sorted(missing))}")
    connections = [wired.get(port.upper(), "0" if port.upper() == "VSS" else f"{name}.{port}")
                   for port in declared]
    return " ".join([name, *connections, subckt])


def run(corner, name, deck, outputs, folder="blocks"):
    """Run one deck in a folder of the corner's and read the waveforms it writes."""
    folder = corner.folder / folder
    folder.mkdir(exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=DECK_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran longer than {DECK_MINUTES} minutes") from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log.write_text(result.stdout + result.stderr)
    text = log.read_text().lower()
    for failure in FAILURES:
        if failure in text:
            raise SimulationError(f"{name}: ngspice says '{failure}' (see {log})")
    if result.returncode:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    return [read(folder / output) for output in outputs]
