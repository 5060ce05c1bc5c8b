# ============================================================================
# test_characterise_power.py    internal power against a direct run
# ============================================================================

import pytest

from tidy_margins.characterise import liberty, spice
from tests.conftest import ROOT, extracted, locked_corner

CELL    = "tm_nand3_1"
PIN     = "B"
SIDE    = {"A": 1, "C": 1}
LEAD    = 0.1e-9       # s before the input edge
RATE    = 800e-9       # s of window per pF of load, ten times the characteriser's
SETTLED = 1e-4         # of VDD from the rail at the end of the direct run


def committed_library(corner):
    return liberty.read(ROOT / "lib" / f"tidy_margins_{corner.name}.lib")


def direct_rise_energy(folder, model, corner, slew, load):
    """Internal energy (pJ) of Y rising as B falls, from a deck of its own with the library's
    driver edge into B and a window long enough for Y to settle. Two held copies give the DC
    leakage of the states before and after the edge, which is taken off before and after
    the output's 50% point."""
    vdd = corner.vdd
    pin = model.cell(CELL).pin(PIN)
    points = model.waveform(pin.driver_waveform_fall).points(slew)
    pwl = " ".join(f"{LEAD + time * 1e-9:.9e} {vdd * (1 - share):.6f}" for time, share in points)
    stop = LEAD + points[-1][0] * 1e-9 + 2e-9 + RATE * load
    ports = spice.subckt_ports(extracted(CELL), CELL)

    # One supply per copy
    circuit = [f"vhigh high 0 {vdd:g}", f"vin in 0 pwl(0 {vdd:g} {pwl})", f"vlow low 0 0"]
    for copy, level in (("edge", "in"), ("before", "high"), ("after", "low")):
        nodes = {other: "high" for other in SIDE}
        nodes.update({PIN: level, "Y": f"y_{copy}", "VDD": f"supply_{copy}", "VSS": "0"})
        circuit += [f"vsupply_{copy} supply_{copy} 0 {vdd:g}",
                    f"x_{copy} {' '.join(nodes[port] for port in ports)} {CELL}"]
    circuit.append(f"cload y_edge 0 {load * 1e-12:.6e}")

    control = [f"tran 1p {stop:.6e} 0 {stop / 20000:.4e}"]
    measures = {"vstart": f"find v(y_edge) at={LEAD:.6e}",
                "vend": f"find v(y_edge) at={stop:.6e}",
                "t50": f"when v(y_edge)={vdd / 2:g} rise=1",
                "supply": f"integ i(vsupply_edge) from={LEAD:.6e} to={stop:.6e}",
                "before": f"find i(vsupply_before) at={stop:.6e}",
                "after": f"find i(vsupply_after) at={stop:.6e}"}
    for name, text in measures.items():
        control += [f"meas tran {name} {text}", f"print {name} >> {spice.RESULTS}"]
    values = spice.run(folder, f"{CELL} {PIN} to Y rising, direct energy", corner, [extracted(CELL)],
                       circuit, control, list(measures))

    assert abs(values["vend"] - vdd) <= SETTLED * vdd, f"Y at {values['vend']:.6g} V at the end of the run"
    # A source that delivers reads negative
    leaked = -values["before"] * (values["t50"] - LEAD) - values["after"] * (stop - values["t50"])
    drawn = -values["supply"] - leaked
    return (vdd * drawn - vdd * load * 1e-12 * (values["vend"] - values["vstart"])) * 1e12


@pytest.mark.parametrize("slew, load", [(0.01, 0.07), (0.6, 0.3)])
def test_nand3_b_rise_power_at_slow_against_a_direct_run(tmp_path, slew, load):
    corner = locked_corner("ss")
    model = committed_library(corner)
    power = next(item for item in model.cell(CELL).pin("Y").internal_powers if item.related_pin == PIN)
    table = power.tables["rise_power"].lookup(slew, load)
    direct = direct_rise_energy(tmp_path, model, corner, slew, load)
    assert table == pytest.approx(direct, rel=0.05, abs=0), \
        f"rise_power of {PIN} at {slew} ns, {load} pF: {table:.4g} pJ in the Liberty, {direct:.4g} pJ direct"
