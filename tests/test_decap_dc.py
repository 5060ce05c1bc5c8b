# ============================================================================
# test_decap_dc.py    decap capacitance against hand and second opinions
# ============================================================================

import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from tidy_margins import datasheet, kit, library, neighbours
from tidy_margins.characterise import spice
from tidy_margins.characterise.liberty import read_text
from tests.conftest import ROOT, agree, deck_figures, extracted, locked_corner

LAYOUTS   = ROOT / "build" / "gds"
LIBERTY   = ROOT / "build" / "lib"
BENCH     = ROOT / "benches" / "decap_dc.sp"
CASES     = ROOT / "tests" / "cases" / "decap_dc"

OWN  = ["tm_decap_4", "tm_decap_8"]
KIT  = ["sg13g2_decap_4", "sg13g2_decap_8"]
EPS0 = 8.8541878128e-12      # F/m

# Simulated inversion capacitance over Cox times gate area. Poly depletion and the depth of the
# inversion charge, both in the models, put it 15% to 30% under Cox; wiring adds about 1 fF.
# A factor of 2 either way falls outside.
HAND_BAND = (0.6, 1.0)

CHARGE_AGREEMENT = 0.02      # AC capacitance against charge over a supply step, relative
LEAKAGE_AGREEMENT = 0.01     # bench leakage against the Liberty leakage, relative
STEP = 0.05                  # V, supply step of the charge run
NQS_KEEP = 0.9               # least share of the 1 MHz capacitance kept at 1 GHz in NQS mode

DEVICE = re.compile(r"^[MX]\w*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)


class HandError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Hand calculation: oxide capacitance and drawn gate area
# ----------------------------------------------------------------------------

def oxide_capacitance(device, process, models=None):
    """Cox in fF/um2 of sg13_lv_nmos or sg13_lv_pmos at a process corner, from the model cards."""
    folder = Path(models) if models else kit.root() / "libs.tech" / "ngspice" / "models"
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(device)
    if kind is None:
        raise HandError(f"no oxide for {device}")
    try:
        cards = (folder / "sg13g2_moslv_parm.lib").read_text()
        sections = (folder / "cornerMOSlv.lib").read_text()
    except OSError as error:
        raise HandError(f"can't read the model cards: {error}") from error

    # the quasi-static model card of the device
    card = re.search(rf"^\.model sg13g2_lv_{kind}_psp psp103va\b(.*?)(?=^\.model|\Z)", cards, re.M | re.S)
    if not card:
        raise HandError(f"no model card sg13g2_lv_{kind}_psp")
    thickness = re.search(rf"\btoxo\s*=\s*'([0-9.eE+-]+)\s*\*\s*sg13g2_lv_{kind}_toxo'", card[1])
    permittivity = re.search(r"\bepsroxo\s*=\s*([0-9.eE+-]+)", card[1])
    if not thickness or not permittivity:
        raise HandError(f"sg13g2_lv_{kind}_psp gives no toxo or epsroxo")

    # the corner's scale on the oxide thickness
    section = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL", sections, re.M | re.S | re.I)
    if not section:
        raise HandError(f"no section mos_{process}")
    scale = re.search(rf"\.param\s+sg13g2_lv_{kind}_toxo\s*=\s*([0-9.eE+-]+)", section[1])
    if not scale:
        raise HandError(f"mos_{process} does not scale sg13g2_lv_{kind}_toxo")

    tox = float(thickness[1]) * float(scale[1])
    return float(permittivity[1]) * EPS0 / tox * 1e15 / 1e12


def drawn_gate_areas(path):
    """(NMOS, PMOS) gate area in um2: GatPoly over Activ, outside and inside NWell."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise HandError(f"can't read {path}: {error}") from error
    top = layout.top_cells()
    if len(top) != 1:
        raise HandError(f"{path} has {len(top)} top cells")

    found = neighbours.shapes(layout, top[0])
    gate = found["GatPoly"] & found["Activ"]
    scale = layout.dbu ** 2
    nmos, pmos = (gate - found["NWell"]).area() * scale, (gate & found["NWell"]).area() * scale
    if nmos + pmos == 0:
        raise HandError(f"{path} has no gate")
    return nmos, pmos


def hand_capacitance(path, process="tt"):
    nmos, pmos = drawn_gate_areas(path)
    return nmos * oxide_capacitance("sg13_lv_nmos", process) + pmos * oxide_capacitance("sg13_lv_pmos", process)


def within_band(simulated, hand, band=HAND_BAND):
    if not (math.isfinite(simulated) and math.isfinite(hand)) or hand <= 0:
        raise ValueError(f"can't compare {simulated!r} with {hand!r}")
    return band[0] <= simulated / hand <= band[1]


# ----------------------------------------------------------------------------
# Schematic devices
# ----------------------------------------------------------------------------

def schematic_devices(path):
    """(model, w um, l um) of every transistor in a CDL file."""
    devices = []
    for line in Path(path).read_text().splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        values = {key: float(number) * {"u": 1.0, "n": 1e-3, "": 1e6}[unit]
                  for key, number, unit in re.findall(r"\b([wl])=([0-9.]+)([un]?)(?=\s|$)", match[6])}
        if "w" not in values or "l" not in values:
            raise HandError(f"{path}: {line!r} has no w and l")
        devices.append((match[5].lower(), values["w"], values["l"]))
    if not devices:
        raise HandError(f"{path} holds no transistor")
    return devices





# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The figures of the decap_dc deck itself, at the typical corner."""
    folder = tmp_path_factory.mktemp("decap_dc_bench")
    netlists = [extracted(name) for name in OWN + KIT]
    return deck_figures(BENCH, folder, netlists, locked_corner("tt"))


@pytest.fixture(scope="module")
def charge(tmp_path_factory):
    """Capacitance of each decap as the charge that a small supply step draws, at the typical corner."""
    corner = locked_corner("tt")
    circuit, control, names = [], [], []
    cells = OWN + KIT
    for index, name in enumerate(cells):
        circuit += [f"xcell_{index} supply_{index} 0 {name}",
                    f"vsupply_{index} supply_{index} 0 pwl(0 {{vdd}} 1n {{vdd}} 2n {{vdd + {STEP}}})"]
    control += ["tran 5p 6n"]
    for index in range(len(cells)):
        control += [f"meas tran before_{index} find i(vsupply_{index}) at=0.5n",
                    f"meas tran after_{index} find i(vsupply_{index}) at=6n",
                    f"meas tran total_{index} integ i(vsupply_{index}) from=1n to=6n"]
        # leakage moves with the supply, so its mean over the window is taken out
        control += spice.measure(f"cap_{index}",
                                 f"-(total_{index} - 5e-9 * (before_{index} + after_{index}) / 2) / {STEP} * 1e15")
        names.append(f"cap_{index}")
    folder = tmp_path_factory.mktemp("decap_dc_charge")
    values = spice.run(folder, "decap_dc charge", corner, [extracted(name) for name in cells], circuit, control, names)
    return {name: values[f"cap_{index}"] for index, name in enumerate(cells)}


def nqs_keep(devices, corner, folder):
    """Share of the 1 MHz capacitance kept at 1 GHz by each device in the models' NQS mode (rfmode=1)."""
    circuit, control, names = [], [], []
    for index, (model, w, l) in enumerate(devices):
        gate, channel = ("0", f"supply_{index}") if model == "sg13_lv_pmos" else (f"supply_{index}", "0")
        circuit += [f"xdevice_{index} {channel} {gate} {channel} {channel} {model} w={w}u l={l}u rfmode=1",
                    f"vsupply_{index} supply_{index} 0 dc {{vdd}} ac 1"]
    for frequency, label in ((1e6, "low"), (1e9, "high")):
        control.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for index in range(len(devices)):
            control += spice.measure(f"{label}_{index}", f"imag(i(vsupply_{index}))")
            names.append(f"{label}_{index}")
    values = spice.run(folder, "decap finger in NQS mode", corner, [], circuit, control, names)
    # the 1 GHz current is a thousand times the 1 MHz one for the same capacitance
    return [values[f"high_{index}"] / values[f"low_{index}"] / 1e3 for index in range(len(devices))]


# ----------------------------------------------------------------------------
# Capacitance against the hand calculation and the charge run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", OWN)
def test_capacitance_is_near_cox_times_the_drawn_gate_area(cell, bench):
    hand = hand_capacitance(LAYOUTS / f"{cell}.gds")
    simulated = bench[f"{cell}_cap_1mhz_ff"]
    assert within_band(simulated, hand), (cell, simulated, hand)


@pytest.mark.parametrize("cell", OWN + KIT)
def test_ac_capacitance_matches_the_charge_of_a_supply_step(cell, bench, charge):
    assert agree(charge[cell], bench[f"{cell}_cap_1mhz_ff"], CHARGE_AGREEMENT), (cell, charge[cell])


@pytest.mark.parametrize("cell", OWN)
def test_bench_leakage_matches_the_liberty_leakage(cell, bench):
    corner = locked_corner("tt")
    path = LIBERTY / f"{library.NAME}_{corner.name}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make lib")
    entry = read_text(path.read_text()).cell(cell)
    assert entry.decap
    assert agree(entry.cell_leakage_power, bench[f"{cell}_leak_pw"], LEAKAGE_AGREEMENT)


def test_ratios_follow_from_the_absolute_figures(bench):
    assert bench["decap4_cap_ratio"] == pytest.approx(
        bench["tm_decap_4_cap_1mhz_ff"] / bench["sg13g2_decap_4_cap_1mhz_ff"], rel=1e-6)
    density = (bench["tm_decap_8_cap_1mhz_ff"] / library.cell("tm_decap_8").width) / (
        bench["sg13g2_decap_8_cap_1mhz_ff"] / kit_width("sg13g2_decap_8"))
    assert bench["decap8_density_ratio"] == pytest.approx(density, rel=1e-6)
    per_cap = (bench["tm_decap_4_leak_pw"] / bench["tm_decap_4_cap_1mhz_ff"]) / (
        bench["sg13g2_decap_4_leak_pw"] / bench["sg13g2_decap_4_cap_1mhz_ff"])
    assert bench["decap4_leak_per_cap_ratio"] == pytest.approx(per_cap, rel=1e-5)


def test_the_bench_prints_every_datasheet_figure(bench):
    for name in OWN:
        cell = library.cell(name)
        _, figures = datasheet.bench_figures(cell)
        wanted = [figure.name for figure in figures] + [figure for _, figure in datasheet.sweep_figures(cell)]
        assert not [figure for figure in wanted if figure not in bench]


# ----------------------------------------------------------------------------
# Cell widths in the deck
# ----------------------------------------------------------------------------

def kit_width(name):
    lef = kit.root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    match = re.search(rf"MACRO {name}\n(.*?)END {name}", lef.read_text(), re.S)
    if not match:
        raise HandError(f"no {name} in {lef}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY", match[1])
    if not size:
        raise HandError(f"{name} has no SIZE")
    return float(size[1])


def deck_widths(text):
    found = dict(re.findall(r"^let (width_\w+)\s*=\s*([0-9.]+)\s*$", text, re.M))
    if set(found) != {"width_tm_8", "width_kit_8"}:
        raise HandError(f"the deck gives widths {sorted(found)}")
    return {name: float(value) for name, value in found.items()}


def test_deck_widths_are_those_of_the_lef():
    widths = deck_widths(BENCH.read_text())
    assert widths["width_tm_8"] == pytest.approx(library.cell("tm_decap_8").width)
    assert widths["width_kit_8"] == pytest.approx(kit_width("sg13g2_decap_8"))
    assert library.cell("tm_decap_4").width == pytest.approx(kit_width("sg13g2_decap_4"))


def test_a_deck_without_a_width_fails():
    with pytest.raises(HandError):
        deck_widths(BENCH.read_text().replace("let width_kit_8", "let kit_8_width"))


# ----------------------------------------------------------------------------
# Finger length at 1 GHz
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", OWN)
def test_each_finger_keeps_its_capacitance_at_1ghz_in_nqs_mode(cell, tmp_path):
    devices = schematic_devices(ROOT / "cells" / cell / f"{cell}.cdl")
    kept = nqs_keep(devices, locked_corner("ss"), tmp_path)
    assert min(kept) >= NQS_KEEP, list(zip(devices, kept))


def test_a_long_finger_fails_the_1ghz_bound(tmp_path):
    kept = nqs_keep([("sg13_lv_pmos", 1.24, 2.95)], locked_corner("ss"), tmp_path)
    assert kept[0] < NQS_KEEP


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def test_oxide_capacitance_of_the_typical_models():
    # 3.9 eps0 over 2.2404 nm and 1.9704 nm
    assert oxide_capacitance("sg13_lv_nmos", "tt") == pytest.approx(15.413, rel=1e-3)
    assert oxide_capacitance("sg13_lv_pmos", "tt") == pytest.approx(17.525, rel=1e-3)


def test_a_thicker_slow_oxide_has_less_capacitance():
    assert oxide_capacitance("sg13_lv_nmos", "ss") == pytest.approx(oxide_capacitance("sg13_lv_nmos", "tt") / 1.04)


@pytest.mark.parametrize("device, process", [("sg13_hv_nmos", "tt"), ("sg13_lv_nmos", "nokit")])
def test_unknown_device_or_corner_fails(device, process):
    with pytest.raises(HandError):
        oxide_capacitance(device, process)


def test_garbled_model_cards_fail(tmp_path):
    (tmp_path / "sg13g2_moslv_parm.lib").write_text((CASES / "no_toxo_parm.lib").read_text())
    (tmp_path / "cornerMOSlv.lib").write_text((CASES / "corner_tt.lib").read_text())
    with pytest.raises(HandError):
        oxide_capacitance("sg13_lv_nmos", "tt", tmp_path)


def test_missing_model_cards_fail(tmp_path):
    with pytest.raises(HandError):
        oxide_capacitance("sg13_lv_nmos", "tt", tmp_path)


def test_gate_areas_split_at_the_well(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for name, box in (("Activ", (0, 0, 2000, 1000)), ("GatPoly", (500, -200, 1500, 3200)),
                      ("Activ", (0, 2000, 2000, 3000)), ("NWell", (-500, 1750, 2500, 4000))):
        cell.shapes(layout.layer(*kit.layer(name))).insert(db.Box(*box))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    assert drawn_gate_areas(path) == (pytest.approx(1.0), pytest.approx(1.0))


def test_a_layout_without_gates_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(*kit.layer("Activ"))).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(HandError):
        drawn_gate_areas(path)


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(HandError):
        drawn_gate_areas(tmp_path / "absent.gds")
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    with pytest.raises(HandError):
        drawn_gate_areas(tmp_path / "garbled.gds")


def test_band_holds_just_inside_both_ends():
    assert within_band(0.601, 1.0)
    assert within_band(0.999, 1.0)


def test_band_fails_just_past_both_ends():
    assert not within_band(0.599, 1.0)
    assert not within_band(1.001, 1.0)


def test_a_factor_of_two_fails_the_band_both_ways():
    assert not within_band(22.0, 2 * 30.0)
    assert not within_band(2 * 22.0, 30.0)


def test_band_refuses_a_zero_or_missing_hand_value():
    with pytest.raises(ValueError):
        within_band(22.0, 0.0)
    with pytest.raises(ValueError):
        within_band(math.nan, 30.0)


def test_agreement_both_ways_and_just_past():
    assert agree(20.0, 20.0 * (1 + 0.99 * CHARGE_AGREEMENT), CHARGE_AGREEMENT)
    assert agree(20.0, 20.0 * (1 - 0.99 * CHARGE_AGREEMENT), CHARGE_AGREEMENT)
    assert not agree(20.0, 20.0 * (1 + 1.01 * CHARGE_AGREEMENT), CHARGE_AGREEMENT)
    assert not agree(20.0, 20.0 * (1 - 1.01 * CHARGE_AGREEMENT), CHARGE_AGREEMENT)
    assert not agree(20.0, -20.0, CHARGE_AGREEMENT)


def test_schematic_devices_are_read_with_their_units():
    assert schematic_devices(ROOT / "cells" / "tm_decap_4" / "tm_decap_4.cdl") == [
        ("sg13_lv_nmos", pytest.approx(0.48), pytest.approx(1.03)),
        ("sg13_lv_pmos", pytest.approx(1.24), pytest.approx(1.03))]


def test_a_schematic_without_transistors_fails():
    with pytest.raises(HandError):
        schematic_devices(ROOT / "cells" / "tm_tap_1" / "tm_tap_1.cdl")
