# ============================================================================
# test_gatecell.py    spare gate plan, fit limits and drawn layout
# ============================================================================

import csv
import dataclasses
import itertools

import klayout.db as db
import pytest

from tidy_margins import gatecell, kit, lef
from tidy_margins.draw import DBU, Canvas, new_layout, units
from tidy_margins.gatecell import GateError
from tidy_margins.pcells import MosShape
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "gatecell"
GRID = kit.rule("grid")


def limits():
    """Widest NMOS and PMOS and the longest gate that the row and the five sites allow."""
    nmos_floor = kit.TIE_HALF + kit.rule("pSD.c1") + kit.rule("pSD.j")
    nmos = kit.WELL_BOTTOM - kit.rule("NW.d") - nmos_floor
    pmos_top = kit.ROW_HEIGHT - kit.TIE_HALF - kit.rule("pSD.d1") - kit.rule("pSD.i")
    pmos = pmos_top - kit.WELL_BOTTOM - kit.rule("NW.c")
    span = gatecell.SITES * kit.SITE_WIDTH - 2 * kit.snap_up(kit.rule("Act.b") / 2)
    shape = MosShape("n", 0.3, 0.13, 3)
    length = (span - 2 * shape.end - 2 * shape.middle) / 3
    return kit.snap(nmos), kit.snap(pmos), kit.snap(length)


def even(kind, nmos_w, pmos_w):
    """Width of B's and C's parallel transistors when they are as wide as A's."""
    return pmos_w if kind == "nand3" else nmos_w


def flat(frame):
    frame.cell.flatten(True)
    return frame.layout, frame.cell


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


# ----------------------------------------------------------------------------
# Plan at a normal size
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", gatecell.KINDS)
def test_plan_keeps_to_the_row(kind):
    plan = gatecell.plan(kind, 0.42, 0.42, 0.42, 0.13)
    assert plan.nmos_bottom >= kit.TIE_HALF + kit.rule("pSD.c1") + kit.rule("pSD.j") - 1e-9
    assert plan.nmos_bottom + plan.nmos_w <= kit.WELL_BOTTOM - kit.rule("NW.d") + 1e-9
    assert plan.pmos_bottom >= kit.WELL_BOTTOM + kit.rule("NW.c") - 1e-9
    pmos_top = kit.ROW_HEIGHT - kit.TIE_HALF - kit.rule("pSD.d1") - kit.rule("pSD.i")
    assert plan.pmos_bottom + plan.pmos_w <= pmos_top + 1e-9
    width = MosShape("n", 0.42, 0.13, 3).width
    assert plan.activ_left >= kit.rule("Act.b") / 2 - 1e-9
    assert plan.activ_left + width <= gatecell.SITES * kit.SITE_WIDTH - kit.rule("Act.b") / 2 + 1e-9

    # gate contacts between the devices
    top = plan.nmos_bottom + plan.nmos_w
    assert plan.contact_bottom >= top + kit.rule("Cnt.e") - 1e-9
    assert plan.contact_bottom + kit.rule("Cnt.a") <= plan.pmos_bottom - kit.rule("Cnt.e") + 1e-9


@pytest.mark.parametrize("kind", gatecell.KINDS)
def test_pins_land_a_via_on_their_own_track(kind):
    plan = gatecell.plan(kind, 0.42, 0.42, 0.42, 0.13)
    via, side, end = kit.rule("V1.a"), kit.rule("V1.c"), kit.rule("V1.c1")
    used = set()
    for pin, (left, bottom, right, top) in plan.pins.items():
        assert (right - left) * (top - bottom) >= kit.rule("M1.d") - 1e-9, pin
        tracks = [track for track in gatecell.tracks() if left + via / 2 + end <= track * 1e-3 + 1e-9
                  and track * 1e-3 + via / 2 + end <= right + 1e-9]
        assert tracks and top - bottom >= via + 2 * side - 1e-9, pin
        used.add(tracks[0])
    assert len(used) == 4


# ----------------------------------------------------------------------------
# Fit limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", gatecell.KINDS)
def test_longest_gate_fits_and_one_step_more_does_not(kind):
    _, _, length = limits()
    assert length == pytest.approx(0.25)
    assert gatecell.fits(kind, 0.15, 0.15, 0.15, length)
    assert not gatecell.fits(kind, 0.15, 0.15, 0.15, length + GRID)
    with pytest.raises(GateError):
        gatecell.plan(kind, 0.15, 0.15, 0.15, length + GRID)


@pytest.mark.parametrize("kind, length", list(itertools.product(gatecell.KINDS, (0.13, 0.25))))
def test_widest_devices_fit_and_one_step_more_do_not(kind, length):
    nmos, pmos, _ = limits()
    assert gatecell.fits(kind, nmos, 0.15, even(kind, nmos, 0.15), length)
    assert not gatecell.fits(kind, nmos + GRID, 0.15, even(kind, nmos + GRID, 0.15), length)
    assert gatecell.fits(kind, 0.15, pmos, even(kind, 0.15, pmos), length)
    assert not gatecell.fits(kind, 0.15, pmos + GRID, even(kind, 0.15, pmos + GRID), length)


def read_edges():
    with open(CASES / "limits.csv", newline="") as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    return [(row["kind"], float(row["length"]), float(row["nmos_w"]), float(row["pmos_w"]), float(row["side_w"]),
             row["fits"] == "yes") for row in rows]


@pytest.mark.parametrize("kind, length, nmos_w, pmos_w, side_w, expected", read_edges())
def test_edge_of_the_fitting_region(kind, length, nmos_w, pmos_w, side_w, expected):
    assert gatecell.fits(kind, nmos_w, pmos_w, side_w, length) is expected


def test_narrow_width_off_the_10nm_grid_is_refused():
    with pytest.raises(GateError):
        gatecell.plan("nand3", 0.255, 0.42, 0.42, 0.13)
    with pytest.raises(GateError):
        gatecell.plan("nor3", 0.42, 0.165, 0.42, 0.13)
    assert not gatecell.fits("nor3", 0.42, 0.165, 0.42, 0.13)
    assert gatecell.fits("nor3", 0.42, 0.305, 0.42, 0.13)


@pytest.mark.parametrize("kind, nmos_w, pmos_w", [("nand3", 0.74, 0.56), ("nor3", 0.56, 0.74)])
def test_side_width_off_the_10nm_grid_is_refused(kind, nmos_w, pmos_w):
    for side_w in (0.155, 0.225, 0.295):
        with pytest.raises(GateError):
            gatecell.plan(kind, nmos_w, pmos_w, side_w, 0.13)
        assert not gatecell.fits(kind, nmos_w, pmos_w, side_w, 0.13)
    assert gatecell.fits(kind, nmos_w, pmos_w, 0.305, 0.13)


def test_unknown_kind_and_short_gate_are_refused():
    with pytest.raises(GateError):
        gatecell.plan("nand2", 0.42, 0.42, 0.42, 0.13)
    with pytest.raises(GateError):
        gatecell.plan("nand3", 0.42, 0.42, 0.42, 0.125)
    with pytest.raises(GateError):
        gatecell.plan("nand3", 0.14, 0.42, 0.42, 0.13)
    with pytest.raises(GateError):
        gatecell.plan("nor3", 0.42, 0.42, 0.14, 0.13)


@pytest.mark.parametrize("kind, nmos_w, pmos_w", [("nand3", 0.74, 0.56), ("nor3", 0.30, 0.74),
                                                  ("nand3", 0.42, 0.15), ("nor3", 0.96, 0.42)])
def test_side_width_up_to_that_of_a(kind, nmos_w, pmos_w):
    widest = even(kind, nmos_w, pmos_w)
    assert gatecell.fits(kind, nmos_w, pmos_w, widest, 0.13)
    assert not gatecell.fits(kind, nmos_w, pmos_w, widest + GRID, 0.13)
    with pytest.raises(GateError):
        gatecell.plan(kind, nmos_w, pmos_w, widest + GRID, 0.13)
    assert gatecell.plan(kind, nmos_w, pmos_w, widest, 0.13).side_w == pytest.approx(widest)


def test_fits_agrees_with_plan():
    widths = (0.15, 0.29, 0.30, 0.42, 0.86, 0.96, 0.965, 1.04, 1.045, 1.24, 1.245)
    for kind, length, nmos_w, pmos_w in itertools.product(gatecell.KINDS, (0.13, 0.19, 0.25, 0.255),
                                                          widths, widths):
        for side_w in (0.15, 0.22, 0.225, 0.30, 0.42, even(kind, nmos_w, pmos_w)):
            try:
                gatecell.plan(kind, nmos_w, pmos_w, side_w, length)
                planned = True
            except GateError:
                planned = False
            assert gatecell.fits(kind, nmos_w, pmos_w, side_w, length) is planned


# ----------------------------------------------------------------------------
# Drawn layout
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, position", list(itertools.product(gatecell.KINDS, gatecell.POSITIONS)))
def test_pins_carry_their_labels(kind, position):
    layout, cell = flat(gatecell.build("probe", kind, 0.42, 0.42, 0.42, 0.13, position))
    pins = region(layout, cell, "Metal1.pin")
    labels = {}
    for shape in cell.shapes(layout.layer(*kit.layer("Metal1.text"))).each():
        labels[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    assert set(labels) == {"A", "B", "C", "Y", "VDD", "VSS"}
    for name, point in labels.items():
        assert pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, name

    # each input drives the gate line of its place, and no other
    plan = gatecell.plan(kind, 0.42, 0.42, 0.42, 0.13, position)
    assert plan.order == gatecell.ORDERS[position]
    l2n, layers = lef.extract(layout, cell)
    circuit = l2n.netlist().circuit_by_name(cell.name)
    for pin in gatecell.INPUTS:
        poly = l2n.shapes_of_net(circuit.net_by_name(pin), layers["poly"], True)
        for number, gate in enumerate(plan.gates):
            line = db.Region(db.Box(units(gate), units(plan.nmos_bottom), units(gate + plan.length),
                                    units(plan.nmos_bottom + plan.nmos_w)))
            assert (poly & line).is_empty() is (plan.order[number] != pin), (pin, number)


def uncontacted_nodes(layout, cell, low, high):
    """Diffusion pieces between gates without a contact, in one band of heights."""
    band = db.Region(db.Box(units(-1), units(low), units(10), units(high)))
    diffusion = (region(layout, cell, "Activ") - region(layout, cell, "GatPoly")) & band
    contacts = region(layout, cell, "Cont")
    return diffusion.merged().not_interacting(contacts).count()


@pytest.mark.parametrize("position", gatecell.POSITIONS)
@pytest.mark.parametrize("kind, nmos_w, pmos_w, side_w, length",
                         [("nor3", 0.42, 0.42, 0.42, 0.13), ("nor3", 0.15, 0.15, 0.15, 0.25),
                          ("nand3", 0.42, 0.42, 0.42, 0.13), ("nand3", 0.15, 0.15, 0.15, 0.25),
                          ("nor3", 0.30, 0.74, 0.15, 0.13), ("nand3", 0.74, 0.56, 0.15, 0.13)])
def test_series_stack_has_two_inner_nodes(kind, nmos_w, pmos_w, side_w, length, position):
    layout, cell = flat(gatecell.build("probe", kind, nmos_w, pmos_w, side_w, length, position))
    nmos = uncontacted_nodes(layout, cell, 0, kit.WELL_BOTTOM)
    pmos = uncontacted_nodes(layout, cell, kit.WELL_BOTTOM, kit.ROW_HEIGHT)
    assert (nmos, pmos) == ((0, 2) if kind == "nor3" else (2, 0))


# ----------------------------------------------------------------------------
# Parallel transistors of B and C narrower than A's
# ----------------------------------------------------------------------------

NARROW = [("nand3", 0.74, 0.56, 0.15, 0.13), ("nor3", 0.30, 0.74, 0.15, 0.13), ("nand3", 0.42, 1.12, 0.22, 0.14),
          ("nor3", 0.96, 0.42, 0.22, 0.25), ("nand3", 0.56, 0.74, 0.42, 0.13), ("nor3", 0.22, 0.56, 0.15, 0.15)]


def channels(kind, nmos_w, pmos_w, side_w, length, position="output"):
    """Channel boxes of the parallel bank, left to right, and the plan."""
    plan = gatecell.plan(kind, nmos_w, pmos_w, side_w, length, position)
    layout, cell = flat(gatecell.build("probe", kind, nmos_w, pmos_w, side_w, length, position))
    low, high = (kit.WELL_BOTTOM, kit.ROW_HEIGHT) if kind == "nand3" else (0.0, kit.WELL_BOTTOM)
    band = db.Region(db.Box(units(-1), units(low), units(10), units(high)))
    gates = region(layout, cell, "Activ") & region(layout, cell, "GatPoly") & band
    return sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left), plan


@pytest.mark.parametrize("position", gatecell.POSITIONS)
@pytest.mark.parametrize("kind, nmos_w, pmos_w, side_w, length", NARROW)
def test_narrow_fingers_keep_the_band_edge_of_a(kind, nmos_w, pmos_w, side_w, length, position):
    boxes, plan = channels(kind, nmos_w, pmos_w, side_w, length, position)
    assert len(boxes) == 3
    widest = even(kind, nmos_w, pmos_w)
    expected = [widest if pin == "A" else side_w for pin in gatecell.ORDERS[position]]
    assert [box.height() * DBU for box in boxes] == pytest.approx(expected)
    if kind == "nand3":
        edge = units(plan.pmos_bottom)
        assert [box.bottom for box in boxes] == [edge] * 3
    else:
        edge = units(plan.nmos_bottom + plan.nmos_w)
        assert [box.top for box in boxes] == [edge] * 3


@pytest.mark.parametrize("kind, nmos_w, pmos_w", [("nand3", 0.74, 0.56), ("nand3", 0.42, 0.22), ("nor3", 0.96, 0.42),
                                                  ("nor3", 0.90, 0.74)])
def test_narrow_fingers_in_tabs_leave_the_plan_alone(kind, nmos_w, pmos_w):
    # a NOR3 whose B and C tabs reach below A's NMOS has to raise its NMOS instead
    reference = gatecell.plan(kind, nmos_w, pmos_w, even(kind, nmos_w, pmos_w), 0.13)
    for side_w in (0.15, 0.22):
        plan = gatecell.plan(kind, nmos_w, pmos_w, side_w, 0.13)
        assert dataclasses.replace(plan, side_w=reference.side_w) == reference


def front_end_faults(layout, cell):
    """Rules of Activ, poly, contacts and Metal1 that a layout breaks."""
    activ, poly, contacts, metal = (region(layout, cell, name) for name in ("Activ", "GatPoly", "Cont", "Metal1"))
    on_activ = contacts & activ
    checks = {
        "Cnt.c": activ.enclosing_check(on_activ, units(kit.rule("Cnt.c"))),
        "Gat.d": poly.separation_check(activ, units(kit.rule("Gat.d"))),
        "Act.b": activ.space_check(units(kit.rule("Act.b"))),
        "Act.a": activ.width_check(units(kit.rule("Act.a"))),
        "Cnt.f": on_activ.separation_check(poly, units(kit.rule("Cnt.f"))),
        "M1.b":  metal.space_check(units(kit.rule("M1.b"))),
    }
    return sorted(name for name, found in checks.items() if not found.is_empty())


@pytest.mark.parametrize("position", gatecell.POSITIONS)
@pytest.mark.parametrize("kind, nmos_w, pmos_w, side_w, length", NARROW)
def test_narrow_fingers_keep_the_front_end_rules(kind, nmos_w, pmos_w, side_w, length, position):
    layout, cell = flat(gatecell.build("probe", kind, nmos_w, pmos_w, side_w, length, position))
    assert front_end_faults(layout, cell) == []


# ----------------------------------------------------------------------------
# Place of A in the series stack
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, nmos_w, pmos_w, side_w, length", NARROW)
def test_positions_keep_every_gate_line_in_place(kind, nmos_w, pmos_w, side_w, length):
    reference = gatecell.plan(kind, nmos_w, pmos_w, side_w, length)
    for position in gatecell.POSITIONS:
        plan = gatecell.plan(kind, nmos_w, pmos_w, side_w, length, position)
        assert (plan.gates, plan.contacts, plan.columns) == (reference.gates, reference.contacts, reference.columns)
        for number, pin in enumerate(plan.order):
            assert plan.pins[pin] == reference.pins[gatecell.INPUTS[number]], (position, pin)
        assert plan.pins["Y"] == reference.pins["Y"]


def test_fits_agrees_with_plan_at_every_position():
    widths = (0.15, 0.22, 0.30, 0.56, 0.96, 1.04, 1.12)
    for kind, position, length, nmos_w, pmos_w in itertools.product(
            gatecell.KINDS, gatecell.POSITIONS, (0.13, 0.15, 0.25, 0.255), widths, widths):
        for side_w in (0.15, 0.22, 0.42):
            try:
                gatecell.plan(kind, nmos_w, pmos_w, side_w, length, position)
                planned = True
            except GateError:
                planned = False
            assert gatecell.fits(kind, nmos_w, pmos_w, side_w, length, position) is planned


def test_unknown_position_is_refused():
    for position in ("left", "Output", None, 1, ["output"]):
        with pytest.raises(GateError):
            gatecell.plan("nand3", 0.42, 0.42, 0.42, 0.13, position)
        assert not gatecell.fits("nor3", 0.42, 0.42, 0.42, 0.13, position)
        with pytest.raises(GateError):
            gatecell.build("probe", "nor3", 0.42, 0.42, 0.42, 0.13, position)


# ----------------------------------------------------------------------------
# MosShape with series gaps and narrow fingers
# ----------------------------------------------------------------------------

def drawn(shape, y=0.0):
    layout = new_layout()
    cell = layout.create_cell("probe")
    shape.draw(Canvas(layout, cell), 0.0, y)
    return layout, cell


def test_mos_defaults_contact_every_gap():
    shape = MosShape("n", 0.42, 0.13, 3)
    assert shape.contacted() == [0, 1, 2, 3]
    assert not shape.narrow


def test_mos_series_gaps_keep_the_pitch_and_lose_their_contacts():
    plain, series = MosShape("p", 0.42, 0.13, 3), MosShape("p", 0.42, 0.13, 3, uncontacted=(1, 2))
    assert series.width == plain.width and series.gates() == plain.gates()
    assert series.contacted() == [0, 3]
    layout, cell = drawn(series)
    assert region(layout, cell, "Cont").count() == 2
    with pytest.raises(ValueError):
        MosShape("p", 0.42, 0.13, 3, uncontacted=(3,))


def test_mos_strip_matches_the_drawn_metal():
    # widths on odd multiples of the grid centre their contacts on a half grid step
    for w, bottom in itertools.product((0.3, 0.42, 0.96, 1.24, *(0.305 + 0.01 * step for step in range(94))),
                                       (0.0, 2.115)):
        shape = MosShape("p", kit.snap(w), 0.13, 1, min_area=False)
        layout, cell = drawn(shape, bottom)
        box = region(layout, cell, "Metal1").bbox()
        assert (box.bottom * layout.dbu - bottom, box.top * layout.dbu - bottom) == pytest.approx(shape.strip())
        contacts = region(layout, cell, "Cont")
        assert contacts.space_check(units(kit.rule("Cnt.b"))).count() == 0, (w, bottom)


@pytest.mark.parametrize("kind, tabs", [("n", "bottom"), ("p", "top")])
def test_mos_narrow_fingers_contact_in_tabs(kind, tabs):
    shape = MosShape(kind, 0.15, 0.25, 3, uncontacted=(1, 2), tabs=tabs)
    assert shape.narrow and shape.tabs == tabs
    layout, cell = drawn(shape)
    activ, poly, contacts = (region(layout, cell, name) for name in ("Activ", "GatPoly", "Cont"))
    assert contacts.count() == 2
    assert (contacts.sized(units(kit.rule("Cnt.c"))) - activ).is_empty()
    assert (contacts.sized(units(kit.rule("Cnt.f"))) & poly).is_empty()

    # the channel keeps the drawn width under every gate
    gates = activ & poly
    assert gates.area() * layout.dbu ** 2 == pytest.approx(3 * 0.15 * 0.25)


def test_mos_tabs_may_not_meet_the_gate_contact():
    with pytest.raises(ValueError):
        MosShape("n", 0.2, 0.13, 1, gate_contact="bottom", tabs="bottom")
    assert MosShape("n", 0.2, 0.13, 1, gate_contact="bottom").tabs == "top"


def test_mos_widths_in_any_order_up_to_w():
    for widths in ((0.56, 0.15, 0.15), (0.15, 0.15, 0.56), (0.15, 0.56, 0.15), (0.15, 0.56, 0.56), (0.22, 0.56, 0.15)):
        shape = MosShape("p", 0.56, 0.13, 3, tabs="top", widths=widths)
        assert shape.narrow and not shape.uniform
    assert MosShape("p", 0.42, 0.13, 3, widths=(0.42, 0.42, 0.42)).uniform
    for widths in ((0.42, 0.15, 0.15), (0.15, 0.42, 0.15), (0.56, 0.155, 0.155), (0.56, 0.15)):
        with pytest.raises(ValueError):
            MosShape("p", 0.56, 0.13, 3, tabs="top", widths=widths)
    with pytest.raises(ValueError):
        MosShape("n", 0.56, 0.13, 2, gate_contact="top", widths=(0.56, 0.42))


def test_mos_narrow_finger_between_wider_ones_needs_room_for_two_pads():
    # both pads give way to a wider gate line, towards each other
    for widths in ((0.56, 0.15, 0.56), (0.56, 0.15, 0.22)):
        with pytest.raises(ValueError):
            MosShape("n", 0.56, 0.13, 3, tabs="bottom", widths=widths)
        shape = MosShape("n", 0.56, 0.19, 3, tabs="bottom", widths=widths)
        assert front_end_faults(*drawn(shape)) == []


WIDER = [(0.56, 0.15, 0.15), (0.15, 0.15, 0.56), (0.15, 0.56, 0.15), (0.22, 0.56, 0.15), (0.15, 0.22, 0.56),
         (0.30, 0.74, 0.42), (0.42, 0.42, 0.74)]


@pytest.mark.parametrize("widths", WIDER)
@pytest.mark.parametrize("kind, tabs", [("n", "bottom"), ("p", "top")])
def test_mos_pads_and_activ_keep_clear_of_the_wider_gate(kind, tabs, widths):
    for length in (0.13, 0.15, 0.25):
        shape = MosShape(kind, max(widths), length, 3, min_area=False, tabs=tabs, widths=widths)
        assert front_end_faults(*drawn(shape)) == [], length

        # a pad beside a wider gate line sits at Gat.d from it: one grid step closer breaks the rule
        for column, centre in shape.pads.items():
            side = shape.wider_side(column)
            if side == 0:
                continue
            shape.pads[column] = kit.snap(centre + side * GRID)
            assert "Gat.d" in front_end_faults(*drawn(shape)), (length, column)
            shape.pads[column] = centre


@pytest.mark.parametrize("widths", [(0.30, 0.74, 0.42), (0.42, 0.42, 0.74), (0.74, 0.30, 0.30)])
@pytest.mark.parametrize("kind, tabs", [("n", "bottom"), ("p", "top")])
def test_mos_activ_beside_a_wider_finger_keeps_clear_of_the_narrower_gate(monkeypatch, kind, tabs, widths):
    shape = MosShape(kind, max(widths), 0.13, 3, min_area=False, tabs=tabs, widths=widths)
    assert not shape.narrow
    assert front_end_faults(*drawn(shape)) == []

    # Gat.d one grid step short moves only that Activ when no finger needs tabs
    rule = kit.rule
    with monkeypatch.context() as patch:
        patch.setattr(kit, "rule", lambda name: rule(name) - GRID if name == "Gat.d" else rule(name))
        layout, cell = drawn(shape)
    assert front_end_faults(layout, cell) == ["Gat.d"]


@pytest.mark.parametrize("kind, tabs", [("n", "bottom"), ("p", "top")])
def test_mos_strips_of_narrow_fingers_match_the_drawn_metal(kind, tabs):
    for widths, length in itertools.product(((0.56, 0.15, 0.15), (0.74, 0.42, 0.42), (0.3, 0.22, 0.22), *WIDER),
                                            (0.13, 0.14, 0.25)):
        shape = MosShape(kind, max(widths), length, 3, min_area=False, tabs=tabs, widths=widths)
        layout, cell = drawn(shape)
        metal = region(layout, cell, "Metal1")
        for column in shape.contacted():
            centre = units(shape.contact_centre(column))
            probe = db.Region(db.Box(centre - 1, units(-2), centre + 1, units(2)))
            box = metal.interacting(probe).bbox()
            assert (box.bottom * layout.dbu, box.top * layout.dbu) == pytest.approx(shape.strip(column))
        left, right = shape.activ_sides()
        box = region(layout, cell, "Activ").bbox()
        assert (box.left, box.right) == (units(left), units(right))
        assert (box.bottom, box.top) == tuple(units(value) for value in shape.activ_span())
