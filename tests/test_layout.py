# ============================================================================
# test_layout.py    kit reader, frame, PCells and LEF writer
# ============================================================================

import klayout.db as db
import pytest

from tidy_margins import decapcell, kit, lef, library
from tidy_margins.draw import Canvas, new_layout, units
from tidy_margins.frame import Frame, FrameError, keepout_faults
from tidy_margins.gds import generator
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Kit reader
# ----------------------------------------------------------------------------

def test_rule_values_come_from_the_kit():
    assert kit.rule("Gat.a") == pytest.approx(0.13)
    assert kit.rule("M1.b") == pytest.approx(0.18)


def test_unknown_rule_fails():
    with pytest.raises(kit.KitError):
        kit.rule("Nope.z")


def test_garbled_rule_file_fails(tmp_path):
    broken = tmp_path / "rules.json"
    broken.write_text('{"drc_rules": {"grid": 0.005,')
    with pytest.raises(kit.KitError):
        kit.rules(broken)


def test_missing_layer_file_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.layers(tmp_path / "none.lyp")


def test_layer_names_come_from_the_kit():
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1.pin") == (8, 2)
    with pytest.raises(kit.KitError):
        kit.layer("Metal9")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(kit.KitError):
        kit.root()


# ----------------------------------------------------------------------------
# Side keep-out
# ----------------------------------------------------------------------------

def strip(left, right):
    return db.Region(db.Box(units(left), units(1.0), units(right), units(2.0)))


def test_keepout_just_inside_and_just_past_the_limit():
    spacing = 0.18
    assert keepout_faults(strip(0.09, 0.5), 1.44, spacing) == []
    assert len(keepout_faults(strip(0.085, 0.5), 1.44, spacing)) == 1
    assert keepout_faults(strip(0.5, 1.35), 1.44, spacing) == []
    assert len(keepout_faults(strip(0.5, 1.355), 1.44, spacing)) == 1


def test_keepout_allows_shapes_through_the_edge():
    assert keepout_faults(strip(0.0, 1.44), 1.44, 0.18) == []
    assert keepout_faults(strip(-0.1, 0.5), 1.44, 0.18) == []


def test_frame_rejects_a_shape_near_the_edge():
    frame = Frame("probe", 2)
    frame.canvas.box("Metal1", 0.05, 1.0, 0.30, 1.5)
    with pytest.raises(FrameError):
        frame.check()


# ----------------------------------------------------------------------------
# PCells
# ----------------------------------------------------------------------------

def test_mos_finger_off_the_10nm_grid_fails():
    from tidy_margins.pcells import MosShape
    with pytest.raises(ValueError):
        MosShape("n", 0.255, 0.13)
    MosShape("n", 0.26, 0.13)


def test_mos_below_minimum_fails():
    from tidy_margins.pcells import MosShape
    with pytest.raises(ValueError):
        MosShape("n", 0.3, 0.12)
    with pytest.raises(ValueError):
        MosShape("x", 0.3, 0.13)


def test_mos_pcell_through_the_library():
    from tidy_margins import pcells
    pcells.register()
    layout = new_layout()
    variant = layout.create_cell("Mos", pcells.LIBRARY, {"type": "p", "w": 1.0, "l": 0.13, "fingers": 2})
    assert variant is not None
    gates = db.Region(variant.begin_shapes_rec(layout.layer(*kit.layer("Activ")))) & \
        db.Region(variant.begin_shapes_rec(layout.layer(*kit.layer("GatPoly"))))
    assert gates.area() * layout.dbu ** 2 == pytest.approx(2 * 1.0 * 0.13)


def test_tie_contacts_fill_the_tie():
    from tidy_margins.pcells import TieShape
    assert len(TieShape("ptap", 0.96, 0.30, pitch=0.48).contacts()) == 2
    assert len(TieShape("ptap", 0.64, 0.30).contacts()) == 2
    assert len(TieShape("ptap", 0.63, 0.30).contacts()) == 1
    with pytest.raises(ValueError):
        TieShape("ptap", 0.29, 0.30)


# ----------------------------------------------------------------------------
# LEF writer
# ----------------------------------------------------------------------------

def test_lef_of_the_tie_cell(tmp_path):
    gds = tmp_path / "tm_tiehi_1.gds"
    generator(ROOT, "tm_tiehi_1").build().write(gds)
    text = lef.write("tm_tiehi_1", gds, tmp_path).read_text()
    assert "CLASS CORE TIEHIGH ;" in text
    assert "SIZE 1.44 BY 3.78 ;" in text

    # PMOS drain, 0.34 um by 0.5 um
    assert "ANTENNADIFFAREA 0.17 LAYER Metal1 ;" in text
    assert "ANTENNAGATEAREA" not in text
    assert "OBS" in text


def test_lef_gate_area_of_an_input(tmp_path):
    frame = Frame("probe", 3)
    frame.place("Mos", 0.315, 0.5, type="n", w=0.5, l=0.13, gate_contact="top")
    frame.pin("A", 0.6, 1.3, 0.9, 1.6)
    gds = frame.write(tmp_path / "probe.gds")
    layout = db.Layout()
    layout.read(str(gds))
    info = library.Cell("probe", 3, "CORE", "probe", {"A": "INPUT", "VDD": "INOUT", "VSS": "INOUT"})
    found, _ = lef.pins(layout, layout.cell("probe"), info)
    assert found["A"].gate_um2 == pytest.approx(0.5 * 0.13)
    assert found["A"].diffusion_um2 == 0


def test_lef_fails_on_a_missing_pin_label(tmp_path):
    frame = Frame("tm_tiehi_1", 3)
    gds = frame.write(tmp_path / "tm_tiehi_1.gds")
    with pytest.raises(lef.LefError):
        lef.write("tm_tiehi_1", gds, tmp_path)


def test_lef_fails_on_a_wrong_width(tmp_path):
    frame = Frame("tm_tiehi_1", 4)
    frame.pin("L_HI", 0.8, 1.8, 1.1, 3.1)
    gds = frame.write(tmp_path / "tm_tiehi_1.gds")
    with pytest.raises(lef.LefError):
        lef.write("tm_tiehi_1", gds, tmp_path)


def test_lef_fails_on_a_garbled_gds(tmp_path):
    broken = tmp_path / "tm_tiehi_1.gds"
    broken.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(Exception):
        lef.write("tm_tiehi_1", broken, tmp_path)


def test_lef_number_format():
    assert lef.number(0.17) == "0.17"
    assert lef.number(-0.22) == "-0.22"
    assert lef.number(4.0) == "4"
    assert lef.number(-0.00001) == "0"


def test_every_cell_has_a_generator_and_a_schematic():
    for name in library.CELLS:
        assert (ROOT / "cells" / name / f"{name}.py").is_file()
        assert (ROOT / "cells" / name / f"{name}.cdl").is_file()


def test_the_pcell_library_loads_in_klayout(tmp_path):
    import os
    import subprocess
    environment = dict(os.environ, KLAYOUT_PATH=str(ROOT / "klayout"), HOME=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-r", str(CASES / "klayout_library.py")], env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "pcells: Mos Tie" in result.stdout


def test_lone_strips_grow_to_the_least_metal_area():
    from tidy_margins.pcells.mos import min_area_span
    width, least = 0.16, kit.rule("M1.d")
    low, high = min_area_span(0.5, 0.76, width)
    assert (high - low) * width >= least - 1e-9
    assert (low + high) / 2 == pytest.approx(0.63, abs=0.005)
    assert min_area_span(0.0, 0.57, width) == (0.0, 0.57)
    low, high = min_area_span(0.0, 0.56, width)
    assert high - low == pytest.approx(0.565)


def test_snap_up_never_rounds_down():
    assert kit.snap_up(0.5625) == pytest.approx(0.565)
    assert kit.snap_up(0.565) == pytest.approx(0.565)


def test_snap_down_never_rounds_up():
    assert kit.snap_down(0.5675) == pytest.approx(0.565)
    assert kit.snap_down(1.71 - 0.68) == pytest.approx(1.03)


# ----------------------------------------------------------------------------
# Decap plan
# ----------------------------------------------------------------------------

def test_decap_plan_fills_the_well_and_the_span():
    plan = decapcell.plan(4, 1, 0.48)
    assert plan.pmos_bottom == pytest.approx(kit.WELL_BOTTOM + kit.rule("NW.c"))
    assert plan.pmos_bottom + plan.pmos_w == pytest.approx(
        kit.ROW_HEIGHT - kit.TIE_HALF - kit.rule("pSD.d1") - kit.rule("pSD.i"))
    assert plan.length == pytest.approx(1.92 - kit.rule("Act.b") - 2 * 0.34)
    assert decapcell.plan(8, 2, 0.48).length == pytest.approx((3.84 - kit.rule("Act.b") - 2 * 0.34 - 0.38) / 2)


def test_decap_nmos_just_fits_and_just_fails():
    plan = decapcell.plan(4, 1, 0.48)
    room = plan.nmos_contact - kit.rule("Cnt.e") - plan.nmos_bottom
    assert decapcell.plan(4, 1, room).nmos_w == pytest.approx(room)
    with pytest.raises(decapcell.DecapError):
        decapcell.plan(4, 1, room + kit.rule("grid"))


def test_decap_with_no_finger_or_too_many_fails():
    with pytest.raises(decapcell.DecapError):
        decapcell.plan(4, 0, 0.48)
    assert decapcell.plan(4, 2, 0.48).length >= kit.rule("Gat.a")
    with pytest.raises(decapcell.DecapError):
        decapcell.plan(4, 3, 0.48)


def test_decap_nmos_clears_the_substrate_tie_implant():
    plan = decapcell.plan(4, 1, 0.48)
    assert plan.nmos_bottom - (kit.TIE_HALF + kit.rule("pSD.c1")) >= kit.rule("pSD.j") - 1e-9
