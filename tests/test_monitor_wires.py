# ============================================================================
# test_monitor_wires.py    wire capacitance of routed nets less the cells' own
# ============================================================================

import pytest

from tidy_margins.monitor import chains, netlist, predict
from tests.conftest import EXTRACTED, extracted

BLOCK = EXTRACTED / "monitor.spice"
CORNER = "typ_1p20V_25C"

# The net of design review D14: a NAND3 3X module's device output
NET = "kit_nand3_3x_y5"


@pytest.fixture(scope="module")
def block():
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing: run make monitor-extract")
    return netlist.read(BLOCK)


def described(name):
    return predict.describe(next(chain for chain in chains.CHAINS if chain.name == name))


def hand_sum(path, net):
    """Capacitance (F) on a net, summed line by line from the netlist text."""
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and net in words[1:3] and words[1] != words[2]:
            total += float(words[3])
    return total


def test_own_capacitance_of_the_d14_cells():
    # Values from design review D14, in fF
    own = predict.OwnCapacitance(EXTRACTED)
    for cell, pin, expected in (("sg13g2_nand3_1", "Y", 1.03), ("sg13g2_inv_1", "A", 0.36),
                                ("sg13g2_inv_2", "A", 0.54), ("sg13g2_inv_1", "Y", 0.47),
                                ("sg13g2_nand3_1", "A", 0.43)):
        extracted(cell)
        assert own(cell, pin) * 1e15 == pytest.approx(expected, abs=0.01), f"{cell} {pin}"


def test_wire_of_one_routed_net_against_a_hand_sum(block):
    # kit_nand3_3x_y5 is driven by sg13g2_nand3_1 Y and loads sg13g2_inv_1 A and sg13g2_inv_2 A
    selected = described("kit_nand3_3x")
    loads = selected.loads[NET]
    assert sorted((load.cell, load.pin) for load in loads) == [("sg13g2_inv_1", "A"), ("sg13g2_inv_2", "A")]
    own = (hand_sum(extracted("sg13g2_nand3_1"), "Y") + hand_sum(extracted("sg13g2_inv_1"), "A")
           + hand_sum(extracted("sg13g2_inv_2"), "A"))
    expected = (hand_sum(BLOCK, NET) - own) * 1e12
    wires = predict.wire_capacitances(selected, predict.capacitance_index(block), predict.OwnCapacitance(EXTRACTED))
    assert wires[NET] == pytest.approx(expected, rel=1e-9, abs=0)
    # The cells' own part is most of the net, and the wire is left positive
    assert 0 < wires[NET] < hand_sum(BLOCK, NET) * 1e12


def test_every_path_net_has_a_wire(block):
    selected = described("tm_nor3_6x")
    wires = predict.wire_capacitances(selected, predict.capacitance_index(block), predict.OwnCapacitance(EXTRACTED))
    for stage in selected.stages:
        assert stage.out in wires
    assert selected.chain.pulse_port in wires
    assert predict.open_net(f"{selected.chain.name}_m0_load0", "Y") in wires


def test_a_net_missing_from_the_block_fails():
    with pytest.raises(predict.PredictError, match="no capacitor"):
        predict.wire_capacitances(described("inv_1x"), {}, predict.OwnCapacitance(EXTRACTED))


def test_a_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="sg13g2_inv_1"):
        predict.OwnCapacitance(tmp_path)("sg13g2_inv_1", "A")


def test_an_unknown_pin_fails():
    with pytest.raises(predict.PredictError, match="no port Q"):
        predict.OwnCapacitance(EXTRACTED)("sg13g2_inv_1", "Q")


def test_counting_the_cells_twice_predicts_high(block):
    # Design review D14: with the cells' own capacitance in the wire as well, a NAND3 3X
    # module is predicted about 13% slower
    selected = described("kit_nand3_3x")
    try:
        sources = predict.sources(CORNER)
    except predict.PredictError as error:
        pytest.fail(f"{error}: run make lib")
    totals = predict.capacitance_index(block)
    wires = predict.wire_capacitances(selected, totals, predict.OwnCapacitance(EXTRACTED))
    doubled = {net: totals[net] * 1e12 for net in wires}
    right = predict.trace(selected, "library", sources, wires, "rise", 0.06)
    twice = predict.trace(selected, "library", sources, doubled, "rise", 0.06)
    middle = slice(1 + 2 * 20, 1 + 2 * 21)
    ratio = sum(twice.delays[middle]) / sum(right.delays[middle])
    assert 1.08 <= ratio <= 1.20, f"module predicted {ratio:.3f} times slower with the cells counted twice"
