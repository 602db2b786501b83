import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "extracted_netlist.py"
CASE = ROOT / "tests" / "cases" / "magic_hierarchical.spice"


def rewritten(tmp_path, source=CASE):
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, source, output], capture_output=True, text=True)
    return result, output


def test_devices_take_their_instance_names(tmp_path):
    result, output = rewritten(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert ("xmd VIN VD XD VIN sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u pre_layout=0"
            in lines)
    assert "xcc VD VOUT cap_cmim l=26u w=26u" in lines
    assert "Cxmd_0 XD VIN 0.08f" in lines
    assert "Cxmd_1 VD VSS 0.14f" in lines
    assert "Cxcc_0 VOUT VSS 8.2f" in lines


def test_inner_nets_keep_the_schematic_path_and_zero_capacitors_go(tmp_path):
    _, output = rewritten(tmp_path)
    lines = output.read_text().splitlines()
    assert "xdyn VOUT xdyn.XD xdyn.VD VIN VSS ldo_dynbias" in lines
    assert "C1 xdyn.XD VOUT 1.5f" in lines
    assert not [line for line in lines if line.startswith("C") and line.endswith(" 0")]
    assert not [line for line in lines if "_ABC123" in line or "_XYZ789" in line]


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
