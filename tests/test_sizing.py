# ============================================================================
# test_sizing.py    spare gate sweep, legality and choice
# ============================================================================

import math

import pytest

from tests.conftest import ROOT, locked_corner
from tidy_margins.characterise import spice
from tidy_margins.sizing import SizingError, bench, report, study

IDEAL = ROOT / "tests" / "cases" / "sizing" / "ideal_gates.sp"
INVERTERS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_inv_4": ["Y", "A", "VDD", "VSS"]}
OURS = ["A", "B", "C", "Y", "VDD", "VSS"]
KIT = ["Y", "A", "B", "C", "VDD", "VSS"]


# ----------------------------------------------------------------------------
# Figures against a hand calculation on switch-level gates
# ----------------------------------------------------------------------------

# At 1.2 V a switch gate with 3 fF on its output and 1 GOhm across its supply
# takes 3 fF * 1.44 V2 / 2 = 2.16 fJ per output edge and leaks 1.44 nW. Three
# such modules hold 47 fF of switched capacitance on the chain's own supply:
# per module the gate's output (3 fF) with three inverter inputs (3 fF), the
# two load inverters' outputs (6 fF) and the module inverter's output (3 fF)
# with the next gate's input A (1 fF, none after the last module). The slow
# edge runs through three 5 kOhm switches in series into 3 fF and four 1 fF
# inputs, ln(4) * 15 kOhm * 7 fF from 20% to 80%. The switches' sharp edges
# cost about 1% of the chain's energy at the sweep's time step.

CHAIN_FF = 3 * (3 + 3 + 6 + 3) + 2 * 1
SLOW_EDGE_NS = math.log(4) * 15e3 * 7e-15 * 1e9


@pytest.mark.parametrize("kind", ["nand3", "nor3"])
def test_ideal_gate_figures_match_the_hand_calculation(kind, tmp_path):
    corner = locked_corner("tt")
    assert corner.vdd == pytest.approx(1.2)
    found = bench.run(tmp_path, kind, corner, [IDEAL], f"tm_{kind}_1", OURS, INVERTERS, [None])[0]
    assert found.energy == pytest.approx(3e-15 * 1.44 / 2, rel=0.01)
    assert found.chain == pytest.approx(CHAIN_FF * 1e-15 * 1.44, rel=0.02)
    assert found.leak_mean == pytest.approx(1.44e-9, rel=1e-3)
    assert found.slew == pytest.approx(SLOW_EDGE_NS, rel=0.02)


def test_ideal_kit_gate_reads_its_own_capacitance(tmp_path):
    corner = locked_corner("tt")
    found = bench.run(tmp_path, "nand3", corner, [IDEAL], "sg13g2_nand3_1", KIT, INVERTERS, [None])[0]
    assert found.energy == pytest.approx(6e-15 * 1.44 / 2, rel=0.01)
    assert found.leak_mean == pytest.approx(2.88e-9, rel=1e-3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SizingError):
        bench.run(tmp_path, "nand3", locked_corner("tt"), [tmp_path / "none.sp"], "tm_nand3_1", OURS, INVERTERS, [None])


def test_unknown_kind_and_part_fail():
    with pytest.raises(SizingError):
        bench.schematic("xor2", "gate")
    with pytest.raises(SizingError):
        bench.circuit("nand3", "gate", OURS, INVERTERS, 1.2, "both")


def test_missing_port_fails():
    with pytest.raises(SizingError):
        bench.instance("x1", "gate", ["A", "Z"], {"A": "a"})


# ----------------------------------------------------------------------------
# Sweep leakage against a long transient average
# ----------------------------------------------------------------------------

def test_operating_point_leakage_equals_the_settled_transient(tmp_path):
    """A NAND3 whose input A rose at 1 ns settles to the operating point's leakage of state A=B=C=1."""
    corner = locked_corner("tt")
    size = bench.Size(0.3, 0.3, 0.3, 0.13)
    preamble = [" ".join([".param", *(f"{name}={value:g}" for name, value in size.assignments().items())]),
                *bench.schematic("nand3", "gate")]
    circuit = [*preamble, "vdd supply 0 {vdd}", "vhigh high 0 {vdd}",
               "va a 0 pwl(0 0 1n 0 1.1667n {vdd})", "x1 a high high y supply 0 gate",
               "vheld held 0 {vdd}", "x2 high high high held_y held 0 gate"]
    control = ["op", *spice.measure("held", "-i(vheld)"), "tran 1n 400n 0 2n",
               "meas tran settled avg i(vdd) from=200n to=400n", "let late = -settled",
               f"print late >> {spice.RESULTS}"]
    values = spice.run(tmp_path, "leakage settles", corner, [bench.kit_spice()], circuit, control, ["held", "late"])
    assert values["late"] == pytest.approx(values["held"], rel=0.02)


# ----------------------------------------------------------------------------
# Legality and choice
# ----------------------------------------------------------------------------

def figures(leak=10e-12, energy=1e-15, slew=0.5, chain=100e-15):
    return bench.Figures((leak,) * 8, energy, slew, chain)


KIT_TYP, KIT_SLOW = figures(60e-12, 3e-15, 0.2, 170e-15), figures(240e-12, 2.5e-15, 0.3, 130e-15)


def point(size=bench.Size(0.3, 0.3, 0.3, 0.13), typical=None, slow=None, fits=True):
    return study.Point("nand3", size, typical or figures(), slow or figures(), KIT_TYP, KIT_SLOW, fits)


def test_slew_just_below_the_bound_is_legal():
    assert point(slow=figures(slew=2.5073)).legal
    assert not point(slow=figures(slew=2.5074)).legal


def test_chain_ratio_just_past_one_is_not_legal():
    assert point(typical=figures(chain=170e-15), slow=figures(chain=130e-15)).legal
    assert not point(typical=figures(chain=170.02e-15)).legal
    assert not point(slow=figures(chain=130.02e-15)).legal


def test_a_size_that_does_not_fit_is_not_legal():
    faults = point(fits=False).faults()
    assert faults == ["does not fit 5 sites"]


def test_choice_is_the_least_merit_in_both_orders():
    small = point(bench.Size(0.3, 0.3, 0.3, 0.13), typical=figures(leak=5e-12, energy=1e-15))
    large = point(bench.Size(0.42, 0.3, 0.3, 0.13), typical=figures(leak=5e-12, energy=2e-15))
    assert study.choose([small, large]) is small
    assert study.choose([large, small]) is small


def test_choice_skips_a_better_point_that_is_not_legal():
    better = point(typical=figures(leak=1e-12), fits=False)
    legal = point(bench.Size(0.42, 0.3, 0.3, 0.13))
    assert study.choose([better, legal]) is legal
    with pytest.raises(SizingError):
        study.choose([better])


def test_least_leaking_state_in_both_orders():
    assert bench.Figures((3.0, 1.0, 2.0, 4.0, 5.0, 6.0, 7.0, 8.0), 0, 0, 0).least_state == 1
    assert bench.Figures((3.0, 2.0, 1.0, 4.0, 5.0, 6.0, 7.0, 8.0), 0, 0, 0).least_state == 2
    assert report.vector(6) == "A=1 B=1 C=0"


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def rows():
    typ, slow = study.TYPICAL, study.SLOW
    size = bench.Size(0.3, 0.42, 0.42, 0.15)
    return [study.Row("nand3", None, typ, KIT_TYP), study.Row("nand3", None, slow, KIT_SLOW),
            study.Row("nand3", size, typ, figures()), study.Row("nand3", size, slow, figures(slew=0.9))]


def test_sweep_file_round_trip(tmp_path):
    path = study.write_rows(rows(), tmp_path / "sweep.csv")
    again = study.read_rows(path)
    found = study.points(again, "nand3", lambda kind, size: True)
    assert len(found) == 1
    assert found[0].size == bench.Size(0.3, 0.42, 0.42, 0.15)
    assert found[0].slow.slew == pytest.approx(0.9)
    assert found[0].chain_ratio_typical == pytest.approx(100 / 170, rel=1e-5)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("chain_fj", "chain"),
    lambda text: text.replace(",0.42,", ",wide,"),
    lambda text: text.replace(",0.42,", ",0.42,0.1,"),
    lambda text: text.replace("nand3,0.3", "xor2,0.3"),
    lambda text: "\n".join(text.splitlines()[:2]),
])
def test_garbled_sweep_file_fails(tmp_path, change):
    path = study.write_rows(rows(), tmp_path / "sweep.csv")
    path.write_text(change(path.read_text()))
    with pytest.raises(SizingError):
        study.read_rows(path)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(SizingError):
        study.read_rows(tmp_path / "none.csv")


def test_points_need_the_kit_and_both_corners():
    with pytest.raises(SizingError):
        study.points(rows()[1:], "nand3", lambda kind, size: True)
    with pytest.raises(SizingError):
        study.points(rows()[:3], "nand3", lambda kind, size: True)
    with pytest.raises(SizingError):
        study.points(rows() + rows()[2:3], "nand3", lambda kind, size: True)


def test_figures_need_every_value():
    values = {f"p0_leak{state}": 1e-11 for state in range(8)}
    with pytest.raises(SizingError):
        bench.figures("nand3", values, 1.2)


def test_grid_spans_the_study_range():
    sizes = study.grid("nand3")
    assert all(size.side_w == size.pmos_w for size in sizes)
    assert all(size.side_w == size.nmos_w for size in study.grid("nor3"))
    assert min(size.length for size in sizes) == 0.13 and max(size.length for size in sizes) == 0.25
    assert min(size.nmos_w for size in sizes) == 0.15 and max(size.pmos_w for size in sizes) == 1.12
    assert len(set(sizes)) == len(sizes)



def test_second_pass_takes_sizes_just_within_its_bound():
    near = point(bench.Size(0.74, 0.56, 0.56, 0.13), typical=figures(chain=1.0999 * 170e-15))
    far = point(bench.Size(0.74, 0.42, 0.42, 0.13), slow=figures(chain=1.1001 * 130e-15))
    narrow = point(bench.Size(0.74, 0.56, 0.15, 0.13))
    sizes = study.refine("nand3", [near, far, narrow])
    assert sizes == [bench.Size(0.74, 0.56, side, 0.13) for side in (0.15, 0.22, 0.30, 0.42)]


# ----------------------------------------------------------------------------
# Confirmation on the extracted layout
# ----------------------------------------------------------------------------

def generator(root, text):
    folder = root / "cells" / "tm_nand3_1"
    folder.mkdir(parents=True)
    (folder / "tm_nand3_1.py").write_text(text)


def test_drawn_size_comes_from_the_generator(tmp_path):
    generator(tmp_path, "NMOS_W = 0.74\nPMOS_W = 0.56\nSIDE_W = 0.15   # B and C\nLENGTH = 0.13\n")
    assert study.drawn_size("nand3", tmp_path) == bench.Size(0.74, 0.56, 0.15, 0.13)


@pytest.mark.parametrize("text", ["NMOS_W = 0.74\nPMOS_W = 0.56\nLENGTH = 0.13\n",
                                  "NMOS_W = 0.74\nPMOS_W = wide\nSIDE_W = 0.15\nLENGTH = 0.13\n"])
def test_garbled_generator_sizes_fail(tmp_path, text):
    generator(tmp_path, text)
    with pytest.raises(SizingError):
        study.drawn_size("nand3", tmp_path)


def test_search_needs_every_extracted_netlist(tmp_path):
    with pytest.raises(SizingError):
        study.search("nand3", [point()], [locked_corner("tt")], tmp_path, tmp_path / "work")


def test_search_needs_a_legal_size(tmp_path):
    with pytest.raises(SizingError):
        study.search("nand3", [point(fits=False)], [locked_corner("tt")], tmp_path, tmp_path / "work")


def test_a_probe_that_signoff_cannot_extract_fails(tmp_path):
    folder = ROOT / "build" / "sizing" / "test_probe"
    with pytest.raises(SizingError):
        study.extract_probe("nand3", bench.Size(0.74, 0.56, 0.15, 0.13), folder, signoff="false")


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def extracted_rows(*sizes):
    found = [study.Row("nand3", None, study.TYPICAL, KIT_TYP), study.Row("nand3", None, study.SLOW, KIT_SLOW)]
    for size, chain in sizes:
        found += [study.Row("nand3", size, study.TYPICAL, figures(chain=chain)),
                  study.Row("nand3", size, study.SLOW, figures())]
    return found


def test_document_names_the_drawn_size_and_refuses_a_stale_drawing(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "layout_fits", lambda kind, size: True)
    size = bench.Size(0.3, 0.42, 0.42, 0.15)
    study.write_rows(rows(), study.sweep_path("nand3", tmp_path))
    study.write_rows(extracted_rows((size, 100e-15)), study.confirm_path("nand3", tmp_path))
    path = report.write(["nand3"], tmp_path, tmp_path / "sizing.md", drawn=lambda kind: size)
    text = path.read_text()
    assert "## 4. tm_nand3_1" in text and "| tm_nand3_1 | 0.3 | 0.42 | 0.42 | 0.15 |" in text
    assert (tmp_path / "nand3.svg").read_text().startswith("<svg")
    with pytest.raises(SizingError):
        report.write(["nand3"], tmp_path, tmp_path / "sizing.md", drawn=lambda kind: bench.Size(0.3, 0.56, 0.42, 0.15))


def test_the_first_extracted_size_that_holds_is_drawn():
    best, second = bench.Size(0.3, 0.42, 0.42, 0.15), bench.Size(0.42, 0.42, 0.42, 0.15)
    candidates = [point(best, typical=figures(leak=5e-12)), point(second, typical=figures(leak=6e-12))]
    found = study.points(extracted_rows((best, 171e-15), (second, 169e-15)), "nand3", lambda kind, size: True)
    tried, final = report.held(candidates, found)
    assert [item.size for item in tried] == [best, second] and final.size == second
    found = study.points(extracted_rows((best, 169e-15), (second, 169e-15)), "nand3", lambda kind, size: True)
    with pytest.raises(SizingError):
        report.held(candidates, found)
    found = study.points(extracted_rows((best, 171e-15)), "nand3", lambda kind, size: True)
    with pytest.raises(SizingError):
        report.held(candidates, found)


def test_plot_refuses_a_figure_it_cannot_place(tmp_path):
    zero = point(typical=figures(energy=0.0))
    with pytest.raises(SizingError):
        report.plot([zero], zero, tmp_path / "plot.svg")
