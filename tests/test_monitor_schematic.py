# ============================================================================
# test_monitor_schematic.py    LVS schematic of the routed monitor block
# ============================================================================

import shutil
import subprocess

import pytest

from tidy_margins import kit
from tidy_margins.monitor import schematic
from tidy_margins.monitor.schematic import SchematicError
from tests.conftest import ROOT

CASES   = ROOT / "tests" / "cases" / "monitor_schematic"
FINAL   = ROOT / "build" / "block" / "6_final.odb"
VERILOG = ROOT / "block" / "monitor.v"
FAULT   = ROOT / "tests" / "faults" / "nand3_pin_swap.patch"

CHAIN_LOGIC = {"nand_0", "inv_0", "load_0"}


def final_database():
    if not FINAL.is_file():
        pytest.fail(f"{FINAL} is missing: run make block")
    return FINAL


def subckt_pins(path):
    """{name: pins} from the .SUBCKT lines of a CDL file."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            found[words[1]] = words[2:]
    return found


def kit_pins():
    return subckt_pins(kit.root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl")


def own_pins(cell):
    return subckt_pins(ROOT / "cells" / cell / f"{cell}.cdl")[cell]


def instance_lines(text):
    """{instance: (master, nets)} of the X lines of a schematic."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0][1:]] = (words[-1], words[1:-1])
    return found


# ----------------------------------------------------------------------------
# Structural Verilog
# ----------------------------------------------------------------------------

def test_case_netlist_gives_module_ports_and_pins():
    module, ports, instances = schematic.read_verilog(CASES / "chain.v")
    assert module == "chain"
    assert ports == ["in_a", "in_b", "pulse"]
    assert instances == [
        ("nand_0", "tm_nand3_1",   {"A": "in_a", "B": "in_b", "C": "in_b", "Y": "mid"}),
        ("inv_0",  "sg13g2_inv_1", {"A": "mid", "Y": "pulse"}),
        ("load_0", "sg13g2_inv_1", {"A": "mid", "Y": None}),
    ]


def test_block_netlist_gives_every_port_and_instance():
    module, ports, instances = schematic.read_verilog(VERILOG)
    assert module == "monitor"
    assert len(ports) == 30
    assert len(instances) == 1984


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SchematicError):
        schematic.read_verilog(tmp_path / "none.v")


@pytest.mark.parametrize("name, words", [
    ("no_header.v",       "no module header"),
    ("no_endmodule.v",    "no endmodule"),
    ("after_endmodule.v", "text after endmodule"),
    ("assign.v",          "statement 'assign pulse = mid;' not understood"),
    ("two_nets.v",        "connection '.A(mid in_a)' not understood"),
    ("undeclared_net.v",  "load_0.Y is on spare, which is not declared"),
    ("instance_twice.v",  "instance inv_0 twice"),
    ("port_mismatch.v",   "ports and the declared ports differ"),
])
def test_malformed_netlist_fails(name, words):
    with pytest.raises(SchematicError) as error:
        schematic.read_verilog(CASES / name)
    assert words in str(error.value)


# ----------------------------------------------------------------------------
# Physical cells
# ----------------------------------------------------------------------------

def test_dump_keeps_physical_cells_and_antenna_diodes_only():
    cells = schematic.physical((CASES / "physical.txt").read_text(), CHAIN_LOGIC)
    assert cells == [
        ("TAP_TAPCELL_ROW_0_0", "tm_tap_1",         {}),
        ("DECAP_0_4",           "tm_decap_4",       {}),
        ("FILLER_0_9",          "sg13g2_fill_1",    {}),
        ("ANTENNA_inv_0_A",     "sg13g2_antennanp", {"A": "mid"}),
    ]


@pytest.mark.parametrize("name", ["no_end.txt", "unparsed_line.txt"])
def test_malformed_dump_fails(name):
    with pytest.raises(SchematicError):
        schematic.physical((CASES / name).read_text(), CHAIN_LOGIC)


# ----------------------------------------------------------------------------
# Schematic text
# ----------------------------------------------------------------------------

PIN_ORDERS = {
    "sg13g2_inv_1":     ["Y", "A", "VDD", "VSS"],
    "sg13g2_antennanp": ["A", "VDD", "VSS"],
    "tm_nand3_1":       ["A", "B", "C", "Y", "VDD", "VSS"],
    "tm_tap_1":         ["VDD", "VSS"],
}
OWN_TEXT = {
    "tm_tap_1":   ".SUBCKT tm_tap_1 VDD VSS\n.ENDS",
    "tm_nand3_1": ".SUBCKT tm_nand3_1 A B C Y VDD VSS\nMN0 Y A stack1 VSS sg13_lv_nmos\n.ENDS",
}
LOGIC = [
    ("nand_0", "tm_nand3_1",   {"A": "in_a", "B": "in_b", "C": "in_b", "Y": "mid"}),
    ("load_0", "sg13g2_inv_1", {"A": "mid", "Y": None}),
]
CELLS = [
    ("TAP_0",     "tm_tap_1",         {}),
    ("ANTENNA_0", "sg13g2_antennanp", {"A": "mid"}),
]


def test_written_schematic_maps_pins_supplies_and_open_pins():
    text = schematic.write("chain", ["in_a", "in_b", "pulse"], LOGIC, CELLS, PIN_ORDERS, OWN_TEXT)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("X")] == [
        "Xnand_0 in_a in_b in_b mid VDD VSS tm_nand3_1",
        "Xload_0 load_0_Y_open mid VDD VSS sg13g2_inv_1",
        "XTAP_0 VDD VSS tm_tap_1",
        "XANTENNA_0 mid VDD VSS sg13g2_antennanp",
    ]

    block = lines.index(".SUBCKT chain in_a in_b pulse VDD VSS")
    assert text.index(OWN_TEXT["tm_nand3_1"]) < text.index(OWN_TEXT["tm_tap_1"]) < text.index(lines[block])
    assert lines[-1] == ".ENDS"


def test_unknown_master_fails():
    orders = {master: pins for master, pins in PIN_ORDERS.items() if master != "sg13g2_antennanp"}
    with pytest.raises(SchematicError, match="ANTENNA_0: no subcircuit sg13g2_antennanp"):
        schematic.write("chain", ["in_a", "in_b", "pulse"], LOGIC, CELLS, orders, OWN_TEXT)


def test_unknown_pin_fails():
    logic = LOGIC + [("inv_0", "sg13g2_inv_1", {"A": "mid", "Z": "pulse"})]
    with pytest.raises(SchematicError, match="inv_0: sg13g2_inv_1 has no pin Z"):
        schematic.write("chain", ["in_a", "in_b", "pulse"], logic, CELLS, PIN_ORDERS, OWN_TEXT)


def test_case_schematic_takes_own_text_and_kit_pin_order():
    text = schematic.schematic(verilog=CASES / "chain.v", dumped=(CASES / "physical.txt").read_text())
    instances = instance_lines(text)
    assert set(instances) == CHAIN_LOGIC | {"TAP_TAPCELL_ROW_0_0", "DECAP_0_4", "FILLER_0_9", "ANTENNA_inv_0_A"}

    # Own cell, text and pin order from cells/
    own = (ROOT / "cells" / "tm_nand3_1" / "tm_nand3_1.cdl").read_text()
    start = own.index(".SUBCKT tm_nand3_1")
    assert own[start:own.index(".ENDS", start) + len(".ENDS")] in text
    nets = {"A": "in_a", "B": "in_b", "C": "in_b", "Y": "mid", "VDD": "VDD", "VSS": "VSS"}
    assert instances["nand_0"] == ("tm_nand3_1", [nets[pin] for pin in own_pins("tm_nand3_1")])

    # Kit cell, pin order only
    nets = {"A": "mid", "Y": "pulse", "VDD": "VDD", "VSS": "VSS"}
    assert instances["inv_0"] == ("sg13g2_inv_1", [nets[pin] for pin in kit_pins()["sg13g2_inv_1"]])
    assert ".SUBCKT sg13g2_inv_1" not in text


# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def routed_schematic():
    return schematic.schematic(odb=final_database())


def test_routed_schematic_holds_every_instance(routed_schematic):
    assert routed_schematic.count("\nX") == 7412


def test_routed_schematic_keeps_the_netlist_connections(routed_schematic):
    _, _, instances = schematic.read_verilog(VERILOG)
    orders = kit_pins()
    found = instance_lines(routed_schematic)
    for name, master, pins in instances:
        order = own_pins(master) if (ROOT / "cells" / master).is_dir() else orders[master]
        nets = [pin if pin in schematic.SUPPLIES else pins.get(pin) or f"{name}_{pin}_open" for pin in order]
        assert found.get(name) == (master, nets), name


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------

def test_nand3_pin_swap_is_marked_and_applies_to_the_block(tmp_path):
    text = FAULT.read_text()
    assert text.startswith("Deliberate test bug")
    assert "tm_nand3_1 tm_nand3_1x_m20_dut " in VERILOG.read_text()

    shutil.copytree(ROOT / "block", tmp_path / "block")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(FAULT)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip() == "checking file block/decap.tcl"
