# ============================================================================
# test_neighbours.py    kit side-edge scan and the frame's neighbour check
# ============================================================================

import tomllib

import klayout.db as db
import pytest

from tidy_margins import kit, library, neighbours
from tidy_margins.draw import units
from tidy_margins.frame import Frame, FrameError
from tidy_margins.gds import generator
from tests.conftest import ROOT


# ----------------------------------------------------------------------------
# Small kit layouts made for the tests
# ----------------------------------------------------------------------------

def kit_layout(path, cells):
    """cells: name -> (width, [(layer, left, bottom, right, top), ...]) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, (width, boxes) in cells.items():
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*kit.layer("prBoundary.boundary"))).insert(
            db.Box(0, 0, units(width), units(kit.ROW_HEIGHT)))
        for layer, left, bottom, right, top in boxes:
            cell.shapes(layout.layer(*kit.layer(layer))).insert(
                db.Box(units(left), units(bottom), units(right), units(top)))
    layout.write(str(path))
    return path


def band(width, past_left=0.07, past_right=0.07):
    """pSD over the PMOS part of a row, reaching past each side edge."""
    return ("pSD", -past_left, 2.0, width + past_right, 3.6)


# ----------------------------------------------------------------------------
# Scan
# ----------------------------------------------------------------------------

def test_furthest_reach_is_found_in_either_order(tmp_path):
    first = kit_layout(tmp_path / "first.gds", {
        "kit_a": (0.96, [band(0.96, past_right=0.10)]),
        "kit_b": (0.96, [band(0.96, past_left=0.16)]),
    })
    reach, who = neighbours.Reach.scan(first).reach("pSD")
    assert reach == pytest.approx(0.16)
    assert who == [("kit_b", "left")]

    second = kit_layout(tmp_path / "second.gds", {
        "kit_a": (0.96, [band(0.96, past_right=0.16)]),
        "kit_b": (0.96, [band(0.96, past_left=0.10)]),
    })
    reach, who = neighbours.Reach.scan(second).reach("pSD")
    assert reach == pytest.approx(0.16)
    assert who == [("kit_a", "right")]


def test_reach_keeps_to_the_asked_height(tmp_path):
    path = kit_layout(tmp_path / "kit.gds", {
        "kit_a": (0.96, [band(0.96), ("pSD", -0.30, -0.18, 1.26, 0.18)]),
    })
    scan = neighbours.Reach.scan(path)
    assert scan.reach("pSD")[0] == pytest.approx(0.30)
    assert scan.reach("pSD", 2.5, 3.7)[0] == pytest.approx(0.07)
    assert scan.reach("pSD", 3.65, 3.7) == (None, [])


def test_only_cells_past_the_usual_reach_are_extreme(tmp_path):
    path = kit_layout(tmp_path / "kit.gds", {
        "kit_a": (0.96, [band(0.96)]),
        "kit_b": (0.96, [band(0.96)]),
        "kit_c": (0.96, [band(0.96, past_left=0.16)]),
    })
    assert neighbours.Reach.scan(path).extremes("pSD") == {("kit_c", "left")}


def test_a_shape_behind_the_safe_line_is_not_extreme(tmp_path):
    spacing = kit.rule("Cnt.b")
    inside = kit.snap(spacing / 2 + 0.005)
    path = kit_layout(tmp_path / "kit.gds", {
        "kit_a": (0.96, [("Cont", inside, 1.0, inside + 0.16, 1.16)]),
        "kit_b": (0.96, [("Cont", inside - 0.01, 2.0, inside + 0.15, 2.16)]),
    })
    assert neighbours.Reach.scan(path).extremes("Cont") == {("kit_b", "left")}


def test_missing_kit_layout_fails(tmp_path):
    with pytest.raises(kit.KitError):
        neighbours.Reach.scan(tmp_path / "none.gds")


def test_garbled_kit_layout_fails(tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(kit.KitError):
        neighbours.Reach.scan(broken)


def bare_layout(path, boxes):
    """One cell, kit_a, with raw (layer, box in database units) shapes and no boundary unless given."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.layer(*kit.layer("prBoundary.boundary"))
    if boxes is not None:
        cell = layout.create_cell("kit_a")
        for layer, box in boxes:
            cell.shapes(layout.layer(*kit.layer(layer))).insert(box)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("boxes", [
    [("pSD", db.Box(0, 0, 960, 3780))],
    [("prBoundary.boundary", db.Box(0, 0, 960, 2720))],
    None,
], ids=["no boundary", "another height", "no cell"])
def test_kit_layout_that_is_no_row_library_fails(tmp_path, boxes):
    with pytest.raises(kit.KitError):
        neighbours.Reach.scan(bare_layout(tmp_path / "kit.gds", boxes))


def test_kit_reach_agrees_with_a_plain_read_of_the_layout():
    # second opinion: the pSD bounding box of sg13g2_decap_4, read directly
    layout = db.Layout()
    layout.read(str(neighbours.kit_gds()))
    cell = layout.cell("sg13g2_decap_4")
    plain = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("pSD")))).bbox()
    assert -plain.left * layout.dbu == pytest.approx(0.16)

    reach, who = neighbours.kit_reach().reach("pSD", 2.6, 3.6)
    assert reach == pytest.approx(0.16)
    assert ("sg13g2_decap_4", "left") in who


# ----------------------------------------------------------------------------
# Junctions
# ----------------------------------------------------------------------------

def regions(boxes):
    drawn = {name: db.Region() for name in neighbours.DRAWN}
    for layer, left, bottom, right, top in boxes:
        drawn[layer].insert(db.Box(units(left), units(bottom), units(right), units(top)))
    return neighbours.derive({name: region.merged() for name, region in drawn.items()})


WELL = ("NWell", -0.5, 1.75, 2.0, 4.2)


def test_junction_just_past_the_rule_fails_and_at_it_passes():
    spacing = kit.rule("pSD.d1")
    theirs = regions([WELL, ("pSD", -0.5, 2.0, 0.16, 3.6)])
    at_rule = regions([WELL, ("Activ", 0.16 + spacing, 2.6, 0.8, 3.3)])
    past = regions([WELL, ("Activ", 0.16 + spacing - 0.005, 2.6, 0.8, 3.3)])
    assert neighbours.junction_faults(at_rule, theirs) == []
    faults = neighbours.junction_faults(past, theirs)
    assert len(faults) == 1 and faults[0].startswith("pSD.d1")


def test_nfet_gate_just_past_psd_j_fails_and_at_it_passes():
    spacing = kit.rule("pSD.j")
    theirs = regions([("pSD", -0.5, -0.18, 0.30, 0.18)])
    gate = [("GatPoly", 0.15, 0.30, 0.28, 1.0)]
    at_rule = regions([("Activ", 0.10, 0.18 + spacing, 0.50, 0.9)] + gate)
    past = regions([("Activ", 0.10, 0.18 + spacing - 0.005, 0.50, 0.9)] + gate)
    assert neighbours.junction_faults(at_rule, theirs) == []
    faults = neighbours.junction_faults(past, theirs)
    assert len(faults) == 1 and faults[0].startswith("pSD.j")


def test_a_neighbours_layer_over_own_shape_fails():
    theirs = regions([WELL, ("pSD", -0.5, 2.0, 0.30, 3.6)])
    mine = regions([WELL, ("Activ", 0.2, 2.6, 0.8, 3.3)])
    assert any("covers NActiv.NWell" in text for text in neighbours.junction_faults(mine, theirs))


def test_faults_wholly_inside_one_cell_are_left_to_its_own_check():
    # a pSD.d1 fault of the neighbour's and an M1.b fault of the cell's own
    theirs = regions([WELL, ("pSD", -0.8, 2.0, -0.5, 3.6), ("Activ", -0.49, 2.6, -0.3, 3.3)])
    mine = regions([WELL, ("Metal1", 0.2, 1.0, 0.4, 1.3), ("Metal1", 0.5, 1.0, 0.7, 1.3)])
    assert neighbours.junction_faults(mine, theirs) == []
    alone = neighbours.derive({name: db.Region() for name in neighbours.DRAWN})
    assert neighbours.junction_faults(alone, theirs) == []
    joined = theirs["pSD"].separation_check(theirs["NActiv.NWell"], units(kit.rule("pSD.d1")))
    assert joined.count() == 1


def test_touching_shapes_are_no_fault():
    theirs = regions([("pSD", -0.5, -0.18, 0.0, 0.18)])
    mine = regions([("Activ", 0.0, 0.18, 0.5, 0.5)])
    assert neighbours.junction_faults(mine, theirs) == []


# ----------------------------------------------------------------------------
# Frame against the kit
# ----------------------------------------------------------------------------

def frame_with_ntap(left, right):
    frame = Frame("probe", 2)
    frame.canvas.box("Activ", left, 2.6, right, 3.3)
    frame.cell.flatten(True)
    return frame


def test_frame_keeps_n_activ_clear_of_the_deepest_kit_psd_on_each_side():
    reach, _ = neighbours.kit_reach().reach("pSD", 2.6 - kit.rule("pSD.d1"), 3.3)
    clear = kit.snap_up(reach + kit.rule("pSD.d1"))
    width = 2 * kit.SITE_WIDTH
    frame_with_ntap(clear, width - clear).check()
    with pytest.raises(FrameError, match="pSD.d1"):
        frame_with_ntap(clear - 0.005, width - clear).check()
    with pytest.raises(FrameError, match="pSD.d1"):
        frame_with_ntap(clear, width - clear + 0.005).check()


def test_drawn_cells_have_no_conflict_with_a_kit_neighbour(tmp_path):
    for name in library.CELLS:
        frame = generator(ROOT, name).build()
        frame.cell.flatten(True)
        own = neighbours.shapes(frame.layout, frame.cell)
        assert neighbours.kit_reach().conflicts(own, frame.width) == [], name


def test_abutment_list_names_the_extreme_and_the_placed_kit_cells():
    configuration = tomllib.loads((ROOT / "signoff" / "tidy_margins.toml").read_text())
    listed = configuration["library"]["abuts"]
    expected = set(neighbours.kit_reach().extreme_cells()) | set(library.BESIDE)
    assert sorted(listed) == sorted(expected)
    assert {"sg13g2_decap_4", "sg13g2_buf_8", "sg13g2_slgcp_1"} <= set(listed)
