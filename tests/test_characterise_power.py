# ============================================================================
# test_characterise_power.py    internal power against a direct run
# ============================================================================

import pytest

from tidy_margins.characterise import liberty, spice
from tests.conftest import ROOT, extracted, locked_corner

CELL    = "tm_nand3_1"
INPUTS  = ("A", "B", "C")
LEAD    = 0.1e-9       # s before the input edges
RATE    = 800e-9       # s of window per pF of load, ten times the characteriser's
SETTLED = 1e-4         # of VDD from the rail at the end of a window

# (pin, slew in ns, load in pF) of Y rising as the pin falls with the other inputs high
CASES = [("B", 0.01, 0.07), ("B", 0.6, 0.3), ("C", 0.01, 0.07), ("C", 0.6, 0.3)]
MISSES = [("C", 0.01, 0.032)]


def committed_library(corner):
    return liberty.read(ROOT / "lib" / f"tidy_margins_{corner.name}.lib")


def direct_rise_energies(folder, model, corner, cases):
    """Internal energy (pJ) of each case from one deck of its own: a copy of the cell per case
    with the library's driver edge into the pin, its window long enough for Y to settle, and
    two held copies per pin for the DC leakage of the states before and after the edge, taken
    off before and after the output's 50% point."""
    vdd = corner.vdd
    ports = spice.subckt_ports(extracted(CELL), CELL)

    def cell(name, pin, level):
        nodes = {other: "high" for other in INPUTS}
        nodes.update({pin: level, "Y": f"y_{name}", "VDD": f"supply_{name}", "VSS": "0"})
        return [f"vsupply_{name} supply_{name} 0 {vdd:g}",
                f"x_{name} {' '.join(nodes[port] for port in ports)} {CELL}"]

    # Held copies, one supply each
    circuit = [f"vhigh high 0 {vdd:g}", "vlow low 0 0"]
    for pin in dict.fromkeys(pin for pin, _, _ in cases):
        circuit += cell(f"{pin.lower()}_before", pin, "high") + cell(f"{pin.lower()}_after", pin, "low")

    # Switching copies
    stops, measures = {}, {}
    for number, (pin, slew, load) in enumerate(cases):
        points = model.waveform(model.cell(CELL).pin(pin).driver_waveform_fall).points(slew)
        pwl = " ".join(f"{LEAD + time * 1e-9:.9e} {vdd * (1 - share):.6f}" for time, share in points)
        stop = stops[number] = LEAD + points[-1][0] * 1e-9 + 2e-9 + RATE * load
        name = f"case{number}"
        circuit += [f"vin_{name} in_{name} 0 pwl(0 {vdd:g} {pwl})", *cell(name, pin, f"in_{name}"),
                    f"cload_{name} y_{name} 0 {load * 1e-12:.6e}"]
        measures.update({f"{name}_vstart": f"find v(y_{name}) at={LEAD:.6e}",
                         f"{name}_vend": f"find v(y_{name}) at={stop:.6e}",
                         f"{name}_t50": f"when v(y_{name})={vdd / 2:g} rise=1",
                         f"{name}_supply": f"integ i(vsupply_{name}) from={LEAD:.6e} to={stop:.6e}"})
    for pin in dict.fromkeys(pin for pin, _, _ in cases):
        for state in ("before", "after"):
            measures[f"{pin.lower()}_{state}"] = f"find i(vsupply_{pin.lower()}_{state}) at={LEAD:.6e}"

    # The run goes one step past the last window, so a measure at its end lies inside the data
    last = max(stops.values())
    step = last / 4000
    control = [f"tran 1p {last + step:.6e} 0 {step:.4e}"]
    for name, text in measures.items():
        control += [f"meas tran {name} {text}", f"print {name} >> {spice.RESULTS}"]
    values = spice.run(folder, f"{CELL} Y rising, direct energy", corner, [extracted(CELL)],
                       circuit, control, list(measures))

    energies = {}
    for number, (pin, slew, load) in enumerate(cases):
        name, stop = f"case{number}", stops[number]
        start, end, t50 = (values[f"{name}_{item}"] for item in ("vstart", "vend", "t50"))
        assert abs(end - vdd) <= SETTLED * vdd, f"{pin} at {slew} ns, {load} pF: Y at {end:.6g} V at the end"
        # A source that delivers reads negative
        leaked = -values[f"{pin.lower()}_before"] * (t50 - LEAD) - values[f"{pin.lower()}_after"] * (stop - t50)
        drawn = -values[f"{name}_supply"] - leaked
        energies[pin, slew, load] = (vdd * drawn - vdd * load * 1e-12 * (end - start)) * 1e12
    return energies


@pytest.fixture(scope="module")
def slow_energies(tmp_path_factory):
    corner = locked_corner("ss")
    model = committed_library(corner)
    direct = direct_rise_energies(tmp_path_factory.mktemp("power"), model, corner, CASES + MISSES)
    tables = {pin: next(item for item in model.cell(CELL).pin("Y").internal_powers if item.related_pin == pin)
              for pin in INPUTS}
    return {case: (tables[case[0]].tables["rise_power"].lookup(*case[1:]), energy) for case, energy in direct.items()}


def check(found, case):
    table, direct = found[case]
    pin, slew, load = case
    assert table == pytest.approx(direct, rel=0.05, abs=0), \
        f"rise_power of {pin} at {slew} ns, {load} pF: {table:.4g} pJ in the Liberty, {direct:.4g} pJ direct"


@pytest.mark.parametrize("case", CASES)
def test_nand3_rise_power_at_slow_against_a_direct_run(slow_energies, case):
    check(slow_energies, case)


@pytest.mark.xfail(strict=True, reason="listed miss (design review L1): the stack nodes under C still charge for "
                                       "hundreds of ns after Y has settled, past the table's window, and the "
                                       "table reads 5.1% under the direct run's ten times longer window")
@pytest.mark.parametrize("case", MISSES)
def test_nand3_rise_power_of_c_at_a_short_window(slow_energies, case):
    check(slow_energies, case)
