# ============================================================================
# test_monitor_study.py    chain split, waveform figures and study failures
# ============================================================================

import pytest

from tidy_margins.monitor import chains, netlist, study
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "monitor_study"
NS    = 1e-9
VDD   = 1.2

TM_CHAIN  = chains.Chain("tm_nand3_1x", "tm", "tm_nand3_1", 2, "1x")
INV_CHAIN = chains.Chain("inv_1x", "reference", "sg13g2_inv_1", 2, "1x")

# Devices of two_chains.spice by cell
TM_CELLS = {
    "buffer":    "X0 X14 X28 X45",
    "devices":   "X2 X7 X10 X16 X19 X21 X26 X31 X36 X38 X46 X50",
    "inverters": "X9 X22 X33 X41",
    "tie":       "X5 X13",
    "xor":       "X3 X12 X17 X23 X29 X34 X39 X43 X48 X52",
}
INV_CELLS = {
    "buffer":    "X6 X20 X35 X49",
    "devices":   "X1 X11 X24 X42",
    "inverters": "X15 X30 X40 X53",
    "xor":       "X8 X18 X27 X32 X37 X44 X47 X51 X54 X55",
}
DECAP = {"X4", "X25"}

# Capacitors of two_chains.spice: inside the chain or to a supply, and coupling to the other chain
TM_KEPT     = {"Cw1", "Cw2", "Cw3", "Cw6", "Cw7", "Cw8", "Cw9", "Cw10", "Cw14", "Cw15", "Cw16"}
INV_KEPT    = {"Cw4", "Cw5", "Cw11", "Cw12", "Cw17", "Cw18"}
COUPLING    = {"Cw19", "Cw20", "Cw21", "Cw22"}
BLOCK_ONLY  = {"Cw0", "Cw13"}


def names(text):
    return set(text.split())


def members(cells):
    return set().union(*(names(text) for text in cells.values()))


SPLITS = [
    (TM_CHAIN,  TM_CELLS,  names(TM_CELLS["devices"]) | names(TM_CELLS["tie"]), TM_KEPT),
    (INV_CHAIN, INV_CELLS, names(INV_CELLS["devices"]),                         INV_KEPT),
]
SPLIT_NAMES = [chain.name for chain, *_ in SPLITS]


@pytest.fixture(scope="module")
def block():
    return netlist.read(CASES / "two_chains.spice")


def split(block, chain):
    return netlist.split(block, chain.input_port, study.described_nets(chain), study.own_outputs(chain))


# ----------------------------------------------------------------------------
# Split by chain
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("chain, cells, own, kept", SPLITS, ids=SPLIT_NAMES)
def test_split_holds_exactly_the_chain_devices(block, chain, cells, own, kept):
    part = split(block, chain)
    assert {device.name for device in part.devices} == members(cells)
    assert not DECAP & {device.name for device in part.devices}
    assert chain.pulse_port in part.nets


@pytest.mark.parametrize("chain, cells, own, kept", SPLITS, ids=SPLIT_NAMES)
def test_split_keeps_chain_capacitors_and_grounds_coupling(block, chain, cells, own, kept):
    part = split(block, chain)
    written = {capacitor.name: capacitor for capacitor in block.capacitors}
    found = {capacitor.name: capacitor for capacitor in part.capacitors}
    assert set(found) == kept | COUPLING
    assert not BLOCK_ONLY & set(found)
    assert part.resistors == []

    for name in kept:
        assert found[name] == written[name]
    for name in COUPLING:
        ends = {written[name].first, written[name].second}
        assert found[name].second == netlist.GROUND
        assert found[name].first in ends & part.nets
        assert found[name].value == written[name].value
    assert part.grounded == len(COUPLING)


@pytest.mark.parametrize("chain, cells, own, kept", SPLITS, ids=SPLIT_NAMES)
def test_devices_under_test_and_ties_are_on_the_own_supply(block, chain, cells, own, kept):
    assert split(block, chain).own_supply == own


@pytest.mark.parametrize("chain, cells, own, kept", SPLITS, ids=SPLIT_NAMES)
def test_part_lines_move_only_own_devices_to_the_own_supply(block, chain, cells, own, kept):
    part = split(block, chain)
    written = {device.name: device for device in block.devices}
    lines = {line.split()[0]: line.split() for line in netlist.part_lines(part)}

    for name in members(cells):
        device = written[name]
        rename = {"VSS": "0", "VDD": "VDD_DUT" if name in own else "VDD"}
        assert lines[name][1:5] == [rename.get(net, net) for net in device.nets]
        assert lines[name][5:] == [device.model, *device.rest.split()]

    for capacitor in part.capacitors:
        ends = ["0" if net == "VSS" else net for net in (capacitor.first, capacitor.second)]
        assert lines[capacitor.name][1:3] == ends
    assert not any("VSS" in words for words in lines.values())


# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read(tmp_path / "none.spice")


@pytest.mark.parametrize("name", [
    "no_subckt.spice", "two_subckts.spice", "outside.spice", "unknown_element.spice", "unknown_model.spice",
    "wrong_nets.spice", "bad_capacitor.spice", "twice.spice", "no_vdd.spice", "no_vss.spice",
])
def test_garbled_netlist_fails(name):
    with pytest.raises(netlist.NetlistError):
        netlist.read(CASES / name)


# ----------------------------------------------------------------------------
# Crossings and charge
# ----------------------------------------------------------------------------

def test_crossings_lie_between_points():
    found = study.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.4, 1.0, 0.2], 0.5)
    assert [way for _, way in found] == [1, -1]
    assert found[0][0] == pytest.approx(1 + 0.1 / 0.6)
    assert found[1][0] == pytest.approx(2 + 0.5 / 0.8)


def test_charge_over_the_record_and_a_partial_window():
    time, current = [0.0, 1.0, 3.0], [0.0, 2.0, 2.0]
    assert study.charge(time, current) == pytest.approx(5.0)
    assert study.charge(time, current, 0.5, 2.0) == pytest.approx(0.75 + 2.0)


# ----------------------------------------------------------------------------
# One edge
# ----------------------------------------------------------------------------

# Input crosses 50% at 0.15 ns, output at 0.35 ns, XOR output from 0.175 ns to 0.375 ns.
# The switching current is a triangle of 100 uA peak over 0.15 to 0.35 ns (10 fC), on top of
# a leakage of 1 uA before the input edge, 3 uA after the output edge and a ramp between.
LEAK_START, LEAK_END = 1e-6, 3e-6
SWITCHED = 0.5 * 0.2 * NS * 100e-6


def wave(start, end=0.85 * NS, output_end=VDD, output=None, pulse=None):
    time     = [t * NS for t in (0, 0.1, 0.15, 0.2, 0.25, 0.35, 0.4)] + [end]
    source   = [0, 0, VDD / 2, VDD, VDD, VDD, VDD, VDD]
    output   = output or [0, 0, 0, 0, 0, VDD / 2, VDD, output_end]
    pulse    = pulse or [0, 0, 0, VDD, VDD, VDD, 0, 0]
    leakage  = [1e-6, 1e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 3e-6, 3e-6]
    spike    = [0, 0, 0, 50e-6, 100e-6, 0, 0, 0]
    supply   = [level + 0.8 * extra for level, extra in zip(leakage, spike)]
    own      = [0.2 * extra for extra in spike]
    if start == 1:
        source = [VDD - value for value in source]
        output = [VDD - value for value in output]
    return [time, source, output, pulse, supply, own]


def edge(wave_columns, start):
    """A whole chain's edge from one run."""
    return study.joined([study.run_figures(wave_columns, start, VDD, LEAK_START, LEAK_END)], [0.0])


@pytest.mark.parametrize("start", study.LEVELS)
def test_edge_figures(start):
    found = edge(wave(start), start)
    assert found.delay == pytest.approx(0.2 * NS, rel=1e-6, abs=0)
    assert found.pulse == pytest.approx(0.2 * NS, rel=1e-6, abs=0)
    assert found.charge == pytest.approx(SWITCHED, rel=1e-9, abs=0)
    assert found.duration == pytest.approx(0.85 * NS, rel=1e-6, abs=0)


@pytest.mark.parametrize("start", study.LEVELS)
@pytest.mark.parametrize("case", [
    {"output": [0.0] * 8},
    {"output": [0, 0, 0, VDD, 0, VDD / 2, VDD, VDD]},
    {"end": 0.75 * NS},
    {"output_end": 0.8 * VDD},
    {"pulse": [0.0] * 8},
], ids=["never", "twice", "short_run", "short_of_rail", "no_pulse"])
def test_edge_failure(start, case):
    with pytest.raises(study.StudyError):
        edge(wave(start, **case), start)


@pytest.mark.parametrize("start", study.LEVELS)
def test_run_ending_at_the_settle_limit(start):
    end = 0.35 * NS + 0.99 * study.SETTLE
    assert edge(wave(start, end=end), start).duration == pytest.approx(end, rel=1e-6, abs=0)
    with pytest.raises(study.StudyError):
        edge(wave(start, end=end - 1e-12), start)


@pytest.mark.parametrize("start", study.LEVELS)
def test_output_ending_at_the_rail_limit(start):
    short = study.SETTLED * VDD
    edge(wave(start, output_end=VDD - short), start)
    with pytest.raises(study.StudyError):
        edge(wave(start, output_end=VDD - short - 1e-3), start)


# ----------------------------------------------------------------------------
# Ratios
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pairs", [
    [("1x", 1.0, 2.0), ("3x", 3.0, 2.0), ("6x", 1.0, 1.0)],
    [("6x", 1.0, 1.0), ("1x", 1.0, 2.0), ("3x", 3.0, 2.0)],
    [("3x", 3.0, 2.0), ("6x", 1.0, 1.0), ("1x", 1.0, 2.0)],
])
def test_greatest_ratio_in_any_order(pairs):
    assert study.greatest_ratio(pairs) == (1.5, "3x")


@pytest.mark.parametrize("pair", [("1x", 1.0, 0.0), ("1x", 1.0, -2.0), ("1x", -1.0, 2.0)])
def test_ratio_of_a_bad_pair_fails(pair):
    with pytest.raises(study.StudyError):
        study.greatest_ratio([("3x", 1.0, 2.0), pair])


PA, FJ = 1e-12, 1e-15
ANY_EDGE = study.Edge(100e-12, 50e-12, 10 * FJ, 1 * NS)

# Chain: own supply leakage lo, hi (pA), whole chain leakage lo, hi (pA), energy (fJ).
# The whole-chain leakage ratio is greatest elsewhere, so a ratio taken on it is found out.
FIGURES = {
    "tm_nand3_1x":  (30, 60, 400, 410, 10),  "kit_nand3_1x":  (40, 50, 400, 400, 8),
    "tm_nand3_3x":  (45, 40, 400, 400, 12),  "kit_nand3_3x":  (30, 50, 400, 400, 12),
    "tm_nand3_6x":  (20, 10, 400, 900, 27),  "kit_nand3_6x":  (20, 40, 400, 300, 18),
    "tm_nor3_1x":   (10, 10, 500, 400, 14),  "kit_nor3_1x":   (20, 10, 100, 400, 10),
    "tm_nor3_3x":   (12, 5, 400, 400, 11),   "kit_nor3_3x":   (10, 10, 400, 400, 10),
    "tm_nor3_6x":   (8, 26, 400, 400, 13),   "kit_nor3_6x":   (10, 20, 400, 400, 13),
    "inv_1x":       (90, 90, 900, 900, 60),  "inv_3x":        (1, 1, 1, 1, 1),
    "inv_6x":       (1, 1, 1, 1, 1),
}


def results(leave_out=None):
    found = []
    for name, (own_lo, own_hi, whole_lo, whole_hi, energy) in FIGURES.items():
        if name != leave_out:
            found.append(study.ChainResult(name, {"rise": ANY_EDGE, "fall": ANY_EDGE},
                                           {0: own_lo * PA, 1: own_hi * PA},
                                           {0: whole_lo * PA, 1: whole_hi * PA}, energy * FJ))
    return found


def test_ratios_take_the_own_supply_and_the_greatest_load():
    found = study.ratios(results())
    assert set(found) == {"nand3_leak_ratio", "nand3_energy_ratio", "nor3_leak_ratio", "nor3_energy_ratio"}
    expected = {
        "nand3_leak_ratio":   (1.5, "3x input lo"),
        "nand3_energy_ratio": (1.5, "6x"),
        "nor3_leak_ratio":    (1.3, "6x input hi"),
        "nor3_energy_ratio":  (1.4, "1x"),
    }
    for name, (value, where) in expected.items():
        assert found[name][0] == pytest.approx(value)
        assert found[name][1] == where


@pytest.mark.parametrize("name", ["tm_nand3_3x", "kit_nor3_6x"])
def test_ratios_without_a_chain_fail(name):
    with pytest.raises(study.StudyError):
        study.ratios(results(leave_out=name))


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_clean_wave_and_leakage_are_read():
    columns = study.read_wave((CASES / "wave_clean.txt").read_text())
    assert len(columns) == study.WAVE_COLUMNS
    assert columns[0] == [0.0, 1e-11, 2e-11]
    own, whole = study.read_leakage((CASES / "leak_clean.txt").read_text())
    assert own == pytest.approx(1.0327192454e-10, rel=1e-6, abs=0)
    assert whole == pytest.approx(3.2207978593e-10 + 1.0327192454e-10, rel=1e-6, abs=0)


@pytest.mark.parametrize("name", ["wave_columns.txt", "wave_word.txt", "wave_nan.txt", "wave_back.txt"])
def test_garbled_wave_fails(name):
    with pytest.raises(study.StudyError):
        study.read_wave((CASES / name).read_text())


@pytest.mark.parametrize("name", [
    "leak_missing.txt", "leak_extra.txt", "leak_word.txt", "leak_nan.txt", "leak_garbled.txt",
])
def test_garbled_leakage_fails(name):
    with pytest.raises(study.StudyError):
        study.read_leakage((CASES / name).read_text())


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def failed(capsys, arguments):
    assert study.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith("chains: ")
    return error


def test_main_without_a_netlist_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert "no netlist" in failed(capsys, ["--out", str(tmp_path)])


def test_main_with_a_missing_netlist_fails(capsys, tmp_path):
    failed(capsys, ["--netlist", str(tmp_path / "none.spice"), "--corner", "typ_1p20V_25C", "--out", str(tmp_path)])


def test_main_with_a_garbled_netlist_fails(capsys, tmp_path):
    failed(capsys, ["--netlist", str(CASES / "wrong_nets.spice"), "--corner", "typ_1p20V_25C",
                    "--out", str(tmp_path)])


def test_main_fails_when_ngspice_fails(monkeypatch, capsys, tmp_path):
    # The block's own inverter chain is swapped for one of two modules, so the run takes seconds
    monkeypatch.setattr(chains, "CHAINS", [INV_CHAIN])
    error = failed(capsys, ["--netlist", str(CASES / "broken_device.spice"), "--corner", "typ_1p20V_25C",
                            "--chain", INV_CHAIN.name, "--out", str(tmp_path), "--jobs", "1"])
    assert "ngspice" in error
    assert (tmp_path / "typ_1p20V_25C" / INV_CHAIN.name / "rise" / "segment0" / "deck.sp").is_file()


def test_main_inside_signoff_needs_the_corner(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    error = failed(capsys, ["--netlist", str(CASES / "broken_device.spice"), "--header", str(tmp_path / "h.spice"),
                            "--vdd", "1.2", "--out", str(tmp_path)])
    assert "corner" in error


def test_main_with_a_corner_of_no_kit_fails(capsys, tmp_path):
    failed(capsys, ["--netlist", str(CASES / "broken_device.spice"), "--header", str(tmp_path / "h.spice"),
                    "--vdd", "1.2", "--signoff-corner", "nokit_1p20V_25C", "--out", str(tmp_path)])


def test_main_without_liberty_fails_before_any_run(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(chains, "CHAINS", [INV_CHAIN])
    error = failed(capsys, ["--netlist", str(CASES / "broken_device.spice"), "--corner", "typ_1p20V_25C",
                            "--chain", INV_CHAIN.name, "--out", str(tmp_path), "--libs", str(tmp_path / "none")])
    assert "can't read" in error
    assert not (tmp_path / "typ_1p20V_25C" / INV_CHAIN.name).exists()
