import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IP = ROOT / "ip"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.strip())
    return lines


def subcircuits_of(path, strict=True):
    """Subcircuits of a file; with strict, an element outside every subcircuit is an error."""
    subcircuits = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            subcircuits[current] = {"file": path.name, "ports": words[2:], "elements": []}
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            if strict:
                raise AssertionError(f"{path.name}: element outside a subcircuit: {line}")
        else:
            subcircuits[current]["elements"].append(words)
    return subcircuits


def read_subcircuits():
    subcircuits = {}
    for path in sorted(IP.glob("*.spice")):
        subcircuits.update(subcircuits_of(path))
    return subcircuits


def instance_model(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1]


def flatten(subcircuits, name, prefix):
    for words in subcircuits[name]["elements"]:
        if words[0][0].lower() != "x":
            continue
        model = instance_model(words)
        path = f"{prefix}.{words[0].lower()}"
        if model in MOS:
            yield path, model
        elif model in subcircuits:
            yield from flatten(subcircuits, model, path)


@pytest.fixture(scope="module")
def subcircuits():
    found = read_subcircuits()
    assert "ldo" in found and "ldo_core" in found, "ip/ must hold ldo and ldo_core"
    return found


def test_only_kit_devices_and_own_blocks(subcircuits):
    for name, body in subcircuits.items():
        for words in body["elements"]:
            letter = words[0][0].lower()
            where = f"{body['file']}: {name}: {' '.join(words)}"
            assert letter in "xc", f"ideal element in the IP: {where}"
            if letter == "c":
                assert words[0].upper().startswith("CW"), f"a capacitor that is not a wire-load estimate: {where}"
                continue
            model = instance_model(words)
            assert model in KIT_DEVICES or model in subcircuits, f"unknown model: {where}"


def test_no_multiplier_on_own_subcircuits(subcircuits):
    for name, body in subcircuits.items():
        for words in body["elements"]:
            if words[0][0].lower() == "x" and instance_model(words) in subcircuits:
                assert not any(word.lower().startswith("m=") for word in words), \
                    f"{body['file']}: {name}: repeat the instance instead of m=: {' '.join(words)}"


def test_mos_sizes_given_and_junctions_left_to_the_kit(subcircuits):
    for name, body in subcircuits.items():
        for words in body["elements"]:
            if words[0][0].lower() != "x" or instance_model(words) not in MOS:
                continue
            keys = {word.split("=")[0].lower() for word in words if "=" in word}
            where = f"{body['file']}: {name}: {words[0]}"
            assert {"w", "l"} <= keys, f"{where} has no w or l"
            assert not keys & {"as", "ad", "ps", "pd"}, f"{where} sets junction areas by hand"


def test_kit_computes_junction_areas(subcircuits, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (kit / "models" / "cornerMOSlv.lib").exists(), "PDK_ROOT does not hold the IHP kit"

    devices = list(flatten(subcircuits, "ldo", "xdut"))
    assert len(devices) > 100, f"only {len(devices)} MOS devices found under ldo"

    osdi = "\n".join(f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi")))
    (tmp_path / ".spiceinit").write_text(f"set ng_nomodcheck\n{osdi}\n")
    includes = "\n".join(f".include {IP / name}" for name in ("ldo_pass_seg.spice", "ldo.spice"))
    prints = "\n".join(
        f"echo {path} $&@n.{path}.n{model}[as] $&@n.{path}.n{model}[ad]" for path, model in devices)
    deck = f"""netlist junction check
.lib {kit}/models/cornerMOSlv.lib mos_tt
.lib {kit}/models/cornerCAP.lib cap_typ
.include {IP / 'ldo_core.spice'}
{includes}
VIN vin 0 1.2
XDUT vin 0 vout vref ibias en range ldo
RVOUT vout 0 1meg
VREF vref 0 0.9
VEN en 0 0
VRANGE range 0 0
RIBIAS ibias 0 1meg
.control
set num_threads=1
op
{prints}
.endc
.end
"""
    (tmp_path / "check.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    areas = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("xdut."):
            areas[words[0]] = (float(words[1]), float(words[2]))
    missing = [path for path, _ in devices if path not in areas]
    assert not missing, f"ngspice printed no areas for {missing[:5]}; log tail: {run.stdout[-500:]}"
    empty = [path for path, (source, drain) in areas.items() if source <= 0 or drain <= 0]
    assert not empty, f"devices with zero junction area: {empty[:5]}"


# The loop bench opens the netlist's ldo_core at G and VCTRL: G splits into GA (driven by the
# fold) and GB (the pass gates), VCTRL into CA (driven by the EA) and CB (MC1's gate).
PROBE_NETS = {"GA": "G", "GB": "G", "CA": "VCTRL", "CB": "VCTRL"}


def wiring(elements, rename=None):
    rename = rename or {}
    return sorted(" ".join(rename.get(word, word) for word in words) for words in elements)


def opened_core(netlist_text, tmp_path):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import settled
    path = tmp_path / "loop_core.spice"
    path.write_text(settled.loop_core(netlist_text) + "\n")
    return subcircuits_of(path)["loop_core"]


def test_loop_bench_opens_the_schematic_core(subcircuits, tmp_path):
    text = "\n".join(path.read_text() for path in sorted(IP.glob("*.spice")))
    probed = opened_core(text, tmp_path)
    used = {word for words in probed["elements"] for word in words}
    assert set(PROBE_NETS) <= used, f"probe nets {sorted(set(PROBE_NETS) - used)} are not wired in loop_core"
    assert set(PROBE_NETS) <= set(probed["ports"]), "loop_core must bring the probe nets out"

    core = wiring(subcircuits["ldo_core"]["elements"])
    copy = wiring(probed["elements"], PROBE_NETS)
    assert copy == core, (
        f"loop_core differs from ldo_core: only in the core {sorted(set(core) - set(copy))}, "
        f"only in the loop deck {sorted(set(copy) - set(core))}")
    fvf = next(words for words in probed["elements"] if words[0].upper() == "XFVF")
    assert fvf[4:7] == ["CB", "GA", "GB"]

    deck = subcircuits_of(ROOT / "benches" / "loop_circuit.spice", strict=False)
    top = wiring(subcircuits["ldo"]["elements"])
    copy_top = [line.replace(" GA GB CA CB loop_core", " ldo_core") for line in wiring(deck["loop_top"]["elements"])]
    assert sorted(copy_top) == top, "loop_top differs from ldo in more than the probe ports"


# An extracted core names its blocks' ports in another order, passes inner nets up as ports and
# puts the wiring's capacitance on the core's own nets.
EXTRACTED = """
.subckt ldo_fvf VCTRL X GM G
.ends
.subckt ldo_ea VCTRL Y
.ends
.subckt ldo_dynbias G
.ends
.subckt ldo_droop G
.ends
.subckt ldo_range G
.ends
.subckt ldo_pass_unit VOUT G
.ends
.subckt ldo_core VIN VSS VOUT
xfvf VCTRL xfvf.X G G ldo_fvf
xea VCTRL xea.Y ldo_ea
xdyn G ldo_dynbias
xdroop G ldo_droop
xrange G ldo_range
xpass VOUT G ldo_pass_unit
C1 G VSS 30f
C2 VCTRL G 2f
.ends
"""


def test_loop_bench_opens_an_extracted_core(tmp_path):
    probed = opened_core(EXTRACTED, tmp_path)
    assert probed["ports"] == ["VIN", "VSS", "VOUT", "GA", "GB", "CA", "CB"]
    assert wiring(probed["elements"]) == wiring([
        "xfvf CB xfvf.X GB GA ldo_fvf".split(), "xea CA xea.Y ldo_ea".split(), "xdyn GA ldo_dynbias".split(),
        "xdroop GA ldo_droop".split(), "xrange GB ldo_range".split(), "xpass VOUT GB ldo_pass_unit".split(),
        "C1 GB VSS 30f".split(), "C2 CB GB 2f".split()])


def test_loop_bench_refuses_a_core_it_cannot_open(tmp_path):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import settled
    with pytest.raises(settled.SimulationError, match="ldo_range.G"):
        settled.loop_core(EXTRACTED.replace("xrange G ldo_range\n", ""))
