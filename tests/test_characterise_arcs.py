# ============================================================================
# test_characterise_arcs.py    arcs, delay tables, energy and pin capacitance
# ============================================================================

import math
import os
from pathlib import Path

import pytest

from tidy_margins import library
from tidy_margins.characterise import CharacteriseError, arcs, corners, drivers, leakage, liberty, run
from tests.conftest import ROOT, agree, extracted

CASES   = ROOT / "tests" / "cases" / "characterise"
TYPICAL = corners.find("typ_1p20V_25C")

SUPPLIES = {"VDD": "INOUT", "VSS": "INOUT"}


def gate(name, function, inputs=("A",)):
    pins = {pin: "INPUT" for pin in inputs}
    return library.Cell(name, 2, "CORE", "test gate", {**pins, "Y": "OUTPUT", **SUPPLIES}, {"Y": function})


INVERTER = gate("tc_switch_inverter", "!A")
SLOW     = gate("tc_slow_inverter", "!A")
STUCK    = gate("tc_stuck_inverter", "!A")

# Switch inverter of tc_switch_inverter.spice
ON_RESISTANCE  = 10e3
OFF_RESISTANCE = 1e12
OUTPUT_CAP     = 3e-15
INPUT_CAP      = 2e-15


def netlists(*cells, folder=CASES):
    return {cell.name: Path(folder, f"{cell.name}.spice") for cell in cells}


def straight(slews=arcs.SLEWS):
    """Driver edges that are straight ramps, for the switch cells' hand calculations."""
    edges = [drivers.Edge(slew, 0.0, slew, drivers.Shape(tuple(share * slew / 0.6 for share in drivers.VOLTAGES)))
             for slew in slews]
    return drivers.Drivers("straight", tuple(slews), {True: edges, False: edges}, {True: 0.0, False: 0.0})


STRAIGHT = straight()


def point(cell, slew, load, follows=False, state=(), drive=STRAIGHT):
    return arcs.Point(cell.name, "Y", "A", state, follows, slew, load, arcs.span(drive, slew))


def switch_leakage(cell):
    """Leakage states of a switch inverter, whose off switch passes VDD over its off resistance."""
    power = TYPICAL.vdd ** 2 / OFF_RESISTANCE
    return {cell.name: [leakage.State({"A": level}, power) for level in (0, 1)]}


def measure_one(cell, slew, load, folder, paths=None, drive=STRAIGHT, leaks=None):
    found = arcs.measure([point(cell, slew, load, drive=drive)], {cell.name: cell}, paths or netlists(cell),
                         TYPICAL, folder, 1, "case", drive, leaks or switch_leakage(cell))
    return found[point(cell, slew, load, drive=drive)]


# ----------------------------------------------------------------------------
# Arcs from the function
# ----------------------------------------------------------------------------

def test_nand3_has_one_negative_state_per_pin():
    found = arcs.find_arcs(gate("tc_nand3", "!(A&B&C)", "ABC"))
    assert [(arc.pin, arc.sense, arc.states) for arc in found] == [
        ("A", "negative_unate", ((("B", 1), ("C", 1)),)),
        ("B", "negative_unate", ((("A", 1), ("C", 1)),)),
        ("C", "negative_unate", ((("A", 1), ("B", 1)),)),
    ]


def test_xor_and_aoi_have_several_states():
    xor = arcs.find_arcs(gate("tc_xor2", "A^B", "AB"))[0]
    assert (xor.sense, xor.states, xor.follows) == ("non_unate", ((("B", 0),), (("B", 1),)), (True, False))
    aoi = arcs.find_arcs(gate("tc_aoi22", "!(A&B|C&D)", "ABCD"))[0]
    assert aoi.sense == "negative_unate"
    assert [arcs.when(state) for state in aoi.states] == ["B&!C&!D", "B&!C&D", "B&C&!D"]


def test_input_outside_the_function_has_no_arc():
    found = arcs.find_arcs(gate("tc_spare", "!A", "AB"))
    assert [arc.pin for arc in found] == ["A"]


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

# C1 and C2 (pF) of a rising and of a falling input, all four apart
RECEIVERS = {True: (2.2e-3, 3.1e-3), False: (2.3e-3, 2.7e-3)}


def edges(rise, fall, follows=False, receivers=RECEIVERS):
    """Result of a point whose output rises after rise ns and falls after fall ns, the rising
    input first, as ngspice's results are read."""
    sign = 1 if follows else -1
    up = arcs.Edge(True, rise, 0.05, 1e-3, sign * 2e-18, True, receivers[follows])
    down = arcs.Edge(False, fall, 0.04, 1e-4, -sign * 2e-18, True, receivers[not follows])
    return (up, down) if follows else (down, up)


AOI = arcs.find_arcs(gate("tc_aoi22", "!(A&B|C&D)", "ABCD"))[0]


@pytest.mark.parametrize("rises, falls, picked", [
    ((0.10, 0.30, 0.20), (0.09, 0.08, 0.07), {True: 1, False: 0}),
    ((0.30, 0.10, 0.20), (0.07, 0.08, 0.09), {True: 0, False: 2}),
    ((0.20, 0.20, 0.10), (0.08, 0.09, 0.09), {True: 0, False: 1}),
])
def test_slowest_state_in_either_order(rises, falls, picked):
    judged = [edges(rise, fall) for rise, fall in zip(rises, falls)]
    assert arcs.choose(AOI, judged) == picked


def fake_measure(delays, receivers=None, phases=None):
    """Stands in for ngspice: the delay of a point follows its side state, its slew and its load,
    and its receiver capacitance its side state, where receivers gives one."""
    def measure(points, cells, netlists, corner, folder, jobs, phase, drive, leaks):
        if phases is not None:
            phases.append(phase)
        found = {}
        for item in points:
            rise, fall = delays[item.state]
            scale = 1 + item.slew + 10 * item.load
            found[item] = edges(rise * scale, fall * scale, item.follows,
                                RECEIVERS if receivers is None else receivers[item.state])
        return found
    return measure


@pytest.mark.parametrize("slow", [0, 2])
def test_tables_come_from_the_slowest_state(monkeypatch, slow):
    cell = gate("tc_aoi22", "!(A&B|C&D)", "ABCD")
    delays = {}
    for arc in arcs.find_arcs(cell):
        for position, state in enumerate(arc.states):
            delays[state] = (0.3, 0.2) if position == slow else (0.1, 0.1)
    monkeypatch.setattr(arcs, "measure", fake_measure(delays))
    found = arcs.characterise([cell], {}, TYPICAL, Path("unused"), 1, STRAIGHT, {})["tc_aoi22"]

    timing = found.timings["Y"][0]
    assert timing.related_pin == "A" and timing.timing_sense == "negative_unate" and timing.when is None
    assert found.chosen["Y", "A"] == {True: AOI.states[slow], False: AOI.states[slow]}
    expected = 0.3 * (1 + arcs.SLEWS[-1] + 10 * arcs.LOADS[-1])
    assert timing.tables["cell_rise"].values[-1][-1] == pytest.approx(expected)
    assert set(found.capacitances) == {"A", "B", "C", "D"}


def test_receiver_tables_take_the_input_edge(monkeypatch):
    """A negative-unate arc's rising input makes the falling output, and its receiver tables
    must still be those of the rising input (all four fake values differ)."""
    cell = gate("tc_inverter", "!A")
    monkeypatch.setattr(arcs, "measure", fake_measure({(): (0.2, 0.1)}))
    timing = arcs.characterise([cell], {}, TYPICAL, Path("unused"), 1, STRAIGHT, {})["tc_inverter"].timings["Y"][0]
    for rising, edge in ((True, "rise"), (False, "fall")):
        for segment in (1, 2):
            table = timing.tables[f"receiver_capacitance{segment}_{edge}"]
            assert (table.index_1, table.index_2) == (list(arcs.SLEWS), list(arcs.RECEIVER_LOADS))
            assert table.values[3][0] == RECEIVERS[rising][segment - 1]
    assert timing.tables["cell_fall"].values[0][0] == pytest.approx(0.1 * (1 + arcs.SLEWS[0] + 10 * arcs.LOADS[0]))


def test_non_unate_arc_has_a_group_per_side_state(monkeypatch):
    cell = gate("tc_xor2", "A^B", "AB")
    delays = {(("B", 0),): (0.3, 0.2), (("B", 1),): (0.1, 0.15), (("A", 0),): (0.2, 0.2), (("A", 1),): (0.2, 0.2)}
    receivers = {state: {True: (1e-3 * number, 2e-3 * number), False: (3e-3 * number, 4e-3 * number)}
                 for number, state in enumerate(delays, 1)}
    phases = []
    monkeypatch.setattr(arcs, "measure", fake_measure(delays, receivers, phases))
    found = arcs.characterise([cell], {}, TYPICAL, Path("unused"), 1, STRAIGHT, {})["tc_xor2"]

    assert phases == ["tables"]
    groups = [(timing.related_pin, timing.when, timing.timing_sense) for timing in found.timings["Y"]]
    assert groups == [("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
                      ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")]
    assert [power.when for power in found.powers["Y"]] == ["!B", "B", "!A", "A"]
    scale = 1 + arcs.SLEWS[-1] + 10 * arcs.LOADS[-1]
    low, high = found.timings["Y"][:2]
    assert low.tables["cell_rise"].values[-1][-1] == pytest.approx(0.3 * scale)
    assert high.tables["cell_rise"].values[-1][-1] == pytest.approx(0.1 * scale)
    assert high.tables["cell_fall"].values[-1][-1] == pytest.approx(0.15 * scale)
    assert low.tables["receiver_capacitance2_rise"].values[0][0] == 2e-3
    assert high.tables["receiver_capacitance2_rise"].values[0][0] == 4e-3
    assert high.tables["receiver_capacitance1_fall"].values[0][0] == 6e-3


# ----------------------------------------------------------------------------
# Axes and limits
# ----------------------------------------------------------------------------

def test_library_axes_are_dense_enough():
    templates = arcs.templates()
    assert templates[0].indices == [list(arcs.SLEWS), list(arcs.LOADS)]
    assert (arcs.SLEWS[0], arcs.SLEWS[-1], arcs.LOADS[0], arcs.LOADS[-1]) == (0.01, 2.5074, 0.001, 0.3)
    assert len(arcs.SLEWS) <= 10 and len(arcs.LOADS) <= 10
    assert templates[-1].indices == [list(arcs.SLEWS), [0.0, *arcs.LOADS]]
    assert (arcs.SLEWS[arcs.JUDGE[0]], arcs.LOADS[arcs.JUDGE[1]]) == (0.17, 0.016)


def test_wide_gap_in_the_dense_range_is_refused():
    with pytest.raises(CharacteriseError, match="factor of 2"):
        arcs.check_axis([0.001, 0.002, 0.004, 0.0081, 0.016, 0.032, 0.3], arcs.DENSE_LOADS, "load")
    with pytest.raises(CharacteriseError, match="factor of 2"):
        arcs.check_axis([0.01, 0.0186, 0.035, 0.06, 0.1, 0.17, 0.3, 0.61, 2.5074], arcs.DENSE_SLEWS, "slew")
    with pytest.raises(CharacteriseError, match="factor of 2"):
        arcs.check_axis([0.009, 0.0186, 0.035, 0.06, 0.1, 0.17, 0.3, 0.6, 2.5074], arcs.DENSE_SLEWS, "slew")
    with pytest.raises(CharacteriseError, match="does not span"):
        arcs.check_axis([0.0186, 0.035, 0.06, 0.1, 0.17, 0.3, 0.6, 2.5074], arcs.DENSE_SLEWS, "slew")
    arcs.check_axis([0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.3], arcs.DENSE_LOADS, "load")
    with pytest.raises(CharacteriseError, match="increasing"):
        arcs.check_axis([0.001, 0.004, 0.002, 0.032], arcs.DENSE_LOADS, "load")


def test_max_capacitance_just_past_max_transition():
    loads = [0.001, 0.15, 0.3]
    assert arcs.max_capacitance(loads, [0.3, 1.5, 2.5074]) == 0.3
    just_past = arcs.max_capacitance(loads, [0.3, 1.5, 2.5075])
    assert 0.2999 < just_past < 0.3
    assert arcs.max_capacitance(loads, [0.3, 2.0, 3.0148]) == pytest.approx(0.15 + 0.15 * 0.5074 / 1.0148)
    with pytest.raises(CharacteriseError, match="least load"):
        arcs.max_capacitance(loads, [2.6, 3.0, 4.0])


def test_worst_transition_over_arcs_and_edges():
    def timing(rise, fall):
        tables = {name: liberty.Table(arcs.DELAY_TEMPLATE, [0.1, 2.5], [0.01, 0.3], [[0, 0], row])
                  for name, row in (("rise_transition", rise), ("fall_transition", fall),
                                    ("cell_rise", rise), ("cell_fall", fall))}
        return liberty.Timing("A", "negative_unate", tables)
    assert arcs.worst_transitions([timing([1, 2], [3, 1]), timing([2, 5], [0, 0])]) == [3, 5]


def test_delay_that_falls_with_load_is_refused():
    rows = [[0.1, 0.2, 0.3]] * (len(arcs.SLEWS) - 1) + [[0.3, 0.25, 0.4]]
    with pytest.raises(CharacteriseError, match="falls"):
        arcs.check_monotonic("cell_rise", rows, "tc_case")


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def test_load_is_taken_off_the_rising_edge_only():
    vdd, load, inside = 1.2, 10e-15, 2e-15
    rising = arcs.internal_energy(vdd, (load + inside) * vdd, 0.0, load, vdd, True)
    assert rising == pytest.approx(inside * vdd ** 2, rel=1e-6, abs=0)
    falling = arcs.internal_energy(vdd, 0.5e-15, 0.0, load, -vdd, False)
    assert falling == pytest.approx(0.5e-15 * vdd, rel=1e-6, abs=0)
    leaking = arcs.internal_energy(vdd, 0.5e-15 + 1e-12 * 1e-9, 1e-12 * 1e-9, load, -vdd, False)
    assert leaking == pytest.approx(0.5e-15 * vdd, rel=1e-6, abs=0)


GATE_B = arcs.Point("tc_nand3", "Y", "B", (("A", 1), ("C", 1)), False, 0.1, 0.016, 0.2)

# Leakage (W) of every input state of GATE_B's cell, all apart
NAND3_STATES = [leakage.State({"A": a, "B": b, "C": c}, 1e-12 * (1 + a + 2 * b + 4 * c))
                for a in (0, 1) for b in (0, 1) for c in (0, 1)]


@pytest.mark.parametrize("states", [NAND3_STATES, NAND3_STATES[::-1]])
def test_leakage_before_and_after_each_input_edge(states):
    vdd = 1.2
    # B rising goes from A=1 B=0 C=1 (6 pW) to A=1 B=1 C=1 (8 pW), falling back
    assert arcs.edge_leakage(GATE_B, True, states, vdd) == pytest.approx((6e-12 / vdd, 8e-12 / vdd), rel=1e-9, abs=0)
    assert arcs.edge_leakage(GATE_B, False, states, vdd) == pytest.approx((8e-12 / vdd, 6e-12 / vdd), rel=1e-9, abs=0)


def test_input_outside_the_side_state_is_held_low():
    point = arcs.Point("tc_nand3", "Y", "B", (("A", 1),), False, 0.1, 0.016, 0.2)
    assert arcs.edge_leakage(point, True, NAND3_STATES, 1.0) == pytest.approx((2e-12, 4e-12), rel=1e-9, abs=0)


@pytest.mark.parametrize("states", [
    [state for state in NAND3_STATES if state.levels != {"A": 1, "B": 1, "C": 1}],
    NAND3_STATES + NAND3_STATES[-1:],
    [leakage.State({"A": a, "C": c}, 1e-12) for a in (0, 1) for c in (0, 1)],
    [],
])
def test_missing_twice_given_or_garbled_leakage_states_fail(states):
    with pytest.raises(CharacteriseError, match="leakage states match"):
        arcs.edge_leakage(GATE_B, True, states, 1.2)


def test_leakage_is_taken_off_before_and_after_the_output_crossing():
    """One edge worked by hand: Y rises into 16 fF as B falls, the cell takes 3 fC of its own, and
    its DC current is 0.1 uA before the output's 50% point and 0.3 uA after it."""
    vdd, load = 1.2, 0.016e-12
    lead, end = arcs.LEAD * 1e-9, (arcs.LEAD + GATE_B.window) * 1e-9
    t50 = lead + 0.3e-9
    leaked = 0.1e-6 * 0.3e-9 + 0.3e-6 * (end - t50)
    values = {"vstart": 0.0, "vend": vdd, "t20": t50 - 0.1e-9, "t50": t50, "t80": t50 + 0.1e-9,
              "supply": -(load * vdd + 3e-15 + leaked), "input": 2e-15, "q1": 1e-15, "q2": 0.6e-15}
    edge = arcs.read_edge(GATE_B, values, vdd, False, 0.1, (0.1e-6, 0.3e-6), "tc_case")
    assert edge.rising and edge.settled
    assert edge.energy == pytest.approx(vdd * 3e-15 * 1e12, rel=1e-9, abs=0)
    # The two states swapped give another figure, so a swap fails
    swapped = arcs.read_edge(GATE_B, values, vdd, False, 0.1, (0.3e-6, 0.1e-6), "tc_case")
    assert abs(swapped.energy - edge.energy) > 0.05 * edge.energy


# ----------------------------------------------------------------------------
# One point in ngspice
# ----------------------------------------------------------------------------

def test_switch_inverter_against_its_time_constant(tmp_path):
    load = 0.01
    rise, fall = measure_one(INVERTER, 0.1, load, tmp_path)
    constant = ON_RESISTANCE * (OUTPUT_CAP + load * 1e-12) * 1e9

    # A switch turns at the first time step past its threshold, which is up to 2 ps late here
    for edge in (rise, fall):
        assert edge.delay == pytest.approx(constant * math.log(2), abs=0.002)
        assert agree(constant * math.log(4), edge.transition, 0.01)
    assert (rise.rising, fall.rising) == (False, True)

    # Only the cell's own 3 fF counts, on the rising output. The switch's current starts within
    # one time step, which the integral of the supply current overstates by about 1.5%
    assert agree(OUTPUT_CAP * TYPICAL.vdd ** 2 * 1e12, fall.energy, 0.03)
    assert abs(rise.energy) < 0.01 * OUTPUT_CAP * TYPICAL.vdd ** 2 * 1e12
    assert agree(INPUT_CAP * 1e12, rise.charge / TYPICAL.vdd, 0.01)
    assert agree(INPUT_CAP * 1e12, -fall.charge / TYPICAL.vdd, 0.01)

    # A linear input capacitor draws its value over every segment of either edge
    for edge in (rise, fall):
        for value in edge.receiver:
            assert agree(INPUT_CAP * 1e12, value, 0.01)


@pytest.mark.parametrize("charge, segment, rising, expected", [
    (-1.2e-15, 1, True, 2e-3),
    (1.2e-15, 1, False, 2e-3),
    (-0.72e-15, 2, True, 2e-3),
    (0.72e-15, 2, False, 2e-3),
])
def test_receiver_capacitance_from_the_segment_charge(charge, segment, rising, expected):
    assert arcs.receiver_capacitance(charge, segment, 1.2, rising, "tc") == pytest.approx(expected)
    # The other edge's sign, or no charge, is no capacitance
    for wrong in (-charge, 0.0):
        with pytest.raises(CharacteriseError, match="no capacitance"):
            arcs.receiver_capacitance(wrong, segment, 1.2, rising, "tc")


def test_share_gives_each_deck_one_cell():
    points = [point(INVERTER, 0.0186, 0.001 * number) for number in range(1, 6)]
    points += [point(SLOW, 0.0186, 0.001 * number) for number in range(1, 3)]
    groups = arcs.share(points, 1)
    assert [len(group) for group in groups] == [5, 2]
    assert all(len({item.cell for item in group}) == 1 for group in groups)
    # More workers than cells: the largest group is halved, largest first
    assert [len(group) for group in arcs.share(points, 3)] == [3, 2, 2]
    assert sorted(len(group) for group in arcs.share(points, 4)) == [1, 2, 2, 2]
    # Never more groups than points
    assert len(arcs.share(points[:1], 4)) == 1


def test_unsettled_output_runs_again_in_a_longer_window(tmp_path):
    rise, fall = measure_one(SLOW, 0.0186, 0.001, tmp_path)
    assert rise.settled and fall.settled
    assert (tmp_path / "case_settle1_0" / "deck.sp").is_file()
    constant = 5 * ON_RESISTANCE * (OUTPUT_CAP + 1e-15) * 1e9
    assert fall.delay == pytest.approx(constant * math.log(2), abs=0.002)


def test_charging_current_at_the_end_of_a_window_is_not_leakage(tmp_path):
    """The slow inverter settles into 0.1 pF only in its second window, whose end finds Y still
    charging through 50 kohm at about 32 nA, over 25,000 times the leakage through 1e12 ohm.
    Only the cell's own 3 fF counts on the rising output, as for the fast inverter."""
    rise, fall = measure_one(SLOW, 0.0186, 0.1, tmp_path)
    assert (tmp_path / "case_settle1_0" / "deck.sp").is_file()
    assert agree(OUTPUT_CAP * TYPICAL.vdd ** 2 * 1e12, fall.energy, 0.03)


def test_kit_inverter_against_the_kit_liberty(tmp_path):
    inverter = library.Cell("sg13g2_inv_1", 2, "CORE", "kit inverter",
                            {"Y": "OUTPUT", "A": "INPUT", **SUPPLIES}, {"Y": "!A"})
    paths = {"sg13g2_inv_1": extracted("sg13g2_inv_1")}
    drive = drivers.build(TYPICAL, extracted("sg13g2_inv_1").parent, (0.0966,), tmp_path / "drivers")
    leaks = leakage.measure([inverter], paths, TYPICAL, tmp_path / "leakage")
    rise, fall = measure_one(inverter, 0.0966, 0.0234, tmp_path, paths, drive, leaks)
    kit = liberty.read(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib",
                            "sg13g2_stdcell_typ_1p20V_25C.lib"))
    tables = kit.cell("sg13g2_inv_1").pin("Y").timings[0].tables
    # The kit's tables come from another characteriser and netlist, so they are held to 20%
    assert agree(tables["cell_fall"].lookup(0.0966, 0.0234), rise.delay, 0.2)
    assert agree(tables["cell_rise"].lookup(0.0966, 0.0234), fall.delay, 0.2)
    assert agree(tables["fall_transition"].lookup(0.0966, 0.0234), rise.transition, 0.2)
    assert agree(tables["rise_transition"].lookup(0.0966, 0.0234), fall.transition, 0.2)


# ----------------------------------------------------------------------------
# Writer and reader
# ----------------------------------------------------------------------------

def test_timing_and_power_tables_round_trip(tmp_path):
    rows = [[0.01 * (row + 1) + 0.1 * load for load in arcs.LOADS] for row in range(len(arcs.SLEWS))]
    energy = [[1e-3 * (row + 1) - 0.5e-4 * column for column in range(len(arcs.LOADS))]
              for row in range(len(arcs.SLEWS))]
    table = liberty.Table(arcs.DELAY_TEMPLATE, arcs.SLEWS, arcs.LOADS, rows)
    power = liberty.Table(arcs.ENERGY_TEMPLATE, arcs.SLEWS, arcs.LOADS, energy)
    timing = liberty.Timing("A", "negative_unate", {name: table for name in liberty.TIMING_TABLES})
    output = liberty.Pin("Y", "output", "!A", max_capacitance=0.2, timings=[timing],
                         internal_powers=[liberty.InternalPower("A", {"rise_power": power, "fall_power": power})])
    source = liberty.Pin("A", "input", capacitance=0.003, rise_capacitance=0.0031, fall_capacitance=0.0029)
    cell = liberty.Cell("tc_inv", 2.0, [output, source], [liberty.Leakage(5.0)])
    view = liberty.Library("tc_typ", 1.2, 25, templates=arcs.templates(), cells=[cell],
                           max_transition=arcs.MAX_TRANSITION)
    path = liberty.write(view, tmp_path / "tc_typ.lib")
    assert "default_max_transition : 2.5074;" in path.read_text()

    again = liberty.read(path)
    assert again.max_transition == arcs.MAX_TRANSITION
    assert [template.kind for template in again.templates] == ["lu_table_template", "power_lut_template",
                                                               "lu_table_template", "lu_table_template"]
    pin = again.cell("tc_inv").pin("Y")
    assert pin.max_capacitance == 0.2
    for name in liberty.TIMING_TABLES:
        read = pin.timings[0].tables[name]
        assert (read.index_1, read.index_2) == (list(arcs.SLEWS), list(arcs.LOADS))
        for row, written in zip(read.values, rows):
            assert row == pytest.approx(written, rel=1e-6)
    for name in liberty.POWER_TABLES:
        for row, written in zip(pin.internal_powers[0].tables[name].values, energy):
            assert row == pytest.approx(written, rel=1e-6)
    assert liberty.render(again) == path.read_text()


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_netlist_of_a_logic_cell_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        run.characterise(TYPICAL, [INVERTER], tmp_path, tmp_path / "lib", tmp_path / "work")
    assert not (tmp_path / "lib").exists()


def fake_ngspice(folder, monkeypatch, results):
    """An ngspice on the path that only copies a results file, as a broken run might leave it."""
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncp {results} results.txt\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_garbled_results_file_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CASES / "results_garbled.txt")
    with pytest.raises(CharacteriseError, match="unparsed"):
        measure_one(INVERTER, 0.1, 0.01, tmp_path / "work")


def test_crossings_out_of_order_fail(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CASES / "results_out_of_order.txt")
    with pytest.raises(CharacteriseError, match="out of order"):
        measure_one(INVERTER, 0.1, 0.01, tmp_path / "work")


def test_missing_crossing_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="tc_stuck_inverter A to Y"):
        measure_one(STUCK, 0.1, 0.01, tmp_path)


# ----------------------------------------------------------------------------
# max_capacitance against a second simulation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tm_nand3_1", "tm_nor3_1"])
def test_max_capacitance_gives_max_transition_at_slow(name, tmp_path):
    """At its max_capacitance and the largest input slew, the slowest edge of Y is the library's max_transition."""
    from tidy_margins.characterise import spice
    from tests.conftest import locked_corner

    corner = locked_corner("ss")
    library_ = liberty.read(ROOT / "build" / "lib" / f"tidy_margins_{corner.name}.lib")
    load = library_.cell(name).pin("Y").max_capacitance
    side = 1 if name == "tm_nand3_1" else 0
    low, high = 0.2 * corner.vdd, 0.8 * corner.vdd

    # The library's own driver edges at the largest slew, the first away from the side level
    pin_ = library_.cell(name).pin("A")
    names_ = (pin_.driver_waveform_fall, pin_.driver_waveform_rise) if side else \
             (pin_.driver_waveform_rise, pin_.driver_waveform_fall)
    edges = [library_.waveform(edge).points(arcs.MAX_TRANSITION) for edge in names_]

    def source(start, rest, active, points):
        return " ".join(f"{start + time:g}n {rest + (active - rest) * share:g}" for time, share in points)

    # one copy per input, each edge from its operating point a period apart
    circuit, control, names = ["vdd supply 0 {vdd}", f"vside side 0 {side * corner.vdd:g}"], ["tran 0.01n 60n"], []
    for pin in "ABC":
        rest, active = side * corner.vdd, (1 - side) * corner.vdd
        circuit.append(f"v{pin} in_{pin} 0 pwl(0 {rest:g} {source(1, rest, active, edges[0])} "
                       f"{source(30, active, rest, edges[1])})")
        nodes = {other: "side" for other in "ABC"}
        nodes.update({pin: f"in_{pin}", "Y": f"y_{pin}", "VDD": "supply", "VSS": "0"})
        ports = spice.subckt_ports(extracted(name), name)
        circuit.append(f"x{pin} {' '.join(nodes[port] for port in ports)} {name}")
        circuit.append(f"c{pin} y_{pin} 0 {load}p")
        first_edge, second_edge = ("rise", "fall") if side else ("fall", "rise")
        for direction, start in ((first_edge, 0.5), (second_edge, 29.5)):
            measure = f"{pin.lower()}_{direction}"
            first, second = (low, high) if direction == "rise" else (high, low)
            control.append(f"meas tran {measure} trig v(y_{pin}) val={first:g} td={start}n {direction}=1 "
                           f"targ v(y_{pin}) val={second:g} td={start}n {direction}=1")
            control.append(f"print {measure} >> {spice.RESULTS}")
            names.append(measure)
    values = spice.run(tmp_path, f"{name} at max_capacitance", corner, [extracted(name)], circuit, control, names)
    slowest = max(values.values()) * 1e9
    assert slowest == pytest.approx(arcs.MAX_TRANSITION, rel=0.05)
