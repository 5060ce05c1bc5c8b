# ============================================================================
# test_monitor_waveform.py    a stage driven by a ramp against a real edge
# ============================================================================

import pytest

from tidy_margins.characterise import corners, liberty, spice
from tidy_margins.monitor import predict, study
from tests.conftest import ROOT, extracted

# The fast corner, where the 1X chains' slews are shortest
CORNER = "fast_1p32V_m40C"
WIRE   = 0.5e-15       # F on every inverter output
STAGES = 6


def inverters(first, last, source):
    """sg13g2_inv_1 from net n{first} to n{last}, each output with a short wire; stage five's
    input current passes through vsense."""
    lines = [source, "vsense n4 n4_in 0"]
    for stage in range(first + 1, last + 1):
        into = "n4_in" if stage == 5 else f"n{stage - 1}"
        lines += [f"x{stage} n{stage} {into} vdd 0 sg13g2_inv_1", f"c{stage} n{stage} 0 {WIRE:g}"]
    return lines


def stage_four(folder, source, first, charge=False):
    """Slew (20% to 80%) of n3 falling and delay from n3 to n4, with n{first} driven by source;
    with charge, also the charge into stage five until n4 crosses 50%."""
    corner = corners.find(CORNER, study.LIMITS)
    vdd = corner.vdd
    control = ["tran 0.1p 600p",
               f"meas tran s20 when v(n3)={0.8 * vdd:g} fall=1",
               f"meas tran s80 when v(n3)={0.2 * vdd:g} fall=1",
               f"meas tran t3 when v(n3)={0.5 * vdd:g} fall=1",
               f"meas tran t4 when v(n4)={0.5 * vdd:g} rise=1",
               *spice.measure("slew", "s80 - s20"),
               *spice.measure("delay", "t4 - t3")]
    names = ["slew", "delay"]
    if charge:
        control += ["meas tran drawn integ i(vsense) from=0 to=t4", *spice.measure("charge", "drawn")]
        names.append("charge")
    circuit = [f"vdd vdd 0 {vdd:g}", *inverters(first, STAGES, source)]
    values = spice.run(folder, "stage four of an inverter chain", corner, [extracted("sg13g2_inv_1")],
                       circuit, control, names)
    return tuple(values[name] for name in names)


def test_a_ramp_drives_a_light_stage_faster_than_a_real_edge(tmp_path):
    # In a chain of sg13g2_inv_1, stage four sees the edge of stage three; the same stage driven
    # by a straight ramp of that 20% to 80% slew switches about 8% sooner. This is why the tables
    # are characterised with inverter edges, not ramps.
    vdd = corners.find(CORNER, study.LIMITS).vdd
    slew, real = stage_four(tmp_path / "chain", f"vin n0 0 pwl(0 0 100p 0 160p {vdd:g})", 0)
    ramp = slew / 0.6
    _, ramped = stage_four(tmp_path / "ramp", f"vin n3 0 pwl(0 {vdd:g} 100p {vdd:g} {100e-12 + ramp:.6e} 0)", 3)
    assert 8e-12 < slew < 20e-12
    assert 0.05 <= (real - ramped) / real <= 0.12, f"{real:.4g} s after a real edge, {ramped:.4g} s after a ramp"


# ----------------------------------------------------------------------------
# The same stage predicted from tables characterised with real edges
# ----------------------------------------------------------------------------

def kit_inverter():
    """sg13g2_inv_1 of the project's fast characterisation: its cell_rise and pin capacitance (pF)."""
    cell = kit_cell()
    return cell.pin("Y").timings[0].tables["cell_rise"], cell.pin("A").capacitance


def kit_cell():
    path = ROOT / "build" / "lib" / f"kit_{CORNER}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make lib")
    return liberty.read(path).cell("sg13g2_inv_1")


def predicted(table, slew, load):
    """The chain predictor's lookup, which reaches linearly past the grid (ns, pF)."""
    return predict.bilinear(table.index_1, table.index_2, table.values, slew, load)


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    vdd = corners.find(CORNER, study.LIMITS).vdd
    return stage_four(tmp_path_factory.mktemp("chain"), f"vin n0 0 pwl(0 0 100p 0 160p {vdd:g})", 0, charge=True)


# Delays are compared in ps with abs=0, because pytest.approx's default absolute
# tolerance of 1e-12 is 6% of a delay in seconds here
EDGE_SHAPE = ("listed miss: with the 10 ps slew index stage four is predicted at 16.42 ps against 16.81 ps "
              "simulated, 2.3% fast; at typ_1p20V_25C the stage bench finds the table's driver edge at the "
              "recorded slew driving a 1X inverter stage 2.6% to 4.0% sooner than its chain edge (design review "
              "C7); the check had passed at 2.3% only through pytest.approx's default absolute tolerance")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=EDGE_SHAPE)
def test_real_edge_tables_predict_stage_four_at_its_simulated_load(chain):
    # The load is what the stage drives in the chain up to its own 50% point: the wire and the
    # charge that stage five draws by then, over half the swing
    slew, delay, charge = chain
    vdd = corners.find(CORNER, study.LIMITS).vdd
    table, _ = kit_inverter()
    load = WIRE * 1e12 + charge / (0.5 * vdd) * 1e12
    assert predicted(table, slew * 1e9, load) * 1e3 == pytest.approx(delay * 1e12, rel=0.02, abs=0)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: stage five's Liberty pin capacitance (its charge over the whole swing) "
                          "is half as large again as what it draws before stage four's output crosses 50%, "
                          "so the real-edge tables predict stage four 13% slow with it")
def test_real_edge_tables_predict_stage_four_at_its_liberty_load(chain):
    slew, delay, _ = chain
    table, capacitance = kit_inverter()
    assert predicted(table, slew * 1e9, WIRE * 1e12 + capacitance) * 1e3 == pytest.approx(delay * 1e12, rel=0.02,
                                                                                         abs=0)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=EDGE_SHAPE)
def test_real_edge_tables_predict_stage_four_at_the_next_stage_c1(chain):
    # Design review C6 turned round: the effective column's load of n4 is the wire and stage
    # five's C1 from its receiver tables, at n4's slew, which is passed through the wire and
    # stage five's C2 until it settles. Stage five's own output load is its wire and stage
    # six's pin capacitance for a falling n5.
    slew, delay, _ = chain
    cell = kit_cell()
    tables = cell.pin("Y").timings[0].tables
    wire = WIRE * 1e12
    output_load = wire + cell.pin("A").fall_capacitance
    into = slew * 1e9
    net_slew = into
    for _ in range(predict.SLEW_PASSES):
        c2 = predicted(tables["receiver_capacitance2_rise"], net_slew, output_load)
        found = predicted(tables["rise_transition"], into, wire + c2)
        settled, net_slew = abs(found - net_slew) < predict.SLEW_CONVERGED, found
        if settled:
            break
    else:
        pytest.fail("the slew of n4 did not settle")
    c1 = predicted(tables["receiver_capacitance1_rise"], net_slew, output_load)
    assert c1 < cell.pin("A").capacitance
    assert predicted(tables["cell_rise"], into, wire + c1) * 1e3 == pytest.approx(delay * 1e12, rel=0.02, abs=0)
