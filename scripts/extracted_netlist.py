"""Turn Magic's hierarchical extraction of ldo_core into a netlist that keeps the schematic's names.

Magic writes every generated device as a subcircuit of its own and prefixes each instance with
an X. Here each such instance becomes the kit device it holds, under the instance's own name, with
its parasitic capacitors beside it, so that benches probe v(xdut.xcore.xea.ve) and
@n.xdut.xcore.xdyn.xmd.nsg13_lv_pmos[ids] on the extracted core as on the schematic.
"""

import argparse
import re
import sys

DEVICE_CELL = re.compile(r"^(sg13_lv_[np]mos|cap_cmim)_[A-Z0-9]+$")
DEVICE_MODEL = re.compile(r"^(sg13_lv_[np]mos|cap_cmim)$")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(lines):
    cells = {}
    order = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            cells[current] = {"ports": words[2:], "lines": []}
            order.append(current)
        elif keyword == ".ends":
            current = None
        elif current is None:
            if keyword != ".end":
                raise NetlistError(f"line outside any subcircuit: {line}")
        else:
            cells[current]["lines"].append(words)
    return cells, order


# A block's inner net that Magic passes up as a port keeps the path that ngspice gives the
# schematic's net, xrange/retain becoming xrange.retain, so that probes reach it by that name.
def node(name):
    return name.replace("/", ".").replace("#", "")


def instance_name(token):
    # Magic puts an X before the layout's own instance name, which already starts with x.
    return token[1:] if token[:2].lower() == "xx" else token


def inline(instance, connections, cell):
    """The device lines of a generated cell under the instance's name, and its capacitors as
    (net, net, value) triples."""
    ports = dict(zip(cell["ports"], connections))
    if len(ports) != len(cell["ports"]):
        raise NetlistError(f"{instance} connects {len(connections)} of {len(cell['ports'])} ports")

    def local(name):
        return ports[name] if name in ports else f"{instance}_{name}"

    devices = [words for words in cell["lines"] if words[0][0] in "Xx"]
    out = []
    for index, words in enumerate(devices):
        model_at = next((i for i, word in enumerate(words) if DEVICE_MODEL.match(word)), None)
        if model_at is None:
            raise NetlistError(f"{instance}: no kit device in {' '.join(words)}")
        name = instance if len(devices) == 1 else f"{instance}_{index}"
        terminals = [node(local(word)) for word in words[1:model_at]]
        parameters = words[model_at + 1:]
        if words[model_at].startswith("sg13_lv"):
            parameters = parameters + ["pre_layout=0"]
        out.append(" ".join([name, *terminals, words[model_at], *parameters]))
    capacitors = [(node(local(words[1])), node(local(words[2])), capacitance(words))
                  for words in cell["lines"] if words[0][0] in "Cc"]
    return out, capacitors


def capacitance(words):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-z]*)", words[3].lower())
    if not match:
        raise NetlistError(f"capacitor value not read: {' '.join(words)}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    unit = match.group(2)
    if unit not in scale:
        raise NetlistError(f"capacitor unit not read: {' '.join(words)}")
    return float(match.group(1)) * scale[unit]


def capacitors(pairs, lump):
    """One capacitor a pair of nets. A coupling below lump farads goes to ground at both of its
    nets, which keeps the load of each and spares the simulator a pair of matrix entries."""
    grounded = {}
    coupled = {}
    for (a, b), value in pairs.items():
        if value <= 0:
            continue
        if "0" in (a, b):
            net = b if a == "0" else a
            grounded[net] = grounded.get(net, 0.0) + value
        elif value < lump:
            for net in (a, b):
                grounded[net] = grounded.get(net, 0.0) + value
        else:
            coupled[(a, b)] = value
    lines = [f"C{index} {a} {b} {value * 1e15:.5g}f" for index, ((a, b), value) in enumerate(sorted(coupled.items()))]
    lines += [f"CG{index} {net} 0 {value * 1e15:.5g}f" for index, (net, value) in enumerate(sorted(grounded.items()))]
    return lines


def rewrite(cells, order, top, lump=0.0):
    if top not in cells:
        raise NetlistError(f"no subcircuit {top} in the extraction")
    out = []
    for name in order:
        if DEVICE_CELL.match(name):
            continue
        cell = cells[name]
        out.append(f".subckt {name} {' '.join(node(port) for port in cell['ports'])}")
        pairs = {}
        for words in cell["lines"]:
            kind = words[0][0].upper()
            if kind == "X":
                target = words[-1]
                if DEVICE_CELL.match(target):
                    devices, found = inline(instance_name(words[0]), words[1:-1], cells[target])
                    out.extend(devices)
                elif target in cells:
                    out.append(" ".join([instance_name(words[0]), *map(node, words[1:-1]), target]))
                    continue
                else:
                    raise NetlistError(f"{words[0]} in {name} calls unknown {target}")
            elif kind == "C":
                found = [(node(words[1]), node(words[2]), capacitance(words))]
            else:
                raise NetlistError(f"line not read in {name}: {' '.join(words)}")
            for a, b, value in found:
                if a != b:
                    key = tuple(sorted((ground(a), ground(b))))
                    pairs[key] = pairs.get(key, 0.0) + value
        out.extend(capacitors(pairs, lump))
        out.append(".ends")
    return out


def ground(net):
    return "0" if net.upper() in ("VSS", "0", "GND") else net


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extraction")
    parser.add_argument("output")
    parser.add_argument("--top", default="ldo_core")
    parser.add_argument("--lump", type=float, default=0.0,
                        help="couplings below this many fF go to ground at both nets")
    args = parser.parse_args()
    try:
        with open(args.extraction) as source:
            cells, order = subcircuits(logical_lines(source.read()))
        lines = rewrite(cells, order, args.top, args.lump * 1e-15)
    except (OSError, NetlistError) as error:
        sys.exit(f"extracted_netlist: {error}")
    with open(args.output, "w") as result:
        result.write(f"* {args.top}, extracted by Magic with capacitance, written by "
                     f"scripts/extracted_netlist.py\n")
        result.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
