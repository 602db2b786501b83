import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "extracted_netlist.py"
CASE = ROOT / "tests" / "cases" / "magic_hierarchical.spice"


def rewritten(tmp_path, source=CASE, *options):
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, *options, source, output], capture_output=True, text=True)
    return result, output


def subcircuit(output, name):
    text = output.read_text()
    start = text.index(f".subckt {name} ")
    return text[start:text.index(".ends", start)].splitlines()[1:]


def test_devices_take_their_instance_names(tmp_path):
    result, output = rewritten(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = subcircuit(output, "ldo_dynbias")
    assert ("xmd VIN VD XD VIN sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u pre_layout=0"
            in lines)
    assert "xcc VD VOUT cap_cmim l=26u w=26u" in lines


def test_capacitors_merge_by_pair_with_the_substrate_as_ground(tmp_path):
    _, output = rewritten(tmp_path)
    capacitors = [line for line in subcircuit(output, "ldo_dynbias") if line.startswith("C")]
    assert capacitors == ["C0 VIN XD 0.08f", "C1 VOUT XD 0.05f", "CG0 VD 0 0.14f", "CG1 VOUT 0 8.2f"]


def test_small_couplings_go_to_ground_at_both_nets(tmp_path):
    _, output = rewritten(tmp_path, CASE, "--lump", "0.06")
    capacitors = [line for line in subcircuit(output, "ldo_dynbias") if line.startswith("C")]
    assert capacitors == ["C0 VIN XD 0.08f", "CG0 VD 0 0.14f", "CG1 VOUT 0 8.25f", "CG2 XD 0 0.05f"]


def test_inner_nets_keep_the_schematic_path(tmp_path):
    _, output = rewritten(tmp_path)
    lines = subcircuit(output, "ldo_core")
    assert lines == ["xdyn VOUT xdyn.XD xdyn.VD VIN VSS ldo_dynbias", "C0 VOUT xdyn.XD 1.5f"]
    assert "_ABC123" not in output.read_text() and "_XYZ789" not in output.read_text()


def test_a_call_to_an_unknown_cell_fails(tmp_path):
    source = tmp_path / "broken.spice"
    source.write_text(CASE.read_text().replace("sg13_lv_pmos_ABC123\n.ends", "sg13_lv_pmos_ABC123\n.ends", 1)
                      .replace("Xxcc VD VOUT VSS cap_cmim_XYZ789", "Xxcc VD VOUT VSS some_cell"))
    result, _ = rewritten(tmp_path, source)
    assert result.returncode != 0
    assert "unknown some_cell" in result.stderr


def test_a_missing_extraction_fails(tmp_path):
    result, output = rewritten(tmp_path, tmp_path / "none.spice")
    assert result.returncode != 0
    assert not output.exists()
