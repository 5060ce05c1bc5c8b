# ============================================================================
# test_datasheet.py    datasheet reader and writer
# ============================================================================

import re
import shutil

import pytest

from tidy_margins import datasheet, kit, library
from tidy_margins.characterise import corners
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "datasheet"
TIEHI = library.cell("tm_tiehi_1")


def corner_names():
    return [corner.name for corner in corners.load()]


def liberty_folder(folder, case="tie.lib"):
    folder.mkdir()
    for name in corner_names():
        shutil.copy(CASES / case, folder / f"{library.NAME}_{name}.lib")
    return folder


def canned(log="tie_dc_run.txt", missed=()):
    def run(config, bench, corner, root):
        return datasheet.read_figures((CASES / log).read_text(), log), list(missed)
    return run


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def test_leakage_is_read_in_pw():
    area, states = datasheet.read_leakage(CASES / "tie.lib", "tm_tiehi_1")
    assert area == pytest.approx(5.4432)
    assert states == [("", pytest.approx(6.04551))]


def test_leakage_in_nw_is_scaled_to_pw():
    _, states = datasheet.read_leakage(CASES / "nanowatt.lib", "tm_tiehi_1")
    assert states[0][1] == pytest.approx(6045.51)


def test_garbled_liberty_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_leakage(CASES / "garbled.lib", "tm_tiehi_1")


def test_unknown_power_unit_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_leakage(CASES / "bad_unit.lib", "tm_tiehi_1")


def test_cell_missing_from_liberty_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_leakage(CASES / "tie.lib", "tm_tap_1")


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_leakage(tmp_path / "absent.lib", "tm_tiehi_1")


def test_area_just_inside_the_tolerance_passes():
    drawn = TIEHI.sites * kit.SITE_WIDTH * kit.ROW_HEIGHT
    for factor in (1 + 0.99 * datasheet.AREA_TOLERANCE, 1 - 0.99 * datasheet.AREA_TOLERANCE):
        assert datasheet.check_area(TIEHI, drawn * factor, "case") == pytest.approx(drawn)


def test_area_just_past_the_tolerance_fails():
    drawn = TIEHI.sites * kit.SITE_WIDTH * kit.ROW_HEIGHT
    for factor in (1 + 1.01 * datasheet.AREA_TOLERANCE, 1 - 1.01 * datasheet.AREA_TOLERANCE):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.check_area(TIEHI, drawn * factor, "case")


# ----------------------------------------------------------------------------
# Testbench figures
# ----------------------------------------------------------------------------

def test_figures_are_read_from_a_log():
    values = datasheet.read_figures((CASES / "tie_dc_run.txt").read_text())
    assert values["tiehi_leak_ratio"] == pytest.approx(0.11364222899)
    assert values["tm_tielo_1_out_v"] == pytest.approx(6.6396379206e-09)
    assert len(values) == 14


def test_garbled_figure_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures((CASES / "garbled_run.txt").read_text())


def test_figure_without_a_finite_value_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures("tiehi_leak_ratio = nan\n")


def test_figure_printed_twice_with_different_values_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures("tiehi_leak_ratio = 0.1\ntiehi_leak_ratio = 0.2\n")


def test_missing_bench_figure_fails(tmp_path):
    folder = liberty_folder(tmp_path / "lib")
    with pytest.raises(datasheet.DatasheetError, match="tm_tiehi_1_out_v"):
        datasheet.build(["tm_tiehi_1"], tmp_path / "out", folder=folder, run=canned("short_run.txt"))
    assert not (tmp_path / "out" / "tm_tiehi_1.md").exists()


def test_failed_signoff_run_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.simulate("tests/cases/datasheet/absent.toml", "tie_dc", corner_names()[0])


def test_missed_rows_are_read_from_signoff_output():
    text = (CASES / "sim_missed.txt").read_text()
    assert datasheet.ROW_MISSED.findall(text) == ["tiehi_leakage_ratio"]
    assert datasheet.RUN_FOLDER.search(text)[1] == "build/signoff/tidy_margins.sim.tie_dc/spec"


def test_tie_cells_name_their_bench_figures():
    bench, figures = datasheet.bench_figures(TIEHI)
    assert bench == "tie_dc"
    assert [figure.name for figure in figures] == [
        "tm_tiehi_1_leak_pw", "sg13g2_tiehi_leak_pw", "tiehi_leak_ratio", "tm_tiehi_1_out_v", "tm_tiehi_1_loaded_v"]
    assert datasheet.bench_figures(library.cell("tm_tap_1")) == (None, [])


# ----------------------------------------------------------------------------
# Written datasheet
# ----------------------------------------------------------------------------

def test_datasheet_is_deterministic(tmp_path):
    folder = liberty_folder(tmp_path / "lib")
    first = datasheet.build(["tm_tiehi_1"], tmp_path / "a", folder=folder, run=canned())
    second = datasheet.build(["tm_tiehi_1"], tmp_path / "b", folder=folder, run=canned())
    assert first[0].read_text() == second[0].read_text()


def test_datasheet_sections_and_tables(tmp_path):
    folder = liberty_folder(tmp_path / "lib")
    text = datasheet.build(["tm_tiehi_1"], tmp_path / "out", folder=folder, run=canned())[0].read_text()
    lines = text.splitlines()

    headings = [line for line in lines if line.startswith("## ")]
    assert [int(re.match(r"## (\d+)\. ", line)[1]) for line in headings] == list(range(1, len(headings) + 1))

    for position, line in enumerate(lines):
        if line.startswith("|") and not lines[position - 1].startswith("|"):
            assert lines[position - 1] == "" and lines[position - 2].endswith("."), lines[position - 2]

    assert "| Leakage power of tm_tiehi_1 | pW | 6.046 | 6.046 | 6.046 |" in lines
    assert "| no inputs | 6.046 | 6.046 | 6.046 |" in lines
    assert "at most 1" in text
    for name in corner_names():
        assert f"`signoff sim signoff/tidy_margins.toml tie_dc --corner {name}`" in text
    assert "||" not in text.replace("|---|", "")


def test_a_row_that_signoff_missed_is_named(tmp_path):
    folder = liberty_folder(tmp_path / "lib")
    run = canned(missed=["tiehi_leakage_ratio"])
    text = datasheet.build(["tm_tiehi_1"], tmp_path / "out", folder=folder, run=run)[0].read_text()
    assert f"signoff sim reported the row missed at {', '.join(corner_names())}." in text


# ----------------------------------------------------------------------------
# Decaps
# ----------------------------------------------------------------------------

def test_decaps_name_their_bench_figures():
    bench, figures = datasheet.bench_figures(library.cell("tm_decap_4"))
    names = [figure.name for figure in figures]
    assert bench == "decap_dc"
    assert {"decap4_cap_ratio", "decap4_cap_ratio_1ghz", "decap4_leak_per_cap_ratio"} <= set(names)
    _, figures = datasheet.bench_figures(library.cell("tm_decap_8"))
    names = [figure.name for figure in figures]
    assert {"decap8_density_ratio", "decap8_density_ratio_1ghz", "decap8_leak_per_cap_ratio"} <= set(names)
    assert "decap8_cap_ratio" not in names


def test_decap_datasheet_shows_capacitance_against_frequency(tmp_path):
    folder = liberty_folder(tmp_path / "lib", "decap.lib")
    run = canned("decap_dc_run.txt", missed=["decap4_capacitance_stretch"])
    text = datasheet.build(["tm_decap_4"], tmp_path / "out", folder=folder, run=run)[0].read_text()
    lines = text.splitlines()
    start = lines.index("| Frequency | " + " | ".join(corner_names()) + " |")
    assert [line.split(" | ")[0] for line in lines[start + 2:start + 7]] == [
        "| 1 MHz", "| 10 MHz", "| 100 MHz", "| 1 GHz", "| 10 GHz"]
    assert lines[start + 2] == "| 1 MHz | 22.36 | 22.36 | 22.36 |"
    assert ("stretch goal of at least 1.5, which gates nothing (row decap4_capacitance_stretch). "
            f"signoff sim reported the row missed at {', '.join(corner_names())}.") in text
    assert "decap4_cap_ratio to at least 1 at every corner (row decap4_capacitance_ratio)." in text


def test_decap_datasheet_fails_without_a_sweep_figure(tmp_path):
    folder = liberty_folder(tmp_path / "lib", "decap.lib")
    with pytest.raises(datasheet.DatasheetError, match="tm_decap_4_cap_10ghz_ff"):
        datasheet.build(["tm_decap_4"], tmp_path / "out", folder=folder, run=canned("decap_dc_short_run.txt"))
