# ============================================================================
# test_characterise_receivers.py    receiver capacitance against a direct run
# ============================================================================

import pytest

from tidy_margins.characterise import corners, liberty, spice
from tests.conftest import ROOT, extracted

CORNER = "typ_1p20V_25C"
CELL   = "sg13g2_nand3_1"
SLEW   = 0.06          # ns, a slew index of the library
STEP   = 0.1e-12       # s, greatest time step of the direct run


def kit_library():
    path = ROOT / "build" / "lib" / f"kit_{CORNER}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make lib")
    return liberty.read(path)


def direct_c2(folder, model, load, rising):
    """C2 of pin A (pF) from a deck of its own: the library's driver edge into A with B and C
    high, the charge into A integrated in Python between the times at which A passes 50%
    and 80% of its swing, over 0.3 of the swing."""
    corner = corners.find(CORNER)
    vdd = corner.vdd
    pin = model.cell(CELL).pin("A")
    name = pin.driver_waveform_rise if rising else pin.driver_waveform_fall
    points = model.waveform(name).points(SLEW)
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    lead = 0.1e-9
    pwl = " ".join(f"{lead + time * 1e-9:.9e} {start + (end - start) * share:.6f}" for time, share in points)
    ports = spice.subckt_ports(extracted(CELL), CELL)
    nodes = {"A": "a", "B": "vdd", "C": "vdd", "Y": "y", "VDD": "vdd", "VSS": "0"}
    circuit = [f"vdd vdd 0 {vdd:g}",
               f"vin a 0 pwl(0 {start:g} {pwl})",
               f"x1 {' '.join(nodes[port] for port in ports)} {CELL}",
               f"cload y 0 {load * 1e-12:.6e}"]
    stop = lead + points[-1][0] * 1e-9 + 0.3e-9
    control = [f"tran {STEP:g} {stop:.6e} 0 {STEP:g}",
               "set wr_singlescale", "option numdgt=12",
               "wrdata wave.txt v(a) i(vin)",
               *spice.measure("ends", "1")]
    spice.run(folder, f"{CELL} pin A, direct C2", corner, [extracted(CELL)], circuit, control, ["ends"])
    rows = [[float(word) for word in line.split()] for line in (folder / "wave.txt").read_text().splitlines()
            if line.strip()]
    assert len(rows) > 100 and all(len(row) == 3 for row in rows)

    def crossing(share):
        level = start + (end - start) * share
        for (t0, v0, _), (t1, v1, _) in zip(rows, rows[1:]):
            if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
                return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        raise AssertionError(f"A never passes {share:.0%} of its swing")

    first, last = crossing(0.5), crossing(0.8)
    charge = 0.0
    for (t0, _, i0), (t1, _, i1) in zip(rows, rows[1:]):
        low, high = max(t0, first), min(t1, last)
        if high > low:
            at = [i0 + (i1 - i0) * (time - t0) / (t1 - t0) for time in (low, high)]
            charge += (at[0] + at[1]) / 2 * (high - low)
    # The source delivers the charge, which ngspice reads as a negative current
    return -charge / (0.3 * (end - start)) * 1e12


@pytest.mark.parametrize("load", [0.004, 0.0])
def test_c2_of_nand3_pin_a_against_a_direct_run(tmp_path, load):
    model = kit_library()
    timing = next(item for item in model.cell(CELL).pin("Y").timings if item.related_pin == "A")
    found = {}
    for rising, edge in ((True, "rise"), (False, "fall")):
        direct = direct_c2(tmp_path / edge, model, load, rising)
        table = timing.tables[liberty.receiver_table(2, edge)].lookup(SLEW, load)
        assert table == pytest.approx(direct, rel=0.05), f"C2 {edge} at {load} pF: {table:.4g} pF against {direct:.4g}"
        found[edge] = direct
    # The two edges lie far enough apart that a table keyed by the output edge would fail
    assert abs(found["rise"] - found["fall"]) > 0.12 * max(found.values()), found


def test_both_side_states_of_the_xor_read_apart():
    # Design review D28: pin B's C2 depends on A, so each side state has a group of its own
    groups = {(item.related_pin, item.when): item for item in kit_library().cell("sg13g2_xor2_1").pin("X").timings}
    assert set(groups) == {("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")}
    assert (groups["B", "!A"].timing_sense, groups["B", "A"].timing_sense) == ("positive_unate", "negative_unate")
    low, high = (groups["B", state].tables["receiver_capacitance2_rise"].lookup(SLEW, 0.0031) for state in ("!A", "A"))
    assert low > 1.15 * high, f"C2 rising of B: {low:.4g} pF with A low, {high:.4g} pF with A high"
