# ============================================================================
# test_monitor_predict.py    table lookup and stage-by-stage chain prediction
# ============================================================================

import copy

import pytest

from tidy_margins.characterise import liberty
from tidy_margins.monitor import chains, compare, predict
from tidy_margins.monitor.predict import PredictError

# ----------------------------------------------------------------------------
# Small libraries built here
# ----------------------------------------------------------------------------

SLEWS = [0.01, 0.03, 0.09]          # ns
LOADS = [0.002, 0.006, 0.018]       # pF
TEMPLATE = "delay_3x3"
RECEIVER_LOADS = [0.0, 0.006, 0.018]
RECEIVER_TEMPLATE = "receiver_3x3"

# C1 and C2 (pF) of a rising and a falling input: base, per ns of slew, per pF of output load
RECEIVERS = {"receiver_capacitance1_rise": (0.0020, 0.010, -0.02), "receiver_capacitance1_fall": (0.0021, 0.010, -0.02),
             "receiver_capacitance2_rise": (0.0040, 0.005, -0.05), "receiver_capacitance2_fall": (0.0033, 0.005, -0.05)}


def grid(base, per_slew, per_load, bend=0.0):
    """Table values base + per_slew.X + per_load.Y, bent in the last interval of each axis,
    so that an interval picked wrongly changes the answer."""
    rows = []
    for slew in SLEWS:
        row = []
        for load in LOADS:
            value = base + per_slew * slew + per_load * load
            value += bend * max(0.0, slew - SLEWS[1]) * max(0.0, load - LOADS[1]) * 1e3
            row.append(value)
        rows.append(row)
    return rows


def receiver_grid(base, per_slew, per_load, scale=1.0):
    return [[scale * (base + per_slew * slew + per_load * load) for load in RECEIVER_LOADS] for slew in SLEWS]


def timing(pin, sense, rise, fall, receivers=1.0, when=None):
    """An arc's tables; its receiver tables scaled by receivers (none where it is None)."""
    tables = {}
    for edge, (base, per_slew, per_load) in (("rise", rise), ("fall", fall)):
        tables[f"cell_{edge}"] = liberty.Table(TEMPLATE, SLEWS, LOADS, grid(base, per_slew, per_load))
        tables[f"{edge}_transition"] = liberty.Table(TEMPLATE, SLEWS, LOADS, grid(base / 2, per_slew / 4, per_load))
    if receivers is not None:
        for name, terms in RECEIVERS.items():
            tables[name] = liberty.Table(RECEIVER_TEMPLATE, SLEWS, RECEIVER_LOADS, receiver_grid(*terms, receivers))
    return liberty.Timing(pin, sense, tables, when=when)


def gate(name, inputs, output, sense, rise=(0.010, 0.5, 2.0), fall=(0.008, 0.4, 1.5), capacitance=0.003):
    pins = [liberty.Pin(pin, "input", capacitance=capacitance, rise_capacitance=capacitance,
                        fall_capacitance=capacitance) for pin in inputs]
    pins.append(liberty.Pin(output, "output", "x", timings=[timing(pin, sense, rise, fall) for pin in inputs]))
    return liberty.Cell(name, 1.0, pins, [liberty.Leakage(1.0)])


def library_of(*cells, name="case"):
    model = liberty.Library(name, 1.2, 25, templates=[
        liberty.Template(TEMPLATE, [predict.SLEW_AXIS, predict.LOAD_AXIS], [SLEWS, LOADS]),
        liberty.Template(RECEIVER_TEMPLATE, [predict.SLEW_AXIS, predict.LOAD_AXIS], [SLEWS, RECEIVER_LOADS])])
    model.receiver_thresholds = {edge: list(points) for edge, points in liberty.RECEIVER_THRESHOLDS.items()}
    model.cells = list(cells)
    model.time_unit, model.capacitance_unit = predict.TIME_UNIT, predict.CAPACITANCE_UNIT
    model.thresholds = {name: float(value) for name, value in liberty.THRESHOLDS}
    return model


def chain_library(inverter_sense="negative_unate"):
    """Every cell of the reference chains, the inverter's timing sense as given."""
    return library_of(
        gate("sg13g2_buf_1", ["A"], "X", "positive_unate"),
        gate("sg13g2_inv_1", ["A"], "Y", inverter_sense, rise=(0.012, 0.6, 2.5), fall=(0.009, 0.3, 1.8)),
        gate("sg13g2_inv_2", ["A"], "Y", "negative_unate", capacitance=0.006),
        gate("sg13g2_inv_4", ["A"], "Y", "negative_unate", capacitance=0.012),
        gate("sg13g2_xor2_1", ["A", "B"], "X", "positive_unate", capacitance=0.005))


def sources(model):
    return predict.Sources(model, model, model)


def described(name):
    return predict.describe(next(chain for chain in chains.CHAINS if chain.name == name))


def no_wires(selected):
    return {net: 0.0 for net in predict.wire_capacitances(selected, FLAT, ZERO_OWN)}


class ZeroOwn:
    def __call__(self, cell, pin):
        return 0.0


ZERO_OWN = ZeroOwn()


class Everywhere(dict):
    """Block capacitance of 1 fF on every net."""
    def __contains__(self, net):
        return True

    def __getitem__(self, net):
        return 1e-15


FLAT = Everywhere()

# ----------------------------------------------------------------------------
# Bilinear lookup
# ----------------------------------------------------------------------------

def test_surface_worked_by_hand():
    # Points (0.01, 0.002, 10), (0.01, 0.006, 20), (0.03, 0.002, 14), (0.03, 0.006, 30):
    # D = (30 - 14 - 20 + 10) / (0.02 * 0.004) = 75000
    # B = (14 - 10) / 0.02 - D * 0.002 = 50
    # C = (20 - 10) / 0.004 - D * 0.01 = 1750
    # A = 10 - 50 * 0.01 - 1750 * 0.002 - 75000 * 0.01 * 0.002 = 4.5
    a, b, c, d = predict.surface(0.01, 0.03, 0.002, 0.006, 10, 20, 14, 30)
    assert (a, b, c, d) == pytest.approx((4.5, 50, 1750, 75000))
    # Z(0.02, 0.003) = 4.5 + 1 + 5.25 + 4.5
    assert predict.bilinear([0.01, 0.03], [0.002, 0.006], [[10, 20], [14, 30]], 0.02, 0.003) == pytest.approx(15.25)


def test_one_stage_worked_by_hand():
    # sg13g2_inv_1 fall: base 0.009 ns, 0.3 ns/ns of slew, 1.8 ns/pF of load, flat inside
    # the first interval, so at 0.02 ns and 0.004 pF:
    #   delay = 0.009 + 0.3 * 0.02 + 1.8 * 0.004 = 0.0222 ns
    #   slew  = 0.0045 + 0.075 * 0.02 + 1.8 * 0.004 = 0.0132 ns
    model = chain_library()
    cell = model.cell("sg13g2_inv_1")
    stage = described("inv_1x").stages[1]
    delay, slew, edge = predict.step(model, cell, stage, "rise", 0.02, 0.004)
    assert edge == "fall"
    assert delay == pytest.approx(0.0222)
    assert slew == pytest.approx(0.0132)


def test_lookup_reads_a_transposed_template():
    model = chain_library()
    table = model.cell("sg13g2_inv_1").pin("Y").timings[0].tables["cell_rise"]
    transposed = copy.deepcopy(model)
    transposed.templates = [liberty.Template("load_first", [predict.LOAD_AXIS, predict.SLEW_AXIS], [LOADS, SLEWS])]
    flipped = liberty.Table("load_first", LOADS, SLEWS, [list(column) for column in zip(*table.values)])
    assert predict.lookup(transposed, flipped, 0.05, 0.01) == pytest.approx(predict.lookup(model, table, 0.05, 0.01))


def test_lookup_refuses_other_axes():
    model = library_of()
    model.templates = [liberty.Template(TEMPLATE, ["constrained_pin_transition", predict.LOAD_AXIS], [SLEWS, LOADS])]
    with pytest.raises(PredictError, match="not slew and load"):
        predict.lookup(model, liberty.Table(TEMPLATE, SLEWS, LOADS, grid(1, 1, 1)), 0.02, 0.004)

# ----------------------------------------------------------------------------
# Linear extrapolation just past each end of each axis
# ----------------------------------------------------------------------------

BENT = grid(0.01, 0.5, 2.0, bend=3.0)


def plane(slew, load):
    return 0.01 + 0.5 * slew + 2.0 * load


@pytest.mark.parametrize("slew, load, expected", [
    # below the first slew and load: the first interval's plane, no bend
    (0.009, 0.004, plane(0.009, 0.004)),
    (0.02, 0.0019, plane(0.02, 0.0019)),
    # past the last slew and load: the last interval's surface, bend included
    (0.091, 0.012, plane(0.091, 0.012) + 3.0 * (0.091 - 0.03) * (0.012 - 0.006) * 1e3),
    (0.06, 0.0181, plane(0.06, 0.0181) + 3.0 * (0.06 - 0.03) * (0.0181 - 0.006) * 1e3),
])
def test_extrapolation_past_each_end(slew, load, expected):
    assert predict.bilinear(SLEWS, LOADS, BENT, slew, load) == pytest.approx(expected)


def test_extrapolation_is_linear_not_clamped():
    # Held at the edge, the value past the end would not move
    edge = predict.bilinear(SLEWS, LOADS, BENT, 0.09, 0.018)
    past = predict.bilinear(SLEWS, LOADS, BENT, 0.1, 0.018)
    assert past > edge

# ----------------------------------------------------------------------------
# Stages and timing sense
# ----------------------------------------------------------------------------

def test_path_of_a_chain():
    stages = described("tm_nand3_3x").stages
    assert len(stages) == 1 + 2 * 42
    assert [stage.cell for stage in stages[:3]] == ["sg13g2_buf_1", "tm_nand3_1", "sg13g2_inv_1"]
    assert stages[1].sides == (("B", 1), ("C", 1))
    assert stages[-1].out == "tm_nand3_3x_tail"


def test_a_prediction_walks_the_chain_once(monkeypatch, tmp_path):
    walks, walk = [], chains.chain_instances

    def counted(chain):
        walks.append(chain.name)
        return walk(chain)

    # Flat wires stand in for the block
    monkeypatch.setattr(chains, "chain_instances", counted)
    monkeypatch.setattr(predict, "capacitance_index", lambda block: FLAT)
    monkeypatch.setattr(predict, "OwnCapacitance", lambda folder: ZERO_OWN)

    selected = next(chain for chain in chains.CHAINS if chain.name == "inv_1x")
    found, = compare.predict_chains(None, [selected], sources(chain_library()), 0.06, tmp_path)
    assert walks == ["inv_1x"]
    assert set(found.traces) == set(predict.COLUMNS) and set(found.converged) == set(predict.EDGES)


def test_edges_alternate_with_the_timing_sense():
    selected = described("inv_1x")
    result = predict.trace(selected, "library", sources(chain_library()), no_wires(selected), "rise", 0.06)
    assert result.edges[:4] == ("rise", "fall", "rise", "fall")
    assert result.edges[-1] == "rise"


def test_a_swapped_timing_sense_changes_the_answer():
    selected = described("inv_1x")
    wires = no_wires(selected)
    right = predict.trace(selected, "library", sources(chain_library()), wires, "rise", 0.06)
    swapped = predict.trace(selected, "library", sources(chain_library("positive_unate")), wires, "rise", 0.06)
    assert swapped.edges[-1] == "rise" and set(swapped.edges) == {"rise"}
    assert abs(swapped.delay - right.delay) > 0.01 * right.delay


def test_loads_follow_the_edge_of_the_net():
    # Rise and fall capacitance of a load pin are read for the edge of its net
    model = chain_library()
    for cell in model.cells:
        for pin in cell.pins:
            if pin.direction == "input":
                pin.rise_capacitance, pin.fall_capacitance = 0.003, 0.005
    selected = described("inv_1x")
    result = predict.trace(selected, "library", sources(model), no_wires(selected), "rise", 0.06)
    # head rises (module input 0.003 plus XOR A 0.003), y0 falls (module inverter 0.005)
    assert result.loads[0] == pytest.approx(0.006)
    assert result.loads[1] == pytest.approx(0.005)


def test_columns_read_their_own_libraries():
    own, shipped, kit = chain_library(), chain_library(), chain_library()
    shipped.cell("sg13g2_inv_1").pin("A").rise_capacitance = 0.03
    both = predict.Sources(own, shipped, kit)
    selected = described("inv_1x")
    wires = no_wires(selected)
    assert predict.trace(selected, "shipped", both, wires, "fall", 0.06).delay > \
        predict.trace(selected, "library", both, wires, "fall", 0.06).delay

# ----------------------------------------------------------------------------
# Effective column: receiver capacitance
# ----------------------------------------------------------------------------

def receiver_value(name, slew, load, scale=1.0):
    base, per_slew, per_load = RECEIVERS[name]
    return scale * (base + per_slew * slew + per_load * load)


def test_receivers_read_the_input_edge_of_their_own_arc():
    # Stage one of inv_1x drives the chain's first module (an inverter, then an inverter) and
    # XOR pin A. A rising net reads receiver_capacitance1_rise of each receiver, at the
    # receiver's own output load: the module inverter's output carries the next
    # inverter's pin capacitance (0.003 pF) and no wire; the XOR's output carries nothing.
    model = chain_library()
    selected = described("inv_1x")
    wires = no_wires(selected)
    net = selected.stages[0].out
    by_role = {load.role: load for load in selected.loads[net]}
    assert set(by_role) == {"dut", "pulse"}
    first = predict.receiver_capacitance(selected, sources(model), wires, by_role["dut"], net, "rise", 0.02, 1)
    assert first == pytest.approx(receiver_value("receiver_capacitance1_rise", 0.02, 0.003))
    second = predict.receiver_capacitance(selected, sources(model), wires, by_role["dut"], net, "fall", 0.02, 2)
    assert second == pytest.approx(receiver_value("receiver_capacitance2_fall", 0.02, 0.003))
    xor = predict.receiver_capacitance(selected, sources(model), wires, by_role["pulse"], net, "rise", 0.02, 2)
    assert xor == pytest.approx(receiver_value("receiver_capacitance2_rise", 0.02, 0.0))
    total = predict.receiver_load(selected, sources(model), wires, net, "rise", 0.02, 1)
    assert total == pytest.approx(first + receiver_value("receiver_capacitance1_rise", 0.02, 0.0))


def test_effective_stage_worked_by_hand():
    # Stage one (sg13g2_buf_1) rising at 0.02 ns. Its receivers' C2 does not move with the
    # slew in this case, so the slew settles on the second pass: C2 of both receivers at
    # their output loads (0.003 and 0 pF) is 0.0040 + 0.005 s - 0.05 * 0.003 and
    # 0.0040 + 0.005 s, and the first-interval planes of buf_1 give
    #   slew  = 0.005 + 0.125 * 0.02 + 2.0 * C2 load
    #   delay = 0.010 + 0.5 * 0.02 + 2.0 * C1 load
    # with C1 at that slew.
    model = chain_library()
    for cell in model.cells:
        for pin in cell.pins:
            for item in pin.timings:
                for name in ("receiver_capacitance2_rise", "receiver_capacitance2_fall"):
                    item.tables[name] = liberty.Table(RECEIVER_TEMPLATE, SLEWS, RECEIVER_LOADS,
                                                      [[0.004 - 0.05 * load for load in RECEIVER_LOADS]] * 3)
    selected = described("inv_1x")
    stage = selected.stages[0]
    delay, slew, edge, load, slew_load = predict.effective_step(selected, sources(model), no_wires(selected),
                                                                stage, "rise", 0.02)
    assert edge == "rise"
    assert slew_load == pytest.approx(0.008 - 0.05 * 0.003)
    assert slew == pytest.approx(0.005 + 0.125 * 0.02 + 2.0 * slew_load)
    c1 = receiver_value("receiver_capacitance1_rise", slew, 0.003) + receiver_value("receiver_capacitance1_rise",
                                                                                     slew, 0.0)
    assert load == pytest.approx(c1)
    assert delay == pytest.approx(0.010 + 0.5 * 0.02 + 2.0 * c1)


def test_delay_takes_c1_and_slew_takes_c2():
    # With C1 and C2 swapped in every receiver, the stage's delay and slew move apart
    model, swapped = chain_library(), chain_library()
    for cell in swapped.cells:
        for pin in cell.pins:
            for item in pin.timings:
                for edge in ("rise", "fall"):
                    first, second = f"receiver_capacitance1_{edge}", f"receiver_capacitance2_{edge}"
                    item.tables[first], item.tables[second] = item.tables[second], item.tables[first]
    selected = described("inv_1x")
    right = predict.effective_step(selected, sources(model), no_wires(selected), selected.stages[1], "rise", 0.03)
    wrong = predict.effective_step(selected, sources(swapped), no_wires(selected), selected.stages[1], "rise", 0.03)
    assert right[3] < right[4] and wrong[3] > wrong[4]
    assert right[0] < wrong[0] and right[1] > wrong[1]


def test_a_slew_that_needs_more_passes_than_allowed_fails(monkeypatch):
    selected = described("inv_1x")
    model = chain_library()
    found = predict.effective_step(selected, sources(model), no_wires(selected), selected.stages[1], "rise", 0.03)
    assert found[1] > 0
    monkeypatch.setattr(predict, "SLEW_PASSES", 1)
    with pytest.raises(PredictError, match="did not settle .* in 1 passes"):
        predict.effective_step(selected, sources(model), no_wires(selected), selected.stages[1], "rise", 0.03)


@pytest.mark.parametrize("slew, load, expected", [
    # just below the first slew and just past the last: the end interval's plane reaches on
    (0.009, 0.003, receiver_value("receiver_capacitance2_rise", 0.009, 0.003)),
    (0.091, 0.003, receiver_value("receiver_capacitance2_rise", 0.091, 0.003)),
    # just past the largest output load
    (0.02, 0.0181, receiver_value("receiver_capacitance2_rise", 0.02, 0.0181)),
])
def test_receiver_lookup_just_past_each_end(slew, load, expected):
    model = chain_library()
    table = model.cell("sg13g2_inv_1").pin("Y").timings[0].tables["receiver_capacitance2_rise"]
    assert predict.lookup(model, table, slew, load) == pytest.approx(expected)


def test_a_missing_receiver_table_fails():
    model = chain_library()
    del model.cell("sg13g2_xor2_1").pin("X").timings[0].tables["receiver_capacitance1_rise"]
    selected = described("inv_1x")
    with pytest.raises(PredictError, match="sg13g2_xor2_1 A to X has no receiver_capacitance1_rise"):
        predict.trace(selected, "effective", sources(model), no_wires(selected), "rise", 0.06)


def test_a_receiver_capacitance_of_no_size_fails():
    model = chain_library()
    for item in model.cell("sg13g2_inv_1").pin("Y").timings:
        item.tables["receiver_capacitance1_rise"] = liberty.Table(RECEIVER_TEMPLATE, SLEWS, RECEIVER_LOADS,
                                                                 [[0.0] * 3] * 3)
    selected = described("inv_1x")
    with pytest.raises(PredictError, match="reads receiver_capacitance1_rise 0 pF"):
        predict.trace(selected, "effective", sources(model), no_wires(selected), "rise", 0.06)


def xor_by_side_state(order):
    """sg13g2_xor2_1 with a group per side state, its receivers 1.27 times larger with the
    other input low (design review D28), the groups listed in either order."""
    groups = [timing(pin, "positive_unate", (0.01, 0.5, 2.0), (0.01, 0.5, 2.0), 1.27, f"!{other}")
              for pin, other in (("A", "B"), ("B", "A"))]
    groups += [timing(pin, "negative_unate", (0.01, 0.5, 2.0), (0.01, 0.5, 2.0), 1.0, other)
               for pin, other in (("A", "B"), ("B", "A"))]
    pins = [liberty.Pin(pin, "input", capacitance=0.005, rise_capacitance=0.005, fall_capacitance=0.005)
            for pin in "AB"]
    pins.append(liberty.Pin("X", "output", "A^B", timings=groups[::order]))
    return liberty.Cell("sg13g2_xor2_1", 1.0, pins, [liberty.Leakage(1.0)])


@pytest.mark.parametrize("order", [1, -1])
def test_the_xor_is_read_in_the_side_state_the_block_holds(order):
    model = chain_library()
    model.cells = [cell for cell in model.cells if cell.name != "sg13g2_xor2_1"] + [xor_by_side_state(order)]
    selected = described("inv_1x")
    wires = no_wires(selected)
    head, tail = selected.chain.net(0), selected.chain.net(selected.chain.modules)
    pulse_on = {net: next(load for load in selected.loads[net] if load.role == "pulse") for net in (head, tail)}

    def read(net, edge):
        return predict.receiver_capacitance(selected, sources(model), wires, pulse_on[net], net, edge, 0.02, 2)

    name = {"rise": "receiver_capacitance2_rise", "fall": "receiver_capacitance2_fall"}
    # The head rises with the tail still low, and falls with it still high; the tail
    # rises after the head has risen, and falls after it has fallen
    assert read(head, "rise") == pytest.approx(receiver_value(name["rise"], 0.02, 0.0, 1.27))
    assert read(head, "fall") == pytest.approx(receiver_value(name["fall"], 0.02, 0.0))
    assert read(tail, "rise") == pytest.approx(receiver_value(name["rise"], 0.02, 0.0))
    assert read(tail, "fall") == pytest.approx(receiver_value(name["fall"], 0.02, 0.0, 1.27))


@pytest.mark.parametrize("order", [1, -1])
def test_a_when_group_that_holds_comes_before_one_without(order):
    model = chain_library()
    plain = timing("A", "negative_unate", (0.010, 0.5, 2.0), (0.008, 0.4, 1.5))
    held = timing("A", "negative_unate", (0.020, 0.5, 2.0), (0.016, 0.4, 1.5), when="B&C")
    other = timing("A", "negative_unate", (0.030, 0.5, 2.0), (0.024, 0.4, 1.5), when="!B")
    cell = gate("tm_nand3_1", ["A", "B", "C"], "Y", "negative_unate")
    cell.pin("Y").timings = [plain, held, other][::order]
    stage = described("tm_nand3_1x").stages[1]
    assert stage.sides == (("B", 1), ("C", 1))
    assert predict.arc(model, cell, stage) is held
    cell.pin("Y").timings = [plain, other][::order]
    assert predict.arc(model, cell, stage) is plain


# ----------------------------------------------------------------------------
# Liberty that lacks what the prediction needs
# ----------------------------------------------------------------------------

def test_a_missing_cell_fails():
    model = chain_library()
    model.cells = [cell for cell in model.cells if cell.name != "sg13g2_xor2_1"]
    selected = described("inv_1x")
    with pytest.raises(PredictError, match="sg13g2_xor2_1"):
        predict.trace(selected, "library", sources(model), no_wires(selected), "rise", 0.06)


@pytest.mark.parametrize("table", ["cell_fall", "fall_transition"])
def test_a_missing_table_fails(table):
    model = chain_library()
    del model.cell("sg13g2_inv_1").pin("Y").timings[0].tables[table]
    selected = described("inv_1x")
    with pytest.raises(PredictError, match=table):
        predict.trace(selected, "library", sources(model), no_wires(selected), "rise", 0.06)


def test_a_missing_arc_fails():
    model = chain_library()
    model.cell("sg13g2_inv_1").pin("Y").timings = []
    stage = described("inv_1x").stages[1]
    with pytest.raises(PredictError, match="0 arcs"):
        predict.step(model, model.cell("sg13g2_inv_1"), stage, "rise", 0.02, 0.004)


def test_a_non_unate_arc_fails():
    model = chain_library()
    model.cell("sg13g2_inv_1").pin("Y").timings[0].timing_sense = "non_unate"
    stage = described("inv_1x").stages[1]
    with pytest.raises(PredictError, match="non_unate"):
        predict.step(model, model.cell("sg13g2_inv_1"), stage, "rise", 0.02, 0.004)


def test_a_missing_pin_capacitance_fails():
    model = chain_library()
    pin = model.cell("sg13g2_xor2_1").pin("B")
    pin.capacitance = pin.rise_capacitance = pin.fall_capacitance = None
    selected = described("inv_1x")
    with pytest.raises(PredictError, match="no capacitance"):
        predict.trace(selected, "library", sources(model), no_wires(selected), "rise", 0.06)


def test_an_undefined_template_fails():
    model = chain_library()
    model.templates = []
    selected = described("inv_1x")
    with pytest.raises(PredictError, match="template"):
        predict.trace(selected, "library", sources(model), no_wires(selected), "rise", 0.06)


@pytest.mark.parametrize("field, value", [
    ("time_unit", "1ps"),
    ("capacitance_unit", ("1", "ff")),
    ("thresholds", {"slew_lower_threshold_pct_rise": 10.0}),
])
def test_other_units_or_thresholds_fail(field, value, tmp_path):
    model = chain_library()
    setattr(model, field, value)
    with pytest.raises(PredictError, match="units|thresholds"):
        predict.check_library(model, tmp_path / "case.lib")


def test_a_liberty_file_without_the_cell_fails_when_read(tmp_path):
    path = liberty.write(chain_library(), tmp_path / "case.lib")
    model = predict.read_library(path)
    with pytest.raises(PredictError, match="no cell tm_nand3_1"):
        predict.Sources(model, model, model).model("library", "tm_nand3_1")


def test_a_garbled_liberty_file_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text("library (case) {\n  cell (x) {\n")
    with pytest.raises(PredictError):
        predict.read_library(path)

# ----------------------------------------------------------------------------
# Converged slew
# ----------------------------------------------------------------------------

def test_converged_slew_is_a_fixed_point():
    model = chain_library()
    selected = described("inv_1x")
    pairs = ((0.004, 0.005), (0.003, 0.006))
    delay, slew = predict.converged(selected, "effective", sources(model), pairs, "rise", 0.06)
    stages = selected.stages[1:3]
    total, now, edge = 0.0, slew, "rise"
    for stage, (load, slew_load) in zip(stages, pairs):
        step_delay, now, edge = predict.step(model, model.cell(stage.cell), stage, edge, now, load,
                                             slew_load=slew_load)
        total += step_delay
    assert now == pytest.approx(slew, abs=1e-6)
    assert total == pytest.approx(delay, rel=1e-5)


def test_a_slew_that_grows_without_bound_fails():
    # Output slew three times the input slew never settles
    model = chain_library()
    for cell in model.cells:
        for pin in cell.pins:
            for item in pin.timings:
                for edge in ("rise", "fall"):
                    item.tables[f"{edge}_transition"] = liberty.Table(
                        TEMPLATE, SLEWS, LOADS, [[3 * slew for _ in LOADS] for slew in SLEWS])
    with pytest.raises(PredictError, match="did not converge"):
        predict.converged(described("inv_1x"), "library", sources(model), ((0.004, 0.004),) * 2, "rise", 0.06)

# ----------------------------------------------------------------------------
# Errors, misses and fits
# ----------------------------------------------------------------------------

def test_error_sign_and_size():
    assert predict.error_pct(105.0, 100.0) == pytest.approx(5.0)
    assert predict.error_pct(95.0, 100.0) == pytest.approx(-5.0)
    with pytest.raises(PredictError):
        predict.error_pct(1.0, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_misses_in_both_orders(order):
    errors = dict(list({("a", "rise"): 6.0, ("b", "fall"): -7.5, ("c", "rise"): 4.0,
                        ("d", "fall"): 5.0001}.items())[::order])
    assert predict.worst(errors) == (7.5, ("b", "fall"))
    assert predict.misses(errors, 5.0) == [("b", "fall"), ("a", "rise"), ("d", "fall")]


def test_an_error_at_the_limit_is_no_miss():
    assert predict.misses({("a", "rise"): 5.0, ("b", "rise"): -5.0}, 5.0) == []


def test_median_of_sizes():
    assert predict.median({1: -3.0, 2: 1.0, 3: 2.0}) == 2.0
    with pytest.raises(PredictError):
        predict.median({})
    with pytest.raises(PredictError):
        predict.worst({})


def test_fit_by_hand():
    # y = 2x + 10 at x = 1, 3, 6
    assert predict.fit([(1, 12), (3, 16), (6, 22)]) == pytest.approx((2.0, 10.0))
    with pytest.raises(PredictError):
        predict.fit([(1, 12), (1, 13)])


def test_miss_limit_from_the_locked_row(tmp_path):
    from tidy_margins.monitor import study
    assert compare.miss_limit(study.LIMITS) == 5.0
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "other"\nmax = 1\n')
    with pytest.raises(PredictError, match="chain_error_effective"):
        compare.miss_limit(path)


def test_figures_read_back():
    text = "a_rise_effective_ps = 12.5\n# b = 3\n| x = 1 |\nchains that miss shipped (over 5%): none\n"
    assert compare.read_figures(text) == {"a_rise_effective_ps": 12.5}
    with pytest.raises(PredictError):
        compare.read_figures("a_rise_effective_ps = twelve\n")


@pytest.mark.parametrize("text", ["a_rise_effective_ps = nan\n", "a_rise_effective_ps = 1\na_rise_effective_ps = 2\n",
                                  "a rise = 1\n"])
def test_figures_that_are_not_finite_twice_or_garbled_fail(text):
    with pytest.raises(PredictError):
        compare.read_figures(text)


def test_a_fit_against_a_zero_simulated_slope_fails():
    fits = {("reference", "sg13g2_inv_1", edge, source): ((0.0, 10.0) if source == "simulation" else (1.0, 10.0))
            for edge in predict.EDGES for source in ("simulation", *predict.COLUMNS)}
    with pytest.raises(PredictError, match="zero"):
        compare.fit_rows(fits)


def test_fits_by_hand_through_the_tables():
    # Per-module delay 2 ps per X plus 10 ps simulated, 10% steeper in every column
    simulated, predicted = {}, {column: {} for column in predict.COLUMNS}
    for selected in chains.CHAINS:
        x = compare.LOAD_UNITS[selected.load]
        for edge in predict.EDGES:
            simulated[selected.name, edge] = (2 * x + 10) * selected.modules
            for column in predict.COLUMNS:
                predicted[column][selected.name, edge] = (2.2 * x + 10) * selected.modules
    fits = compare.module_fits(predicted, simulated)
    assert fits["tm", "tm_nand3_1", "rise", "simulation"] == pytest.approx((2.0, 10.0))
    rows = compare.fit_rows(fits)
    shipped = next(row for row in rows if row[:2] == ("rise", "shipped"))
    assert shipped[2:4] == ("+10.0%", "+0.0%")
