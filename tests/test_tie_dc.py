# ============================================================================
# test_tie_dc.py    tie leakage, operating point against a transient
# ============================================================================

import math
from pathlib import Path

import pytest

from tidy_margins.characterise import spice
from tests.conftest import ROOT, agree, extracted, locked_corner

BENCH     = ROOT / "benches" / "tie_dc.sp"
CASES     = ROOT / "tests" / "cases" / "tie_dc"

# Tie cell, kit counterpart and the ratio figure of tie_dc
PAIRS = [
    ("tm_tiehi_1", "sg13g2_tiehi", "tiehi_leak_ratio"),
    ("tm_tielo_1", "sg13g2_tielo", "tielo_leak_ratio"),
]
CELLS = [name for pair in PAIRS for name in pair[:2]]
LOAD  = "sg13g2_inv_1"

# Transient (s)
# The diode-connected gate node settles over tens of microseconds (a window from 10 us to 50 us
# still reads 3% high), so the average starts at 200 us.
RAMP   = 1e-6
STOP   = 300e-6
WINDOW = (200e-6, 300e-6)

AGREEMENT = 0.01     # operating point against the transient average, relative
BALANCE   = 1e-4     # supply current against the sum of device currents, relative
GMIN_TEST = 1e-9     # S, a thousand times ngspice's default


class NetlistError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Supply sensors
# ----------------------------------------------------------------------------


def with_supply_sensors(text, cell):
    """The cell's subcircuit with a 0 V source between VDD and the supply terminals of each transistor.

    Returns the text and the sensor names."""
    lines, sensors, found, inside = [], [], False, False
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif first.startswith(".ends"):
            inside = False
        elif inside and first[:1] in ("x", "m"):
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if "VDD" in nodes:
                model = [word for word in words[1:] if "=" not in word][-1]
                if len(nodes) != 4 or not model.startswith(("sg13_lv_", "sg13_hv_")):
                    raise NetlistError(f"{cell}: {words[0]} ({model}) on VDD is not a transistor")
                node = f"VDD__{words[0]}"
                words[1:5] = [node if word == "VDD" else word for word in words[1:5]]
                lines += [" ".join(words), f"Vsense_{words[0]} VDD {node} 0"]
                sensors.append(f"vsense_{words[0].lower()}")
                continue
        lines.append(line)
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if not sensors:
        raise NetlistError(f"{cell}: no transistor reaches VDD")
    return "\n".join(lines) + "\n", sensors


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def corner():
    return locked_corner("tt")


@pytest.fixture(scope="module")
def bench(corner, tmp_path_factory):
    """The figures of the tie_dc deck itself, at the typical corner."""
    body = BENCH.read_text().splitlines()[1:]
    names = [figure for cell in CELLS for figure in (f"{cell}_leak_pw", f"{cell}_out_v")]
    names += [pair[2] for pair in PAIRS]
    control = [f"print {name} >> {spice.RESULTS}" for name in names]
    folder = tmp_path_factory.mktemp("tie_dc_bench")
    netlists = [extracted(name) for name in CELLS + [LOAD]]
    return spice.run(folder, "tie_dc bench", corner, netlists, body, control, names)


@pytest.fixture(scope="module")
def second(corner, tmp_path_factory):
    """Operating point, power-up transient and a large gmin, on netlists with supply sensors."""
    folder = tmp_path_factory.mktemp("tie_dc_second")
    includes, circuit, control, names = [], [], [], []
    sensors = {}
    for index, name in enumerate(CELLS):
        text, sensors[name] = with_supply_sensors(extracted(name).read_text(), name)
        path = folder / f"{name}.spice"
        path.write_text(text)
        includes.append(path)
        ports = {port: f"{port.lower()}_{index}" for port in spice.subckt_ports(path, name)}
        circuit += [
            f"xcell_{index} {' '.join(ports.values())} {name}",
            f"vdd_{index} {ports['VDD']} 0 dc {{vdd}} pwl(0 0 {RAMP:g} {{vdd}})",
            f"vss_{index} {ports['VSS']} 0 0",
        ]

    # Operating point
    control.append("op")
    for index, name in enumerate(CELLS):
        control += spice.measure(f"dc_{index}", f"-i(vdd_{index})")
        control += spice.measure(f"devices_{index}", " + ".join(f"i(v.xcell_{index}.{sensor})" for sensor in sensors[name]))
        names += [f"dc_{index}", f"devices_{index}"]

    # Power-up transient
    control.append(f"tran {RAMP / 10:g} {STOP:g}")
    for index in range(len(CELLS)):
        control.append(f"meas tran settled_{index} avg i(vdd_{index}) from={WINDOW[0]:g} to={WINDOW[1]:g}")
        control += spice.measure(f"average_{index}", f"-settled_{index}")
        names.append(f"average_{index}")

    # Large gmin
    control += [f"option gmin={GMIN_TEST:g}", "op"]
    for index in range(len(CELLS)):
        control += spice.measure(f"gmin_{index}", f"-i(vdd_{index})")
        names.append(f"gmin_{index}")

    values = spice.run(folder, "tie_dc second opinion", corner, includes, circuit, control, names)
    return {name: {key: values[f"{key}_{index}"] for key in ("dc", "devices", "average", "gmin")}
            for index, name in enumerate(CELLS)}


# ----------------------------------------------------------------------------
# Bench against the second simulation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_bench_leakage_matches_the_transient_average(cell, bench, second, corner):
    average_pw = second[cell]["average"] * corner.vdd * 1e12
    assert agree(average_pw, bench[f"{cell}_leak_pw"], AGREEMENT), (cell, bench[f"{cell}_leak_pw"], average_pw)


@pytest.mark.parametrize("tm, kit_cell, ratio", PAIRS)
def test_bench_ratio_matches_the_transient_ratio(tm, kit_cell, ratio, bench, second):
    assert agree(second[tm]["average"] / second[kit_cell]["average"], bench[ratio], AGREEMENT)


@pytest.mark.parametrize("cell", CELLS)
def test_operating_point_matches_the_transient_average(cell, second):
    assert agree(second[cell]["average"], second[cell]["dc"], AGREEMENT)


@pytest.mark.parametrize("cell", CELLS)
def test_supply_current_is_the_sum_of_device_currents(cell, second):
    assert second[cell]["dc"] > 0
    assert agree(second[cell]["dc"], second[cell]["devices"], BALANCE)


@pytest.mark.parametrize("cell", CELLS)
def test_gmin_does_not_reach_the_supply_current(cell, second):
    assert agree(second[cell]["dc"], second[cell]["gmin"], BALANCE)


@pytest.mark.parametrize("cell", CELLS)
def test_output_sits_at_its_rail(cell, bench, corner):
    rail = corner.vdd if "tiehi" in cell else 0.0
    assert abs(bench[f"{cell}_out_v"] - rail) < 0.01 * corner.vdd


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def test_agreement_holds_just_inside_the_tolerance():
    assert agree(5.0e-12, 5.0e-12 * (1 + 0.99 * AGREEMENT), AGREEMENT)
    assert agree(5.0e-12, 5.0e-12 * (1 - 0.99 * AGREEMENT), AGREEMENT)


def test_agreement_fails_just_past_the_tolerance():
    assert not agree(5.0e-12, 5.0e-12 * (1 + 1.01 * AGREEMENT), AGREEMENT)
    assert not agree(5.0e-12, 5.0e-12 * (1 - 1.01 * AGREEMENT), AGREEMENT)


def test_a_factor_of_two_fails_in_both_orders():
    assert not agree(5.0e-12, 10.0e-12, AGREEMENT)
    assert not agree(10.0e-12, 5.0e-12, AGREEMENT)


def test_a_swapped_sign_fails():
    assert not agree(5.0e-12, -5.0e-12, AGREEMENT)
    assert not agree(-5.0e-12, 5.0e-12, AGREEMENT)


def test_a_zero_or_missing_reference_fails():
    with pytest.raises(ValueError):
        agree(0.0, 5.0e-12, AGREEMENT)
    with pytest.raises(ValueError):
        agree(5.0e-12, math.nan, AGREEMENT)


def test_sensors_go_on_every_transistor_at_vdd():
    text, sensors = with_supply_sensors((CASES / "two_devices.spice").read_text(), "probe_cell")
    assert sensors == ["vsense_x0", "vsense_x2"]
    assert "X0 OUT hold VDD__X0 VDD__X0 sg13_lv_pmos" in text
    assert "X2 VDD__X2 hold net1 VDD__X2 sg13_lv_pmos" in text
    assert "Vsense_X0 VDD VDD__X0 0" in text
    assert "X1 hold hold VSS VSS sg13_lv_nmos" in text


def test_a_cell_with_no_transistor_at_vdd_fails():
    with pytest.raises(NetlistError):
        with_supply_sensors((CASES / "no_supply_device.spice").read_text(), "probe_cell")


def test_another_device_at_vdd_fails():
    with pytest.raises(NetlistError):
        with_supply_sensors((CASES / "resistor_on_supply.spice").read_text(), "probe_cell")


def test_a_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        with_supply_sensors((CASES / "two_devices.spice").read_text(), "absent_cell")


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        extracted("tm_tiehi_1", tmp_path)
