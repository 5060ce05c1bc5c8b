# ============================================================================
# test_monitor_figures.py    chain leakage and energy against hand figures
# ============================================================================

import os

import pytest

from tidy_margins.characterise import corners, liberty
from tidy_margins.monitor import chains, compare, netlist, predict, study
from tests.conftest import EXTRACTED, ROOT

BLOCK = EXTRACTED / "monitor.spice"

# Kit Liberty of the typical corner, the one whose leakage states the sum reads
KIT_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"


def block():
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing: run make monitor-extract")
    return netlist.read(BLOCK)


def typical():
    return corners.find("typ_1p20V_25C", study.LIMITS)


def kit_cells():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", KIT_LIBERTY)
    return liberty.read(path)


def chain(name):
    return next(chain for chain in chains.CHAINS if chain.name == name)

# ----------------------------------------------------------------------------
# Liberty leakage in the chain's states
# ----------------------------------------------------------------------------

def pin_levels(instance, named):
    """Level of every pin of an instance; an open output is the inverse of its one input."""
    levels = {pin: named[net] for pin, net in instance.pins if net is not None}
    for pin, net in instance.pins:
        if net is None:
            inputs = [level for other, level in levels.items() if other != pin]
            assert len(inputs) == 1, f"{instance.name}: open pin {pin} on a cell with {len(inputs)} inputs"
            levels[pin] = 1 - inputs[0]
    return levels


def state_leakage(cell, levels):
    """Leakage power of a Liberty cell in the first state that holds at the given levels."""
    for leakage in cell.leakages:
        if leakage.when is None or liberty.evaluate(liberty.parse_function(leakage.when), levels):
            return leakage.value
    raise AssertionError(f"no leakage state of {cell.name} holds at {levels}")


def liberty_sum(selected, start, library):
    """Leakage power (pW) of every cell of a chain in its state with the input at start."""
    named = study.levels(selected, start)
    return sum(state_leakage(library.cell(instance.master), pin_levels(instance, named))
               for instance in chains.chain_instances(selected))


def test_liberty_sum_worked_at_one_cell():
    # sg13g2_inv_1 with A low and Y high is its !A&Y state
    inverter = kit_cells().cell("sg13g2_inv_1")
    assert state_leakage(inverter, {"A": 0, "Y": 1}) == next(
        leakage.value for leakage in inverter.leakages if leakage.when == "!A&Y")


def test_kit_nor3_chain_leakage_against_liberty_sum(tmp_path):
    # Input high, where a NOR3 stack node creeps after an edge: the DC figure must
    # still agree with the cells' Liberty leakage. The simulation reads about 0.89 of it.
    selected, corner = chain("kit_nor3_1x"), typical()
    header = study.header_file(corner, tmp_path)
    _, whole = study.operating_point(block(), selected, 1, header, corner.vdd, tmp_path)
    expected = liberty_sum(selected, 1, kit_cells()) * 1e-12 / corner.vdd
    assert 0.8 <= whole / expected <= 1.2, f"{whole:.4g} A against a Liberty sum of {expected:.4g} A"


def test_liberty_sum_sees_the_input_level():
    # The same chain with its input low sums other states, so a swapped level shows
    library = kit_cells()
    high, low = (liberty_sum(chain("kit_nor3_1x"), start, library) for start in (1, 0))
    assert abs(high - low) > 0.1 * high

# ----------------------------------------------------------------------------
# Energy per pulse against switched capacitance
# ----------------------------------------------------------------------------

def switched_capacitance(block_netlist, selected, library):
    """Wire capacitance and Liberty input capacitance of every net that a pulse toggles.
    The input port is left out, because the source drives it, and so are the tie nets."""
    part = netlist.split(block_netlist, selected.input_port, study.described_nets(selected),
                         study.own_outputs(selected))
    held = {f"{selected.name}_side{number}" for number in range(chains.tie_count(selected))} \
        if selected.side_pins else set()
    switching = part.nets - held - {selected.input_port} - set(netlist.SUPPLIES)
    wire = sum(capacitor.value * sum(end in switching for end in (capacitor.first, capacitor.second))
               for capacitor in part.capacitors)
    pins = 0.0
    for instance in chains.chain_instances(selected):
        cell = library.cell(instance.master)
        for pin, net in instance.pins:
            if net in switching and cell.pin(pin).capacitance:
                pins += cell.pin(pin).capacitance * 1e-12
    return wire + pins


@pytest.fixture(scope="module")
def inverter_chain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inv_1x")
    corner = typical()
    header = study.header_file(corner, folder)
    result, = study.simulate(block(), header, corner.vdd, folder, [chain("inv_1x")], jobs=2)
    return result


def test_energy_per_pulse_against_switched_capacitance(inverter_chain):
    # The hand figure leaves out drain junctions, the Miller share of the overlap and
    # crowbar current, which put the simulation about 1.5 times above it. A pulse
    # counted once, or both supplies counted twice, falls outside the band.
    vdd = typical().vdd
    expected = switched_capacitance(block(), chain("inv_1x"), kit_cells()) * vdd ** 2
    ratio = inverter_chain.energy / expected
    assert 1.2 <= ratio <= 1.8, f"{inverter_chain.energy:.4g} J against C V^2 of {expected:.4g} J"


def test_edges_of_the_inverter_chain_are_alike(inverter_chain):
    # Rise and fall delays differ by the inverters' pull-up and pull-down only;
    # a swapped sense or a missed edge shows as a large gap
    result = inverter_chain
    rise, fall = result.edges["rise"].delay, result.edges["fall"].delay
    assert 0.8 <= rise / fall <= 1.25
    assert result.edges["rise"].pulse < rise

# ----------------------------------------------------------------------------
# Prediction of the inverter chain
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter_prediction():
    try:
        sources = predict.sources(typical().name)
    except predict.PredictError as error:
        pytest.fail(f"{error}: run make lib")
    found, = compare.predict_chains(block(), [chain("inv_1x")], sources, compare.input_slew(study.RAMP), EXTRACTED)
    return found, sources


def test_inverter_chain_prediction_against_the_simulation(inverter_chain, inverter_prediction):
    # Every column within 10% of the simulation: a factor of 2, a lost stage or a swapped
    # edge would be far outside
    found, _ = inverter_prediction
    for column in predict.COLUMNS:
        for edge in predict.EDGES:
            predicted = found.traces[column][edge].delay * 1e-9
            assert 0.9 <= predicted / inverter_chain.edges[edge].delay <= 1.1, f"{column} {edge}"


def test_receivers_load_a_stage_less_than_their_pin_capacitance(inverter_prediction):
    # Design review C6: an inverter draws most of its Miller charge after its input has
    # passed 50%, so every net's C1 load lies below its Liberty load, and the same wire
    # stands under both
    found, _ = inverter_prediction
    for edge in predict.EDGES:
        library, effective = found.traces["library"][edge], found.traces["effective"][edge]
        for net, pins, first in zip(library.nets, library.loads, effective.loads):
            assert first < pins, f"{net} {edge}: C1 load {first:.4g} pF against {pins:.4g} pF"


def test_report_of_one_chain(inverter_chain, inverter_prediction):
    found, _ = inverter_prediction
    lines = compare.report([found], {("inv_1x", edge): inverter_chain.edges[edge].delay for edge in predict.EDGES},
                           5.0, complete=False)
    figures = compare.read_figures("\n".join(lines))
    assert set(figures) == {f"inv_1x_{edge}_{kind}_ps" for edge in predict.EDGES
                            for kind in (*predict.COLUMNS, "converged", "converged_slew")}
    assert sum(line.startswith("chains that miss") for line in lines) == 3


@pytest.mark.parametrize("corner", [corner.name for corner in corners.load(study.LIMITS)])
def test_every_net_slew_lies_inside_the_slew_axis(corner):
    # Design review D26: below the first slew index every lookup extrapolates, and the 1X
    # nets run at 13 to 15 ps at fast_1p32V_m40C
    try:
        sources = predict.sources(corner)
    except predict.PredictError as error:
        pytest.fail(f"{error}: run make lib")
    axes = {model.name: [template.indices[0] for template in model.templates
                         if template.variables[0] == predict.SLEW_AXIS] for model in (sources.own, sources.kit)}
    first = max(axis[0] for found in axes.values() for axis in found)
    last = min(axis[-1] for found in axes.values() for axis in found)
    found = compare.predict_chains(block(), chains.CHAINS, sources, compare.input_slew(study.RAMP), EXTRACTED)
    slews = [slew for prediction in found for column in ("library", "effective")
             for trace in prediction.traces[column].values() for slew in trace.slews]
    assert len(slews) == 2 * 2 * sum(1 + 2 * chain.modules for chain in chains.CHAINS)
    assert first <= min(slews) and max(slews) <= last, f"net slews {min(slews):.4g} to {max(slews):.4g} ns"
