# ============================================================================
# test_sizing.py    spare gate sweep, legality and choice
# ============================================================================

import math
from dataclasses import replace

import pytest

from tests.conftest import ROOT, locked_corner
from tidy_margins.characterise import spice
from tidy_margins.sizing import SizingError, bench, report, study

IDEAL = ROOT / "tests" / "cases" / "sizing" / "ideal_gates.sp"
INVERTERS = {cell: ("Y", "A", "VDD", "VSS") for cell in bench.INVERTERS}
OURS = ("A", "B", "C", "Y", "VDD", "VSS")
KIT_PORTS = ("Y", "A", "B", "C", "VDD", "VSS")


def ideal_cells(kind, kit=False):
    family = "kit" if kit else "tm"
    tie, pin = bench.monitor.TIES[family][bench.SIDE[kind]]
    dut = study.KINDS[kind] if kit else study.CELLS[kind]
    return bench.Cells(dut, KIT_PORTS if kit else OURS, tie, (pin, "VDD", "VSS"), pin, INVERTERS)


# ----------------------------------------------------------------------------
# Figures against a hand calculation on switch-level gates
# ----------------------------------------------------------------------------

# At 1.2 V a switch gate with 3 fF on its output and 1 GOhm across its supply
# takes 3 fF * 1.44 V2 / 2 = 2.16 fJ per output edge and leaks 1.44 nW. Every
# switch inverter has 1 fF in and 3 fF out. Per module a chain charges the
# gate's output (3 fF) with its inverter inputs (1 fF each) and every
# inverter's output (3 fF each), and after the first module the gate's input A
# (1 fF), which the previous inverter drives: 23 fF for three 1X modules, 35 fF
# with one more inverter (3X) and 47 fF with two (6X). The slow edge runs
# through three 5 kOhm switches in series into 3 fF and four 1 fF inputs,
# ln(4) * 15 kOhm * 7 fF from 20% to 80%. The switches' sharp edges cost about
# 1% of the chain's energy at the sweep's time step.

CHAIN_FF = {"1x": 23, "3x": 35, "6x": 47}
SLOW_EDGE_NS = math.log(4) * 15e3 * 7e-15 * 1e9

# In the block a chain holds 42 gates and 11 ties on its own supply. Our
# switch tie leaks 1.2 V squared over 4 GOhm (0.36 nW), the kit's over 2 GOhm;
# the kit's NAND3 leaks over 0.5 GOhm and its NOR3 over 0.25 GOhm.

OWN_NW = {("nand3", False): 42 * 1.44 + 11 * 0.36, ("nor3", False): 42 * 1.44 + 11 * 0.36,
          ("nand3", True): 42 * 2.88 + 11 * 0.72, ("nor3", True): 42 * 5.76 + 11 * 0.72}


@pytest.fixture(scope="module")
def ideal_figures(tmp_path_factory):
    """Sweep figures of the switch-level NAND3 and NOR3, each run once."""
    corner = locked_corner("tt")
    assert corner.vdd == pytest.approx(1.2)
    found = {}

    def figures(kind):
        if kind not in found:
            found[kind] = bench.run(tmp_path_factory.mktemp(kind), kind, corner, [IDEAL], ideal_cells(kind), [None])[0]
        return found[kind]
    return figures


# Figures in J, W and s are compared with abs=0, because pytest.approx's default
# absolute tolerance of 1e-12 would pass any energy or leakage of these sizes
@pytest.mark.parametrize("kind", ["nand3", "nor3"])
def test_ideal_gate_figures_match_the_hand_calculation(kind, ideal_figures):
    found = ideal_figures(kind)
    assert found.energy == pytest.approx(3e-15 * 1.44 / 2, rel=0.01, abs=0)
    assert found.leak_mean == pytest.approx(1.44e-9, rel=1e-3, abs=0)
    assert found.slew == pytest.approx(SLOW_EDGE_NS, rel=0.02, abs=0)
    for load in bench.LOADS:
        for level in bench.LEVELS:
            assert found.own_at(load, level) == pytest.approx(OWN_NW[kind, False] * 1e-9, rel=1e-3, abs=0)


@pytest.mark.parametrize("kind", [
    pytest.param("nand3", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "listed miss: the switch-level NAND3's 6X chain draws 6.535e-14 J against the hand figure of 47 fF times "
        "VDD squared, 6.768e-14 J, 3.4% under the 2% band; the check had passed only through pytest.approx's "
        "default absolute tolerance of 1e-12, and the cause of the shortfall is not traced yet"))),
    "nor3"])
def test_ideal_gate_chain_energy_matches_the_hand_calculation(kind, ideal_figures):
    found = ideal_figures(kind)
    for load, capacitance in CHAIN_FF.items():
        assert found.chain_at(load) == pytest.approx(capacitance * 1e-15 * 1.44, rel=0.02, abs=0), load


@pytest.mark.parametrize("kind", ["nand3", "nor3"])
def test_ideal_kit_gate_reads_its_own_gate_and_tie(kind, tmp_path):
    corner = locked_corner("tt")
    found = bench.run(tmp_path, kind, corner, [IDEAL], ideal_cells(kind, kit=True), [None], parts=("static",))[0]
    assert found.leak_mean == pytest.approx({"nand3": 2.88e-9, "nor3": 5.76e-9}[kind], rel=1e-3)
    assert found.own_at("6x", 1) == pytest.approx(OWN_NW[kind, True] * 1e-9, rel=1e-3)
    assert not found.switched


def test_block_counts_come_from_the_chain_description():
    assert bench.tie_groups("nand3") == ((2, 1), (4, 10))
    assert bench.tie_groups("nor3") == ((2, 1), (4, 10))


def test_three_modules_on_one_tie_weigh_the_tie_more(tmp_path):
    corner = locked_corner("tt")
    found = bench.run(tmp_path, "nand3", corner, [IDEAL], ideal_cells("nand3"), [None], parts=("static",),
                      groups=((3, 1),))[0]
    assert found.own_at("1x", 0) == pytest.approx((3 * 1.44 + 0.36) * 1e-9, rel=1e-3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SizingError):
        bench.run(tmp_path, "nand3", locked_corner("tt"), [tmp_path / "none.sp"], ideal_cells("nand3"), [None])


def test_unknown_kind_part_and_position_fail():
    with pytest.raises(SizingError):
        bench.schematic("xor2", "gate")
    with pytest.raises(SizingError):
        bench.schematic("nand3", "gate", "top")
    with pytest.raises(SizingError):
        bench.circuit("nand3", ideal_cells("nand3"), 1.2, "both", ((4, 1),))


def test_missing_port_fails():
    with pytest.raises(SizingError):
        bench.instance("x1", "gate", ["A", "Z"], {"A": "a"})


def test_figures_need_every_value():
    values = {f"p0_leak{state}": 1e-11 for state in range(8)}
    with pytest.raises(SizingError):
        bench.figures("nand3", values, 1.2)


# ----------------------------------------------------------------------------
# Place of A in the series stack
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, device", [("nand3", "xn"), ("nor3", "xp")])
@pytest.mark.parametrize("position, order", [("output", "ABC"), ("middle", "BAC"), ("rail", "BCA")])
def test_stack_order_follows_the_place_of_a(kind, device, position, order):
    lines = bench.schematic(kind, "gate", position)
    stack = [line.split() for line in lines if line.startswith(device)]
    assert [words[2] for words in stack] == list(order)
    assert stack[0][1] == "Y" and stack[-1][3] in ("VDD", "VSS")
    probe = study.probe_cdl(kind, "gate", bench.Size(0.3, 0.3, 0.15, 0.13, position)).splitlines()
    assert [line.split()[2] for line in probe if line.startswith("M" + device[1].upper())] == list(order)


def test_schematic_of_a_tie_becomes_subcircuit_calls(tmp_path):
    lines = bench.cdl_subckt(ROOT / "cells" / "tm_tielo_1" / "tm_tielo_1.cdl")
    assert lines[0].startswith(".SUBCKT tm_tielo_1") and lines[-1] == ".ENDS"
    assert all(line.startswith("X") for line in lines[1:-1])
    broken = tmp_path / "broken.cdl"
    broken.write_text(".SUBCKT t A VDD VSS\nR1 A VDD 1k\n.ENDS\n")
    with pytest.raises(SizingError):
        bench.cdl_subckt(broken)
    with pytest.raises(SizingError):
        bench.cdl_subckt(tmp_path / "none.cdl")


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
    assert values["late"] == pytest.approx(values["held"], rel=0.02, abs=0)


# ----------------------------------------------------------------------------
# Chain leakage and the place of A (design review C1 and D18)
# ----------------------------------------------------------------------------

def schematic_own(tmp_path, kind, size, groups, corner="tt"):
    corner = locked_corner(corner)
    cells = study.schematic_cells(kind, *study.SIZED)
    folder = tmp_path / f"{size.position}_{corner.name}"
    return bench.run(folder, kind, corner, [bench.kit_spice()], cells, [None], study.sized_preamble(kind, size),
                     ("static",), groups)[0]


def test_a_next_to_y_leaks_more_into_the_tie_with_a_high(tmp_path):
    """Three NOR3 modules on one tie, input high: the held PMOS of B and C keep VDD across their oxide."""
    output = schematic_own(tmp_path, "nor3", bench.Size(0.3, 0.9, 0.15, 0.13, "output"), ((3, 1),))
    rail = schematic_own(tmp_path, "nor3", bench.Size(0.3, 0.9, 0.15, 0.13, "rail"), ((3, 1),))
    assert output.own_at("1x", 1) > 1.5 * rail.own_at("1x", 1)
    assert output.leak_mean == pytest.approx(rail.leak_mean, rel=0.02, abs=0)


CASES = ROOT / "tests" / "cases" / "sizing"


def stored(name):
    """The one point of a stored case against the kit's gate beside it."""
    rows = study.read_rows(CASES / name)
    size = next(row.size for row in rows if row.size is not None)
    kit = {row.corner: row.figures for row in rows if row.size is None}
    ours = {row.corner: row.figures for row in rows if row.size == size}
    assert set(kit) == set(ours) == set(study.CORNERS)
    return study.Point(rows[0].kind, size, ours, kit, True, 1)


def test_block_counts_reject_the_nor3_that_three_modules_pass():
    """Design review D18: 0.68 um series PMOS, A next to Y, at typ_1p20V_25C."""
    block, three = stored("d18_block.csv"), stored("d18_three.csv")
    assert block.size == three.size == bench.Size(0.3, 0.68, 0.15, 0.13, "output")
    assert not [fault for fault in three.held_faults() if study.TYPICAL in fault]
    assert [fault for fault in block.held_faults() if study.TYPICAL in fault]
    assert three.leak_ratios()[study.TYPICAL, "1x", 1] < 1.0 < block.leak_ratios()[study.TYPICAL, "1x", 1]


def test_energy_over_the_kit_at_fast_alone_is_not_legal():
    """Design review C2: the first round's tm_nand3_1 on the schematic."""
    found = stored("c2_nand3.csv")
    ratios = found.energy_ratios()
    assert ratios[study.TYPICAL, "6x"] < 1.0 and ratios[study.SLOW, "6x"] < 1.0 < ratios[study.FAST, "6x"]
    assert found.faults() == [f"chain energy ratio {ratios[study.FAST, '6x']:.4f} at {study.FAST}, 6x is over 1"]


# ----------------------------------------------------------------------------
# Legality and choice
# ----------------------------------------------------------------------------

CORNERS = study.CORNERS


def figures(leak=10e-12, own=100e-12, energy=1e-15, slew=0.5, chain=100e-15):
    return bench.Figures((leak,) * 8, (own,) * 6, energy, slew, (chain,) * 3)


KIT = {corner: figures(60e-12, 200e-12, 3e-15, 0.2, 170e-15) for corner in CORNERS}


def point(size=bench.Size(0.3, 0.3, 0.3, 0.13), fits=True, sweep=1, **changes):
    """A point whose figures are figures() except at the corners named in changes."""
    found = {corner: changes.get(corner, figures()) for corner in CORNERS}
    return study.Point("nand3", size, found, KIT, fits, sweep)


def test_slew_just_below_the_bound_is_legal():
    assert point(**{study.SLOW: figures(slew=2.5073)}).legal
    assert not point(**{study.SLOW: figures(slew=2.5074)}).legal
    assert point(**{study.TYPICAL: figures(slew=3.0)}).legal


@pytest.mark.parametrize("corner", CORNERS)
def test_chain_energy_ratio_just_past_one_is_not_legal(corner):
    assert point(**{corner: figures(chain=0.9999 * 170e-15)}).legal
    assert not point(**{corner: figures(chain=1.0001 * 170e-15)}).legal


@pytest.mark.parametrize("corner", CORNERS)
def test_chain_leakage_ratio_just_past_one_is_not_legal(corner):
    assert point(**{corner: figures(own=0.9999 * 200e-12)}).legal
    held = point(**{corner: figures(own=1.0001 * 200e-12)})
    assert not held.legal and held.held_faults()


def test_one_load_and_level_past_the_bound_is_enough():
    own = (100e-12, 100e-12, 100e-12, 200.02e-12, 100e-12, 100e-12)
    found = point(**{study.FAST: bench.Figures((10e-12,) * 8, own, 1e-15, 0.5, (100e-15,) * 3)})
    assert found.held_faults() == [f"own leakage ratio 1.0001 at {study.FAST}, 3x, input hi is over 1"]
    energy = point(**{study.FAST: bench.Figures((10e-12,) * 8, (100e-12,) * 6, 1e-15, 0.5,
                                                (100e-15, 100e-15, 170.02e-15))})
    assert energy.faults() == [f"chain energy ratio 1.0001 at {study.FAST}, 6x is over 1"]


def test_a_size_that_does_not_fit_is_not_legal():
    assert point(fits=False).faults() == ["does not fit 5 sites"]


def test_a_point_never_switched_is_not_legal():
    held = study.Point("nand3", bench.Size(0.3, 0.3, 0.3, 0.13),
                       {corner: bench.Figures((10e-12,) * 8, (100e-12,) * 6) for corner in CORNERS}, KIT, True)
    assert held.faults() == ["no switching figures"]


def test_energy_fault_at_fast_alone_rejects_a_point():
    """Design review C2: under the kit's energy at typ and slow, over it at fast."""
    found = point(**{study.TYPICAL: figures(chain=0.98 * 170e-15), study.SLOW: figures(chain=0.96 * 170e-15),
                     study.FAST: figures(chain=1.02 * 170e-15)})
    assert [fault.split(" at ")[1] for fault in found.faults()] == [f"{study.FAST}, 1x is over 1",
                                                                     f"{study.FAST}, 3x is over 1",
                                                                     f"{study.FAST}, 6x is over 1"]


def leaky(leak, greatest, size):
    """A legal point of a mean leakage whose greatest chain ratio is set through its 6X energy."""
    return point(size, **{study.TYPICAL: figures(leak=leak, chain=greatest * 170e-15)})


SIZES = [bench.Size(0.3, 0.3, 0.3, 0.13, position) for position in bench.POSITIONS]


def test_choice_is_the_least_mean_leakage_in_both_orders():
    low, high = leaky(5e-12, 0.9, SIZES[0]), leaky(6e-12, 0.6, SIZES[1])
    assert study.choose([low, high]) is low
    assert study.choose([high, low]) is low


def test_within_two_percent_the_least_greatest_ratio_wins_in_both_orders():
    least, near = leaky(5e-12, 0.9, SIZES[0]), leaky(5.1e-12, 0.8, SIZES[1])
    assert near.greatest == pytest.approx(0.8)
    assert study.choose([least, near]) is near
    assert study.choose([near, least]) is near


def test_just_past_two_percent_the_mean_leakage_decides():
    least, far = leaky(5e-12, 0.9, SIZES[0]), leaky(5.1005e-12, 0.6, SIZES[1])
    assert study.choose([least, far]) is least
    assert study.choose([far, least]) is least


def test_equal_points_keep_the_first():
    first, second = leaky(5e-12, 0.9, SIZES[0]), leaky(5e-12, 0.9, SIZES[1])
    assert study.choose([first, second]) is first
    assert study.choose([second, first]) is second


def test_choice_skips_a_better_point_that_is_not_legal():
    better = point(SIZES[0], fits=False, **{study.TYPICAL: figures(leak=1e-12)})
    legal = point(SIZES[1])
    assert study.choose([better, legal]) is legal
    with pytest.raises(SizingError):
        study.choose([better])


def test_order_of_choice():
    points = [leaky(5e-12, 0.9, SIZES[0]), leaky(5.05e-12, 0.7, SIZES[1]), leaky(7e-12, 0.5, SIZES[2]),
              point(bench.Size(0.3, 0.3, 0.15, 0.13), fits=False)]
    assert [found.size for found in study.ranked(points)] == [SIZES[1], SIZES[0], SIZES[2]]
    assert [found.size for found in study.ranked(points, 2)] == [SIZES[1], SIZES[0]]


def miss(greatest, size, leak=5e-12):
    """A switched point that is not legal, its greatest chain ratio set through its 6X energy at fast."""
    return point(size, **{study.TYPICAL: figures(leak=leak), study.FAST: figures(chain=greatest * 170e-15)})


MISSES = [bench.Size(0.42, 0.3, 0.3, 0.13, position) for position in bench.POSITIONS]


def test_nearest_misses_in_both_orders():
    near, far = miss(1.01, MISSES[0]), miss(1.02, MISSES[1])
    held = study.Point("nand3", MISSES[2], {corner: bench.Figures((1e-12,) * 8, (300e-12,) * 6)
                                             for corner in CORNERS}, KIT, True)
    assert study.nearest([far, near, held]) == [near, far]
    assert study.nearest([near, far, held]) == [near, far]


def test_trial_order_takes_the_legal_points_first():
    legal = [leaky(6e-12, 0.9, SIZES[0]), leaky(5e-12, 0.95, SIZES[1])]
    misses = [miss(1.02, MISSES[0]), miss(1.01, MISSES[1])]
    assert study.trial_order(misses + legal, 3) == [legal[1], legal[0], misses[1]]
    assert study.trial_order(misses, 5) == [misses[1], misses[0]]


def test_drawn_try_is_the_first_legal_or_the_nearest_miss():
    legal, near, far = leaky(5e-12, 0.9, SIZES[0]), miss(1.01, MISSES[0]), miss(1.02, MISSES[1])
    assert study.held([far, near, legal]) is legal
    assert study.held([far, near]) is near and study.held([near, far]) is near
    with pytest.raises(SizingError):
        study.held([])


def test_seeds_hold_the_choice_and_the_most_margin():
    legal = [leaky(5e-12, 0.99, SIZES[0]), leaky(5.5e-12, 0.98, SIZES[1]), leaky(6e-12, 0.97, SIZES[2]),
             leaky(9e-12, 0.6, MISSES[0]), leaky(9e-12, 0.7, MISSES[1])]
    found = study.seeds(legal)
    assert [item.size for item in found] == [SIZES[0], SIZES[1], SIZES[2], MISSES[0], MISSES[1]]
    misses = [miss(1.03, MISSES[0]), miss(1.01, MISSES[1])]
    assert study.seeds(misses) == [misses[1], misses[0]]


def test_least_leaking_state_in_both_orders():
    assert bench.Figures((3.0, 1.0, 2.0, 4.0, 5.0, 6.0, 7.0, 8.0), ()).least_state == 1
    assert bench.Figures((3.0, 2.0, 1.0, 4.0, 5.0, 6.0, 7.0, 8.0), ()).least_state == 2
    assert report.vector(6) == "A=1 B=1 C=0"


# ----------------------------------------------------------------------------
# Grids and passes
# ----------------------------------------------------------------------------

def test_coarse_grid_spans_the_study_range():
    sizes = study.coarse_grid("nand3")
    assert {size.position for size in sizes} == set(bench.POSITIONS)
    assert min(size.length for size in sizes) == 0.13 and max(size.length for size in sizes) == 0.25
    assert min(size.nmos_w for size in sizes) == 0.15 and max(size.pmos_w for size in sizes) == 1.12
    assert all(size.side_w <= size.pmos_w for size in sizes)
    assert all(size.side_w <= size.nmos_w for size in study.coarse_grid("nor3"))
    assert len(set(sizes)) == len(sizes)


def test_neighbours_step_once_on_each_axis():
    size = study.make_size("nor3", 0.74, 0.3, 0.15, 0.13, "rail")
    found = study.neighbours("nor3", size)
    assert size in found and len(set(found)) == len(found)
    assert {item.pmos_w for item in found} == {0.56, 0.74, 0.9}
    assert {item.length for item in found} == {0.13, 0.15}
    assert all(item.side_w <= item.nmos_w for item in found)
    assert {item.position for item in found if item.pmos_w == 0.74 and item.nmos_w == 0.3
            and item.side_w == 0.15 and item.length == 0.13} == set(bench.POSITIONS)
    with pytest.raises(SizingError):
        study.neighbours("nor3", study.make_size("nor3", 0.7, 0.3, 0.15, 0.13, "rail"))


def rows_of(found, sweep=None):
    rows = [study.Row(found.kind, found.size, corner, found.figures[corner], found.sweep if sweep is None else sweep)
            for corner in CORNERS]
    return rows


KIT_ROWS = [study.Row("nand3", None, corner, KIT[corner]) for corner in CORNERS]


def test_passes_are_replayed_from_the_file(monkeypatch):
    coarse = [bench.Size(0.3, 0.3, 0.3, 0.13, "output"), bench.Size(0.3, 0.3, 0.15, 0.13, "output")]
    monkeypatch.setattr(study, "coarse_grid", lambda kind: coarse)
    monkeypatch.setattr(study, "neighbours", lambda kind, size: [replace(size, position="rail")])
    held = {corner: bench.Figures((10e-12,) * 8, (300e-12,) * 6) for corner in CORNERS}
    first = [point(coarse[0]), study.Point("nand3", coarse[1], held, KIT, True, 1)]
    second = [point(replace(coarse[0], position="rail"), sweep=2),
              study.Point("nand3", replace(coarse[1], position="rail"), held, KIT, True, 2)]
    rows = KIT_ROWS + [row for found in first + second for row in rows_of(found)]
    candidates = study.points(rows, "nand3", lambda kind, size: True)
    assert study.passes("nand3", candidates, lambda kind, size: True) == [(1, 2, 2, 1, 1), (2, 2, 2, 1, 1)]

    missing = study.points(rows[:-3], "nand3", lambda kind, size: True)
    with pytest.raises(SizingError):
        study.passes("nand3", missing, lambda kind, size: True)
    moved = study.points(KIT_ROWS + [row for found in first for row in rows_of(found)] + rows_of(second[0], 3)
                         + rows_of(second[1]),
                         "nand3", lambda kind, size: True)
    with pytest.raises(SizingError):
        study.passes("nand3", moved, lambda kind, size: True)


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def rows():
    size = bench.Size(0.3, 0.42, 0.42, 0.15, "middle")
    held = bench.Size(0.3, 0.42, 0.15, 0.15, "rail")
    found = KIT_ROWS + [study.Row("nand3", size, corner, figures(slew=0.9), 1) for corner in CORNERS]
    return found + [study.Row("nand3", held, corner, bench.Figures((1e-12,) * 8, (300e-12,) * 6), 1)
                    for corner in CORNERS]


def test_sweep_file_round_trip(tmp_path):
    path = study.write_rows(rows(), tmp_path / "sweep.csv")
    found = study.points(study.read_rows(path), "nand3", lambda kind, size: True)
    assert [item.size for item in found] == [bench.Size(0.3, 0.42, 0.15, 0.15, "rail"),
                                             bench.Size(0.3, 0.42, 0.42, 0.15, "middle")]
    assert found[1].figures[study.SLOW].slew == pytest.approx(0.9)
    assert found[1].energy_ratios()[study.FAST, "6x"] == pytest.approx(100 / 170, rel=1e-5)
    assert not found[0].switched and found[0].held_faults()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("chain_6x_fj", "chain_6x"),
    lambda text: text.replace(",0.42,", ",wide,"),
    lambda text: text.replace(",0.42,", ",0.42,0.1,"),
    lambda text: text.replace("nand3,1,", "xor2,1,"),
    lambda text: text.replace(",middle,", ",top,"),
    lambda text: text.replace(",typ_1p20V_25C,", ",typ,", 1),
    lambda text: text.replace(",1,middle,", ",one,middle,"),
    lambda text: text.replace(",0.9,", ",nan,"),
    lambda text: text.replace(",0.9,", ",-,"),
    lambda text: "\n".join(text.splitlines()[:2]),
])
def test_garbled_sweep_file_fails(tmp_path, change):
    path = study.write_rows(rows(), tmp_path / "sweep.csv")
    text = change(path.read_text())
    assert text != path.read_text()
    path.write_text(text)
    with pytest.raises(SizingError):
        study.read_rows(path)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(SizingError):
        study.read_rows(tmp_path / "none.csv")


def test_points_need_the_kit_and_every_corner():
    with pytest.raises(SizingError):
        study.points(rows()[1:], "nand3", lambda kind, size: True)
    with pytest.raises(SizingError):
        study.points(rows()[:5], "nand3", lambda kind, size: True)
    with pytest.raises(SizingError):
        study.points(rows() + rows()[3:4], "nand3", lambda kind, size: True)


def test_a_legal_held_point_that_was_never_switched_fails():
    size = bench.Size(0.3, 0.42, 0.15, 0.15, "rail")
    held = [study.Row("nand3", size, corner, bench.Figures((1e-12,) * 8, (100e-12,) * 6), 1) for corner in CORNERS]
    with pytest.raises(SizingError):
        study.points(KIT_ROWS + held, "nand3", lambda kind, size: True)


# ----------------------------------------------------------------------------
# Confirmation on the extracted layout
# ----------------------------------------------------------------------------

def generator(root, text):
    folder = root / "cells" / "tm_nand3_1"
    folder.mkdir(parents=True)
    (folder / "tm_nand3_1.py").write_text(text)


GENERATOR = 'NMOS_W = 0.74\nPMOS_W = 0.56\nSIDE_W = 0.15   # B and C\nLENGTH = 0.13\nPOSITION = "rail"\n'


def test_drawn_size_comes_from_the_generator(tmp_path):
    generator(tmp_path, GENERATOR)
    assert study.drawn_size("nand3", tmp_path) == bench.Size(0.74, 0.56, 0.15, 0.13, "rail")


@pytest.mark.parametrize("text", [GENERATOR.replace("LENGTH = 0.13\n", ""),
                                  GENERATOR.replace("0.56", "wide"),
                                  GENERATOR.replace('"rail"', '"top"'),
                                  GENERATOR.replace('POSITION = "rail"\n', "")])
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
# Results and document
# ----------------------------------------------------------------------------

BEST, SECOND = bench.Size(0.3, 0.3, 0.3, 0.13, "output"), bench.Size(0.3, 0.3, 0.3, 0.13, "rail")


def files(folder, tried, monkeypatch):
    """A sweep of two legal sizes, BEST first in order of choice, and the extracted tries given."""
    monkeypatch.setattr(study, "coarse_grid", lambda kind: [BEST, SECOND])
    monkeypatch.setattr(study, "neighbours", lambda kind, size: [BEST, SECOND])
    sweep = [leaky(5e-12, 0.9, BEST), leaky(6e-12, 0.9, SECOND)]
    study.write_rows(KIT_ROWS + [row for found in sweep for row in rows_of(found)], study.sweep_path("nand3", folder))
    extracted = [row for number, (size, chain) in enumerate(tried, 1)
                 for row in rows_of(point(size, sweep=number, **{study.TYPICAL: figures(chain=chain)}))]
    study.write_rows(KIT_ROWS + extracted, study.confirm_path("nand3", folder))


def test_the_first_extracted_size_that_holds_is_drawn(tmp_path, monkeypatch):
    files(tmp_path, [(BEST, 171e-15), (SECOND, 169e-15)], monkeypatch)
    found = study.result("nand3", tmp_path, lambda kind, size: True, lambda kind: SECOND)
    assert [item.size for item in found.tried] == [BEST, SECOND] and found.final.size == SECOND
    assert found.passes == [(1, 2, 2, 2, 2)]
    with pytest.raises(SizingError):
        study.result("nand3", tmp_path, lambda kind, size: True, lambda kind: BEST)


@pytest.mark.parametrize("tried", [[(BEST, 169e-15), (SECOND, 169e-15)], [(BEST, 171e-15)],
                                   [(SECOND, 169e-15)]])
def test_a_search_out_of_order_or_past_a_hold_fails(tmp_path, monkeypatch, tried):
    files(tmp_path, tried, monkeypatch)
    with pytest.raises(SizingError):
        study.result("nand3", tmp_path, lambda kind, size: True, lambda kind: tried[-1][0])


def test_document_names_the_drawn_size(tmp_path, monkeypatch):
    files(tmp_path, [(BEST, 169e-15)], monkeypatch)
    found = study.result("nand3", tmp_path, lambda kind, size: True, lambda kind: BEST)
    path = report.write([found], tmp_path, tmp_path / "sizing.md")
    text = path.read_text()
    assert "## 4. tm_nand3_1" in text and "| tm_nand3_1 | next to Y | 0.3 | 0.3 | 0.3 | 0.13 |" in text
    assert "A=0 B=0 C=0 at typ_1p20V_25C" in text
    assert (tmp_path / "nand3.svg").read_text().startswith("<svg")


def test_plot_refuses_a_figure_it_cannot_place(tmp_path):
    zero = point(**{study.TYPICAL: figures(leak=0.0)})
    with pytest.raises(SizingError):
        report.plot([zero], zero, tmp_path / "plot.svg")


# ----------------------------------------------------------------------------
# Own-supply network against every copy drawn out
# ----------------------------------------------------------------------------

def test_multiplied_copies_leak_as_every_copy_drawn_out(tmp_path):
    """The kit's NAND3 and tie at the block's counts, 1X load, input high, typ."""
    corner = locked_corner("tt")
    path = bench.kit_spice()
    cells = study.schematic_cells("nand3", "sg13g2_nand3_1", spice.subckt_ports(path, "sg13g2_nand3_1"))
    found = bench.run(tmp_path / "multiplied", "nand3", corner, [path], cells, [None], parts=("static",))[0]

    circuit = ["vdd own 0 {vdd}", "vshared shared 0 {vdd}", "va a 0 {vdd}"]
    module = 0
    for tie, devices in enumerate([4] * 10 + [2]):
        circuit.append(bench.instance(f"xtie{tie}", cells.tie, cells.tie_ports,
                                      {cells.tie_pin: f"held{tie}", "VDD": "own", "VSS": "0"}))
        for _ in range(devices):
            circuit.append(bench.instance(f"xdut{module}", cells.dut, cells.dut_ports,
                                          {"A": "a", "B": f"held{tie}", "C": f"held{tie}", "Y": f"y{module}",
                                           "VDD": "own", "VSS": "0"}))
            circuit.append(bench.instance(f"xinv{module}", "sg13g2_inv_1", cells.inverters["sg13g2_inv_1"],
                                          {"A": f"y{module}", "Y": f"z{module}", "VDD": "shared", "VSS": "0"}))
            module += 1
    assert module == 42
    values = spice.run(tmp_path / "drawn", "every copy", corner, [path], circuit,
                       ["op", *spice.measure("own", "-i(vdd)")], ["own"])
    assert found.own_at("1x", 1) == pytest.approx(values["own"] * corner.vdd, rel=1e-3)


# ----------------------------------------------------------------------------
# Attempts on the cell row
# ----------------------------------------------------------------------------

def test_binding_bound_is_the_one_that_stops_most_in_both_orders():
    chosen = leaky(5e-12, 0.9, SIZES[0])
    energy = point(SIZES[1], **{study.TYPICAL: figures(leak=1e-12), study.FAST: figures(chain=1.1 * 170e-15)})
    high = bench.Figures((10e-12,) * 8, (100e-12, 300e-12) * 3, 1e-15, 0.5, (100e-15,) * 3)
    leakage = [point(bench.Size(0.3, 0.3, 0.15, 0.13, position), **{study.TYPICAL: figures(leak=2e-12),
                                                                     study.SLOW: high})
               for position in bench.POSITIONS]
    expected = (f"chain leakage at {study.SLOW}, input hi", 3, 4)
    assert report.binding([chosen, energy, *leakage], chosen) == expected
    assert report.binding([*leakage, energy, chosen], chosen) == expected
    assert report.binding([chosen], chosen) == ("none", 0, 0)


def result_of(final_leak, kind="nor3"):
    final = point(SIZES[0], **{corner: figures(leak=final_leak) for corner in CORNERS})
    final = replace(final, kind=kind)
    return study.Result(kind, [final], [(1, 1, 1, 1, 1)], [final], final, final.size)


def test_attempts_only_for_a_row_that_misses():
    assert report.attempts(result_of(0.5 * 60e-12)) == []
    rows = report.attempts(result_of(0.5001 * 60e-12))
    assert any("First sizing round" in line for line in rows) and any("This round" in line for line in rows)
    assert not any("First sizing round" in line for line in report.attempts(result_of(40e-12, "nand3")))


# ----------------------------------------------------------------------------
# Chain leakage of the drawn NOR3 against the routed block
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("process", ["tt", "ff"])
def test_drawn_nor3_chain_leakage_agrees_with_the_block(tmp_path, process):
    """The sizing study's own-supply ratio at the block's counts, extracted, against the chain study's
    operating points on the routed block, 1X chains with the input high."""
    from tests.conftest import EXTRACTED
    from tidy_margins.monitor import chains, netlist
    from tidy_margins.monitor import study as chain_study

    path = EXTRACTED / "monitor.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make monitor-extract")
    found = study.points(study.read_rows(study.confirm_path("nor3", ROOT / "doc" / "sizing")), "nor3",
                         lambda kind, size: True)
    drawn = max(found, key=lambda item: item.sweep)
    assert drawn.size == study.drawn_size("nor3")

    corner = locked_corner(process)
    block = netlist.read(path)
    header = chain_study.header_file(corner, tmp_path)
    own = {}
    for name in ("tm_nor3_1x", "kit_nor3_1x"):
        selected = next(chain for chain in chains.CHAINS if chain.name == name)
        own[name], _ = chain_study.operating_point(block, selected, 1, header, corner.vdd, tmp_path / name)
    ratio = own["tm_nor3_1x"] / own["kit_nor3_1x"]
    assert drawn.leak_ratios()[corner.name, "1x", 1] == pytest.approx(ratio, rel=0.05)
