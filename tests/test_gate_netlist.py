import copy
import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gate_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases" / "gate_netlist"
PORTS = ["clk", "rst_n", "a", "q", "y"]
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


@pytest.fixture
def cells():
    return gate_netlist.read_cells(CASES / "cells.spice")


@pytest.fixture
def module():
    return gate_netlist.load_module(CASES / "toy.json", "toy")


def convert(module, cells, ports=PORTS):
    return gate_netlist.convert(module, cells, "toy", ports, "vddl", "vss")


def first_cell(module, kind):
    return next(cell for cell in module["cells"].values() if cell["type"] == kind)


# KNOWN NETLIST

def test_known_netlist_follows_kit_pin_order(module, cells):
    text, count, transistors = convert(module, cells)
    assert text.splitlines() == [
        ".subckt toy vddl vss clk rst_n a q y",
        "x1 next_0_ a vddl vddl vss sg13g2_nand2b_1",
        "x2 q clk next_0_ rst_n vddl vss sg13g2_dfrbpq_1",
        "x3 y q vddl vss sg13g2_inv_1",
        "* wire loads: about 5 um of Metal1 and Metal2 for each pin on a net, at 0.1 fF/um",
        "cw_a a vss 0.5f",
        "cw_clk clk vss 0.5f",
        "cw_next_0_ next_0_ vss 1f",
        "cw_q q vss 1f",
        "cw_rst_n rst_n vss 0.5f",
        "cw_y y vss 0.5f",
        ".ends",
    ]
    assert (count, transistors) == (3, 10)


def test_continuation_line_joins_pins(cells):
    assert cells["sg13g2_nand2b_1"]["pins"] == ["Y", "A_N", "B", "VDD", "VSS"]


def test_subckt_ports_follow_requested_order(module, cells):
    reordered = ["q", "y", "clk", "rst_n", "a"]
    text, _, _ = convert(module, cells, reordered)
    assert text.splitlines()[0] == ".subckt toy vddl vss q y clk rst_n a"


def test_constant_zero_ties_to_ground(module, cells):
    first_cell(module, "sg13g2_nand2b_1")["connections"]["B"] = ["0"]
    text, _, _ = convert(module, cells)
    assert "x1 next_0_ a vss vddl vss sg13g2_nand2b_1" in text.splitlines()


def test_kit_library_pin_order():
    kit = gate_netlist.read_cells(KIT_CELLS)
    assert kit["sg13g2_dfrbpq_1"]["pins"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert kit["sg13g2_a21oi_1"]["pins"] == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert kit["sg13g2_inv_1"]["transistors"] == 2


# REJECTED NETLISTS

def test_swapped_pin_name_fails(module, cells):
    connections = first_cell(module, "sg13g2_inv_1")["connections"]
    connections["Z"] = connections.pop("Y")
    with pytest.raises(gate_netlist.NetlistError, match="missing pins \\['Y'\\], unknown pins \\['Z'\\]"):
        convert(module, cells)


def test_missing_pin_fails(module, cells):
    del first_cell(module, "sg13g2_dfrbpq_1")["connections"]["RESET_B"]
    with pytest.raises(gate_netlist.NetlistError, match="RESET_B"):
        convert(module, cells)


def test_unknown_cell_fails(module, cells):
    first_cell(module, "sg13g2_inv_1")["type"] = "sg13g2_inv_3"
    with pytest.raises(gate_netlist.NetlistError, match="sg13g2_inv_3"):
        convert(module, cells)


def test_constant_on_output_fails(module, cells):
    first_cell(module, "sg13g2_inv_1")["connections"]["Y"] = ["0"]
    with pytest.raises(gate_netlist.NetlistError, match="output pin Y"):
        convert(module, cells)


def test_undefined_bit_fails(module, cells):
    first_cell(module, "sg13g2_nand2b_1")["connections"]["B"] = ["x"]
    with pytest.raises(gate_netlist.NetlistError, match="undefined"):
        convert(module, cells)


def test_two_drivers_fail(module, cells):
    extra = copy.deepcopy(first_cell(module, "sg13g2_inv_1"))
    module["cells"]["$abc$10$auto$4"] = extra
    with pytest.raises(gate_netlist.NetlistError, match="two drivers"):
        convert(module, cells)


def test_undriven_output_fails(module, cells):
    first_cell(module, "sg13g2_inv_1")["connections"]["Y"] = [8]
    with pytest.raises(gate_netlist.NetlistError, match="output y"):
        convert(module, cells)


def test_port_list_mismatch_fails(module, cells):
    with pytest.raises(gate_netlist.NetlistError, match="do not match"):
        convert(module, cells, ["clk", "rst_n", "a", "q"])


def test_library_without_subckt_fails(tmp_path):
    library = tmp_path / "empty.spice"
    library.write_text("* nothing here\n")
    with pytest.raises(gate_netlist.NetlistError, match="no .subckt"):
        gate_netlist.read_cells(library)


# COMMAND LINE

def run(tmp_path, netlist):
    out = tmp_path / "toy.spice"
    status = gate_netlist.main(["--json", str(netlist), "--cells", str(CASES / "cells.spice"),
                                "--top", "toy", "--ports", " ".join(PORTS), "--out", str(out)])
    return status, out


def test_command_writes_subckt(tmp_path):
    status, out = run(tmp_path, CASES / "toy.json")
    assert status == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "* toy: 3 cells, 10 transistors"
    assert lines[1] == ".subckt toy vddl vss clk rst_n a q y"


def test_garbled_json_fails_without_output(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "toy.json").read_text()[:400])
    status, out = run(tmp_path, garbled)
    assert status == 1
    assert not out.exists()


def test_missing_json_fails(tmp_path):
    status, out = run(tmp_path, tmp_path / "absent.json")
    assert status == 1
    assert not out.exists()


def test_wrong_top_fails(tmp_path):
    other = tmp_path / "other.json"
    data = json.loads((CASES / "toy.json").read_text())
    data["modules"]["other"] = data["modules"].pop("toy")
    other.write_text(json.dumps(data))
    status, out = run(tmp_path, other)
    assert status == 1
    assert not out.exists()
