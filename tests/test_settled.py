import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("settled", ROOT / "benches" / "settled.py")
settled = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settled)


class FakeCorner:
    def __init__(self, netlist):
        self.netlist = netlist

    def preamble(self, title):
        return f"{title}\n* header\n"


def test_nodesets_from_wrnodev(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 0.0012\n"
                    ".ic v(vin) = 1.2\n.ic v(xdut.xcore.g) = 0.6370486\n")
    assert settled.nodesets(path) == ".nodeset v(vin)=1.2\n.nodeset v(xdut.xcore.g)=0.6370486\n"


@pytest.mark.parametrize("text, message", [
    (".ic v(vin) = 1.2\n.ic vout 0.9\n", "not a node voltage line"),
    ("* nothing recorded\n", "no node voltages"),
])
def test_garbled_or_empty_node_file_fails(tmp_path, text, message):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(settled.SimulationError, match=message):
        settled.nodesets(path)


def test_missing_node_file_fails(tmp_path):
    with pytest.raises(settled.SimulationError, match="wrote no node voltages"):
        settled.nodesets(tmp_path / "nodes.txt")


def test_printed_figures_take_meas_and_print_lines_only():
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "psr_1mhz_db         =  3.023054e-01\n"
           "noise_uvrms = 1.190000e+02\n"
           "No. of Data Rows : 161\n"
           "psr_1khz_db = -4.5e+01 at= 1.000000e+03\n")
    assert settled.printed_figures(log) == {"psr_1mhz_db": pytest.approx(0.3023054), "noise_uvrms": 119.0}


def test_deck_sets_its_parameters_and_leaves_cells_to_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ldo_core VIN VSS\n.ends\n.subckt ldo_pass_seg VIN VSS VOUT GATE\n.ends\n")
    text = ("farthing-rail test deck\n.include dut.spice\n.include settled_nodeset.spice\n"
            ".param share=0\n.param retention=0\nVEN en_source 0 {vdd}\n")
    deck = settled.deck(FakeCorner(netlist), text, {"share": ".param share=0.3"})
    lines = deck.splitlines()
    assert lines[:3] == ["farthing-rail test deck", "* header", ".param share=0.3"]
    assert ".param retention=0" not in lines and ".param share=0" not in lines
    assert "XDUT vin 0 vout vref ibias_pin en range ldo" in lines
    assert ".subckt ldo VIN VSS VOUT VREF IBIAS EN RANGE" in lines
    assert not any(line.startswith(".include ../ip") or line == ".include dut.spice" for line in lines)
    assert ".include settled_nodeset.spice" in lines


def test_parameter_lines_of_a_deck():
    text = "title\n.param share={fullload}\n.param retention=0\n.param full=5m\n"
    assert settled.parameter_lines(text) == {"share": ".param share={fullload}", "retention": ".param retention=0"}


def test_deck_must_name_one_circuit():
    with pytest.raises(settled.SimulationError, match="exactly one of"):
        settled.circuit_of("title\n.include fixture.spice\n", "x.sp")
    with pytest.raises(settled.SimulationError, match="exactly one of"):
        settled.circuit_of(".include dut.spice\n.include loop_circuit.spice\n", "x.sp")
