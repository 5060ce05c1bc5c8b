# ============================================================================
# test_monitor_effective.py    load kinds in context and their charge
# ============================================================================

import pytest

from tidy_margins.characterise import corners, spice
from tidy_margins.monitor import chains, effective, netlist, predict, study
from tidy_margins.monitor.effective import Context
from tests.conftest import EXTRACTED, extracted

BLOCK = EXTRACTED / "monitor.spice"
CORNER = "typ_1p20V_25C"


def chain(name):
    return next(item for item in chains.CHAINS if item.name == name)


@pytest.fixture(scope="module")
def nand3_6x():
    """Description of tm_nand3_6x, library traces of both its edges, and its wires."""
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing: run make monitor-extract")
    selected = predict.describe(chain("tm_nand3_6x"))
    try:
        sources = predict.sources(CORNER)
    except predict.PredictError as error:
        pytest.fail(f"{error}: run make lib")
    totals = predict.capacitance_index(netlist.read(BLOCK))
    wires = predict.wire_capacitances(selected, totals, predict.OwnCapacitance(EXTRACTED))
    traces = {edge: predict.trace(selected, "library", sources, wires, edge, 0.06) for edge in predict.EDGES}
    return selected, traces, wires

# ----------------------------------------------------------------------------
# Contexts of a chain
# ----------------------------------------------------------------------------

def test_every_load_kind_at_both_edges(nand3_6x):
    selected, traces, wires = nand3_6x
    found = {context.key: context for context in effective.contexts(selected, traces, wires)}
    roles = {("dut", "A"), ("inv", "A"), ("load0", "A"), ("load1", "A"), ("pulse", "A"), ("pulse", "B")}
    assert set(found) == {(role, pin, edge) for role, pin in roles for edge in predict.EDGES}
    assert found["load0", "A", "rise"].cell == "sg13g2_inv_4"
    assert found["dut", "A", "rise"].sides == (("B", 1), ("C", 1))


def test_the_xor_sees_the_other_input_at_its_level(nand3_6x):
    selected, traces, wires = nand3_6x
    found = {context.key: context for context in effective.contexts(selected, traces, wires)}
    # The head switches while the tail holds the old level; the tail switches after the head
    assert found["pulse", "A", "rise"].sides == (("B", 0),)
    assert found["pulse", "A", "fall"].sides == (("B", 1),)
    assert found["pulse", "B", "rise"].sides == (("A", 1),)
    assert found["pulse", "B", "fall"].sides == (("A", 0),)
    # So the pulse rises as the head rises and falls as the tail rises
    assert effective.output_level(found["pulse", "A", "rise"]) == 1
    assert effective.output_level(found["pulse", "B", "rise"]) == 0


def test_the_middle_module_sets_slew_and_load(nand3_6x):
    selected, traces, wires = nand3_6x
    found = {context.key: context for context in effective.contexts(selected, traces, wires)}
    middle = selected.chain.modules // 2
    edge, slew, _ = traces["rise"].at(selected.chain.net(middle))
    assert edge == "rise" and found["dut", "A", "rise"].slew == slew
    assert found["dut", "A", "rise"].output_load == traces["rise"].at(selected.chain.device_output(middle))[2]
    # An open output carries only its own short wire
    assert 0 <= found["load0", "A", "fall"].output_load < 0.001

# ----------------------------------------------------------------------------
# Results of a run
# ----------------------------------------------------------------------------

CONTEXTS = [Context("load1", "sg13g2_inv_1", "A", (), "rise", 0.03, 0.0),
            Context("load1", "sg13g2_inv_1", "A", (), "fall", 0.03, 0.0)]


def test_charge_sign_of_each_edge():
    text = "q_0 = -3.6e-15\nend_0 = 0.0\nq_1 = 3.6e-15\nend_1 = 1.2\n"
    found = effective.capacitances(CONTEXTS, text, 1.2)
    assert found["load1", "A", "rise"] == pytest.approx(0.003)
    assert found["load1", "A", "fall"] == pytest.approx(0.003)


@pytest.mark.parametrize("text, message", [
    ("q_0 = -3.6e-15\nend_0 = 0.0\nq_1 = 3.6e-15\n", "not the 4"),
    ("q_0 = -3.6e-15\nend_0 = 0.0\nq_1 = 3.6e-15\nend_1 = 1.2\nq_2 = 1\n", "not the 4"),
    ("q_0 = -3.6e-15\nend_0 = 0.0\nq_1 = 3.6e-15\nend_1 = oops\n", "not a number"),
    ("q_0 = -3.6e-15\nend_0 = 0.0\ngarbled\n", "unparsed"),
    ("q_0 = -3.6e-15\nend_0 = 0.9\nq_1 = 3.6e-15\nend_1 = 1.2\n", "output ends"),
    ("q_0 = 3.6e-15\nend_0 = 0.0\nq_1 = 3.6e-15\nend_1 = 1.2\n", "no capacitance"),
])
def test_bad_results_fail(text, message):
    with pytest.raises(predict.PredictError, match=message):
        effective.capacitances(CONTEXTS, text, 1.2)


def test_no_context_fails(tmp_path):
    with pytest.raises(predict.PredictError):
        effective.measure([], "header", 1.2, tmp_path, EXTRACTED, None)

# ----------------------------------------------------------------------------
# Effective capacitance against C times V of the model
# ----------------------------------------------------------------------------

GATE_CAPACITANCES = ("cgg", "cgsol", "cgdol", "lp_cgbov")
DEVICES = {"n": "x0.nsg13_lv_nmos", "p": "x1.nsg13_lv_pmos"}


def model_capacitances(folder, header):
    """Gate capacitance terms (F) of both devices of sg13g2_inv_1 at input levels 0 to VDD
    in steps of 0.1 V, the output left to follow."""
    path = extracted("sg13g2_inv_1")
    levels = [round(0.1 * step, 1) for step in range(13)]
    names = [f"{device}_{term}_{number}" for number in range(len(levels)) for device in DEVICES
             for term in GATE_CAPACITANCES]
    control = []
    for number, level in enumerate(levels):
        control += [f"alter vin dc = {level}", "op"]
        for device, instance in DEVICES.items():
            for term in GATE_CAPACITANCES:
                control += spice.measure(f"{device}_{term}_{number}", f"@n.xcell.{instance}[{term}]")
    circuit = ["vdd vdd 0 1.2", "vin a 0 0", "xcell y a vdd 0 sg13g2_inv_1"]
    corner = corners.find(CORNER, study.LIMITS)
    values = spice.run(folder, "gate capacitance of sg13g2_inv_1", corner, [path], circuit, control, names)
    return levels, values


def test_load_inverter_against_c_times_v(tmp_path):
    # Charge into A of an inverter with an open output over a rising edge, against the model:
    # the gate terms integrated over the swing, the drain overlap once more because the
    # output swings the other way (Miller), and the cell's own wiring, A to Y counted twice.
    corner = corners.find(CORNER, study.LIMITS)
    folder = tmp_path / "effective"
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(corners.spiceinit_lines()) + "\n")
    header = study.header_file(corner, folder)

    def run(where, text):
        return study.run_deck(where, text, folder, transient=False)[0]

    measured = effective.measure(CONTEXTS[:1], header, corner.vdd, folder / "run", EXTRACTED, run)
    measured = measured["load1", "A", "rise"] * 1e-12

    levels, values = model_capacitances(tmp_path / "model", header)
    charge = 0.0
    for number in range(1, len(levels)):
        step = levels[number] - levels[number - 1]
        for device in DEVICES:
            total = [sum(values[f"{device}_{term}_{index}"] for term in GATE_CAPACITANCES)
                     for index in (number - 1, number)]
            charge += (total[0] + total[1]) / 2 * step
    miller = sum(sum(values[f"{device}_cgdol_{number}"] for number in range(len(levels))) / len(levels)
                 for device in DEVICES) * corner.vdd
    cell = netlist.read(extracted("sg13g2_inv_1"))
    wiring = sum(capacitor.value * (2 if {capacitor.first, capacitor.second} == {"A", "Y"} else 1)
                 for capacitor in cell.capacitors if "A" in (capacitor.first, capacitor.second)) * corner.vdd
    expected = (charge + miller + wiring) / corner.vdd
    assert 0.9 <= measured / expected <= 1.1, f"{measured:.4g} F in context against {expected:.4g} F from the model"
