# ============================================================================
# test_characterise.py    corners, ngspice runs and leakage
# ============================================================================

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from tidy_margins import kit, library
from tidy_margins.characterise import CharacteriseError, corners, leakage, liberty, run, spice

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
LOCKED    = tomllib.loads((ROOT / "signoff" / "tidy_margins.limits.toml").read_text())["corner"]

TYPICAL   = corners.find("typ_1p20V_25C")


def make_cell(name, pins, functions=None, kind="logic"):
    return library.Cell(name, 2, "CORE", "test cell", pins, functions or {}, kind=kind)


SUPPLIES     = {"VDD": "INOUT", "VSS": "INOUT"}
LEAK_HIGH    = make_cell("tc_leak_high", {"A": "INPUT", "Y": "OUTPUT", **SUPPLIES}, {"Y": "A"})
LEAK_LOW     = make_cell("tc_leak_low", {"A": "INPUT", "Y": "OUTPUT", **SUPPLIES}, {"Y": "A"})
TIE_RESISTOR = make_cell("tc_tie_resistor", {"Y": "OUTPUT", **SUPPLIES}, {"Y": "1"}, "tie")
BACKFEED     = make_cell("tc_backfeed", dict(SUPPLIES), kind="physical")
CAPACITOR    = make_cell("tc_capacitor", dict(SUPPLIES), kind="physical")


def case_netlists(*cells):
    return {cell.name: CASES / f"{cell.name}.spice" for cell in cells}


# ----------------------------------------------------------------------------
# Corners and models
# ----------------------------------------------------------------------------

def test_locked_corners_are_read():
    found = corners.load()
    assert [corner.name for corner in found] == [entry["name"] for entry in LOCKED]
    for corner, entry in zip(found, LOCKED):
        assert (corner.process, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], entry["temp"])
        assert (corner.res, corner.cap) == (entry.get("res", "typ"), entry.get("cap", "typ"))


def test_model_sections_follow_the_corner():
    for corner in corners.load():
        lines = corners.model_lines(corner)
        sections = {Path(line.split()[1]).name: line.split()[2] for line in lines if line.startswith(".lib ")}
        assert sections == {
            "cornerMOSlv.lib": f"mos_{corner.process}", "cornerMOShv.lib": f"mos_{corner.process}",
            "cornerRES.lib": f"res_{corner.res}", "cornerCAP.lib": f"cap_{corner.cap}",
            "cornerHBT.lib": "hbt_typ", "cornerDIO.lib": f"dio_{corner.process}"}
        assert f".temp {corner.temp:g}" in lines and f".param vdd={corner.vdd:g}" in lines
        assert any(line.endswith("sg13g2_bondpad.lib") for line in lines)
    skewed = corners.model_lines(corners.Corner("skewed", "sf", 1.2, 25))
    assert [line for line in skewed if "cornerDIO" in line][0].endswith(" dio_tt")


def test_start_up_file_loads_every_compiled_model():
    lines = corners.spiceinit_lines()
    osdi = sorted((kit.root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    assert lines[:2] == ["set num_threads=1", "set ng_nomodcheck"]
    assert [line for line in lines if line.startswith("osdi ")] == [f"osdi {path}" for path in osdi]


def test_wrong_kit_is_refused(tmp_path):
    text = (ROOT / "signoff" / "tidy_margins.limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('kit  = "ihp-sg13g2"', 'kit  = "nokit"'))
    with pytest.raises(CharacteriseError, match="nokit"):
        corners.load(path)


@pytest.mark.parametrize("entry, words", [
    ({"name": "x", "process": "tx", "vdd": 1.2, "temp": 25}, "process"),
    ({"name": "x", "process": "tt", "vdd": 1.2, "temp": 25, "res": "worst"}, "res"),
    ({"name": "x", "process": "tt", "vdd": 0, "temp": 25}, "positive"),
    ({"name": "x", "process": "tt", "temp": 25}, "no vdd"),
    ({"name": "x", "process": "tt", "vdd": 1.2, "temp": 25, "volts": 1}, "unknown"),
])
def test_bad_corner_is_refused(entry, words):
    with pytest.raises(CharacteriseError, match=words):
        corners.parse(entry, "limits")


def test_unknown_corner_is_refused():
    with pytest.raises(CharacteriseError, match="typ_1p20V_25C"):
        corners.find("typ_1p2V")


# ----------------------------------------------------------------------------
# Netlists and results
# ----------------------------------------------------------------------------

def test_ports_and_continuation(tmp_path):
    path = tmp_path / "tc.spice"
    path.write_text(".subckt other Q\n.ends\n.subckt tc_cell A B\n+ Y VDD VSS\n.ends\n")
    assert spice.subckt_ports(path, "tc_cell") == ["A", "B", "Y", "VDD", "VSS"]
    with pytest.raises(CharacteriseError, match="no subcircuit"):
        spice.subckt_ports(path, "tc_absent")
    with pytest.raises(CharacteriseError, match="no netlist"):
        spice.subckt_ports(tmp_path / "none.spice", "tc_cell")


def test_results_are_parsed_strictly():
    assert spice.parse_results("supply_0_0 = -5.03e-12\n\nsupply_0_1 = 1e-3\n") == \
        {"supply_0_0": -5.03e-12, "supply_0_1": 1e-3}
    with pytest.raises(CharacteriseError, match="unparsed"):
        spice.parse_results((CASES / "results_garbled.txt").read_text())
    with pytest.raises(CharacteriseError, match="nan"):
        spice.parse_results((CASES / "results_nan.txt").read_text())
    with pytest.raises(CharacteriseError, match="twice"):
        spice.parse_results("a = 1\na = 2\n")


# ----------------------------------------------------------------------------
# Leakage against hand calculations
# ----------------------------------------------------------------------------

def expected_leakage(cell, level, vdd):
    """1.2 Mohm between the rails plus a 1 uS transconductor that pulls VDD down with A (or with !A)."""
    drive = level if cell is LEAK_HIGH else 1 - level
    return vdd ** 2 / 1.2e6 + 1e-6 * vdd * (drive * vdd)


def test_leakage_states_both_ways(tmp_path):
    cells = [LEAK_HIGH, LEAK_LOW, TIE_RESISTOR]
    found = leakage.measure(cells, case_netlists(*cells), TYPICAL, tmp_path)
    for cell in (LEAK_HIGH, LEAK_LOW):
        states = found[cell.name]
        assert [state.when for state in states] == ["!A", "A"]
        for state in states:
            assert state.power == pytest.approx(expected_leakage(cell, state.levels["A"], TYPICAL.vdd), rel=1e-6)
    assert found["tc_leak_high"][1].power > found["tc_leak_high"][0].power
    assert found["tc_leak_low"][0].power > found["tc_leak_low"][1].power
    assert found["tc_tie_resistor"][0].when is None


def test_liberty_leakage_of_a_tie_cell(tmp_path):
    slow = corners.find("slow_1p08V_125C")
    path = run.characterise(slow, [TIE_RESISTOR, CAPACITOR], CASES, tmp_path / "lib", tmp_path / "work")
    view = liberty.read(path)
    tie = view.cell("tc_tie_resistor")
    assert tie.cell_leakage_power == pytest.approx(slow.vdd ** 2 / 1e6 * 1e12, rel=1e-6)
    assert [(leakage.when, leakage.value) for leakage in tie.leakages] == [(None, tie.cell_leakage_power)]
    assert tie.pin("Y").function == "1" and tie.pin("Y").timings == []
    assert tie.area == pytest.approx(2 * 0.48 * 3.78)
    assert view.cell("tc_capacitor").cell_leakage_power == 0
    assert (view.voltage, view.temperature) == (slow.vdd, slow.temp)
    assert sorted(path.parent.parent.glob("work/slow_1p08V_125C/leakage_*/deck.sp"))


def test_leakage_does_not_hang_on_the_number_of_workers(tmp_path):
    # Each cell has a deck of its own, so one worker or two write the same file
    cells = [TIE_RESISTOR, CAPACITOR]
    texts = [run.characterise(TYPICAL, cells, CASES, tmp_path / f"lib{jobs}", tmp_path / f"work{jobs}",
                              jobs).read_text() for jobs in (1, 2)]
    assert texts[0] == texts[1]
    assert len(list((tmp_path / "work1" / TYPICAL.name).glob("leakage_*"))) == 2


def test_current_back_into_the_supply_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="takes .* back"):
        leakage.measure([BACKFEED], case_netlists(BACKFEED), TYPICAL, tmp_path)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        run.characterise(TYPICAL, [TIE_RESISTOR], tmp_path, tmp_path / "lib", tmp_path / "work")
    assert run.main(["--corner", TYPICAL.name, "--cells", "tm_tiehi_1", "--netlists", str(tmp_path),
                     "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")]) == 1
    assert not (tmp_path / "lib").exists()


def test_failed_simulation_fails(tmp_path):
    broken = make_cell("tc_broken_model", dict(SUPPLIES), kind="physical")
    with pytest.raises(CharacteriseError, match="ngspice"):
        leakage.measure([broken], case_netlists(broken), TYPICAL, tmp_path)


def test_missing_measurement_fails(tmp_path):
    control = spice.measure("present", "1")
    with pytest.raises(CharacteriseError, match="no value for absent"):
        spice.run(tmp_path, "missing value", TYPICAL, [], ["r1 a 0 1k", "v1 a 0 1"], ["op", *control],
                  ["present", "absent"])


def test_error_in_the_log_fails(tmp_path):
    control = ["op", "let stray = v(nowhere)", *spice.measure("present", "1")]
    with pytest.raises(CharacteriseError, match="reported"):
        spice.run(tmp_path, "error in the log", TYPICAL, [], ["r1 a 0 1k", "v1 a 0 1"], control, ["present"])


def test_port_mismatch_fails(tmp_path):
    cell = make_cell("tc_wrong_ports", {"A": "INPUT", "Y": "OUTPUT", **SUPPLIES}, {"Y": "A"})
    with pytest.raises(CharacteriseError, match="differ"):
        leakage.measure([cell], case_netlists(cell), TYPICAL, tmp_path)


def test_logic_cell_without_arcs_is_refused():
    with pytest.raises(CharacteriseError, match="arcs"):
        run.describe(LEAK_HIGH, [])


def test_unknown_cell_fails_the_command(tmp_path, capsys):
    assert run.main(["--corner", TYPICAL.name, "--cells", "tm_absent_1", "--out", str(tmp_path)]) == 1
    assert "tm_absent_1" in capsys.readouterr().err


def test_kit_set_names_its_own_liberty(tmp_path, capsys):
    assert run.liberty_name(TYPICAL, library.KIT_NAME) == "kit_typ_1p20V_25C"
    # A library cell is no kit cell of the chains
    assert run.main(["--set", "kit", "--corner", TYPICAL.name, "--cells", "tm_nand3_1", "--out", str(tmp_path)]) == 1
    assert "not a kit cell" in capsys.readouterr().err
    assert sorted(library.KIT_CHAIN) == sorted(["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_buf_1",
                                                "sg13g2_xor2_1", "sg13g2_nand3_1", "sg13g2_nor3_1"])


# ----------------------------------------------------------------------------
# Extracted tie cell against a transient average
# ----------------------------------------------------------------------------

def test_tiehi_leakage_against_transient_average(tmp_path):
    netlist = EXTRACTED / "tm_tiehi_1.spice"
    assert netlist.is_file(), f"{netlist} is missing: run signoff extract first"
    assert run.main(["--corner", TYPICAL.name, "--cells", "tm_tiehi_1", "--netlists", str(EXTRACTED),
                     "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")]) == 0
    reported = liberty.read(tmp_path / "lib" / "tidy_margins_typ_1p20V_25C.lib").cell("tm_tiehi_1").cell_leakage_power

    # Second method: mean supply current over 200 ns of transient, with the output loaded by 1 fF
    folder = tmp_path / "transient"
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(corners.spiceinit_lines()) + "\n")
    deck = [
        "* tm_tiehi_1 supply current, transient",
        *corners.model_lines(TYPICAL),
        f".include {netlist}",
        "xtie high rail 0 tm_tiehi_1",
        "cload high 0 1f",
        "vrail rail 0 {vdd}",
        ".tran 0.1n 200n",
        ".meas tran average_current avg i(vrail) from=20n to=200n",
        ".end",
    ]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    match = re.search(r"^average_current\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert match, done.stdout[-2000:]
    average_power_pw = -float(match[1]) * TYPICAL.vdd * 1e12
    assert average_power_pw > 0
    assert reported == pytest.approx(average_power_pw, rel=0.02), (reported, average_power_pw)


# ----------------------------------------------------------------------------
# Both sets in one run
# ----------------------------------------------------------------------------

def test_both_sets_share_one_build_of_the_driver_edges(tmp_path, monkeypatch):
    built, given = [], []
    monkeypatch.setattr(run.drivers, "build", lambda *args: built.append(args[0].name) or f"edges {args[0].name}")
    monkeypatch.setattr(run, "characterise",
                        lambda corner, cells, netlists, out, work, jobs, name, drive: given.append((name, drive)) or
                        Path(out, f"{name}.lib"))
    assert run.main(["--set", "tidy_margins", "--set", "kit", "--all", "--out", str(tmp_path)]) == 0
    assert built == [corner.name for corner in corners.load()]
    assert given == [(name, f"edges {corner.name}") for corner in corners.load() for name in ("tidy_margins", "kit")]


def test_cells_of_two_sets_are_refused(tmp_path, capsys):
    assert run.main(["--set", "tidy_margins", "--set", "kit", "--corner", TYPICAL.name, "--cells", "tm_nand3_1",
                     "--out", str(tmp_path)]) == 1
    assert "one set" in capsys.readouterr().err
