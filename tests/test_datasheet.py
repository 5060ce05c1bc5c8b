# ============================================================================
# test_datasheet.py    datasheet reader and writer
# ============================================================================

import re
import shutil
import subprocess
import sys

import pytest

from tidy_margins import datasheet, gatecell, kit, library
from tidy_margins.characterise import corners
from tidy_margins.sizing import bench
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
    assert values["tm_tielo_1_out_v"] == pytest.approx(6.6396379206e-09, rel=1e-6, abs=0)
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


# ----------------------------------------------------------------------------
# Spare gates
# ----------------------------------------------------------------------------

NAND3 = library.cell("tm_nand3_1")
NOR3 = library.cell("tm_nor3_1")


def spare_run(leave_out=None):
    text = (CASES / "spare_power_run.txt").read_text()
    if leave_out:
        text = "".join(line for line in text.splitlines(True) if not line.startswith(f"{leave_out} "))

    def run(config, bench, corner, root):
        assert bench == "spare_power"
        return datasheet.read_figures(text, "spare_power_run.txt"), []
    return run


def generator_text(nmos_w, pmos_w, side_w=0.15, position="output"):
    return (f"NMOS_W = {nmos_w}\nPMOS_W = {pmos_w}\nSIDE_W = {side_w}   # B and C\nLENGTH = 0.13\n\n"
            f'# A\'s place in the stack\nPOSITION = "{position}"\n')


GENERATORS = {"tm_nand3_1": generator_text(0.74, 0.56), "tm_nor3_1": generator_text(0.30, 0.90)}


def generator(root, name, text):
    folder = root / "cells" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.py").write_text(text)


def spare_sheet(tmp_path, name, case="spare.lib", text=None):
    root = tmp_path / "root"
    generator(root, name, text or GENERATORS[name])
    folder = liberty_folder(tmp_path / "lib", case)
    return datasheet.build([name], tmp_path / "out", folder=folder, root=root, run=spare_run())[0].read_text()


def check_layout(text):
    lines = text.splitlines()
    headings = [line for line in lines if line.startswith("## ")]
    assert [int(re.match(r"## (\d+)\. ", line)[1]) for line in headings] == list(range(1, len(headings) + 1))
    for position, line in enumerate(lines):
        if line.startswith("|") and not lines[position - 1].startswith("|"):
            assert lines[position - 1] == "" and lines[position - 2].endswith("."), lines[position - 2]
    assert "||" not in text.replace("|---|", "")
    return lines, [line.split(". ", 1)[1] for line in headings]


def test_spare_gates_name_their_bench_figures():
    bench, figures = datasheet.bench_figures(NAND3)
    assert bench == "spare_power"
    assert [figure.name for figure in figures] == [
        "tm_nand3_1_leak_pw", "sg13g2_nand3_1_leak_pw", "nand3_leak_ratio",
        "tm_nand3_1_energy_fj", "sg13g2_nand3_1_energy_fj", "nand3_energy_ratio"]
    _, figures = datasheet.bench_figures(NOR3)
    assert {"nor3_leak_ratio", "nor3_energy_ratio", "sg13g2_nor3_1_energy_fj"} <= {figure.name for figure in figures}


def test_spare_power_prints_every_datasheet_figure():
    deck = (ROOT / "benches" / "spare_power.sp").read_text()
    printed = {name for line in re.findall(r"(?m)^print (.+)$", deck) for name in line.split()}
    for cell in (NAND3, NOR3):
        _, figures = datasheet.bench_figures(cell)
        assert {figure.name for figure in figures} <= printed


def test_truth_tables():
    rows = datasheet.truth_table(NAND3)
    assert [tuple(levels.values()) for levels, _ in rows] == [
        (0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)]
    assert [out["Y"] for _, out in rows] == [1, 1, 1, 1, 1, 1, 1, 0]
    assert [out["Y"] for _, out in datasheet.truth_table(NOR3)] == [1, 0, 0, 0, 0, 0, 0, 0]


def test_inputs_are_held_at_the_level_that_lets_a_through():
    assert datasheet.through_level(NAND3, "A", "Y") == 1
    assert datasheet.through_level(NOR3, "A", "Y") == 0


def test_least_leaking_state():
    assert datasheet.least_leaking([("A&B&C", 2.0), ("!A&!B&!C", 1.0)]) == 1
    assert datasheet.least_leaking([("!A&!B&!C", 1.0), ("A&B&C", 2.0)]) == 0
    assert datasheet.least_leaking([("A&B&C", 1.0), ("!A&!B&!C", 1.0)]) == 0


def test_least_leaking_vector_at_every_corner():
    names = corner_names()
    leakage = {name: (NAND3.area, [("!A&!B&!C", 5.0), ("A&B&!C", 3.0), ("A&B&C", 3.0)]) for name in names}
    sentence = datasheet.leakage_sentence(NAND3, names, leakage, "lib")
    assert sentence.startswith("The least leakage is drawn with A B C at 110 (state A&B&!C) at every corner")

    leakage[names[1]] = (NAND3.area, [("!A&!B&!C", 2.0), ("A&B&!C", 3.0), ("A&B&C", 3.0)])
    sentence = datasheet.leakage_sentence(NAND3, names, leakage, "lib")
    assert sentence == (f"The corners disagree on the least-leaking vector of A B C. It is 110 (state A&B&!C) at "
                        f"{names[0]}, 000 (state !A&!B&!C) at {names[1]} and 110 (state A&B&!C) at {names[2]}.")


def test_state_of_more_than_one_vector_fails():
    with pytest.raises(datasheet.DatasheetError, match="names 2 input vectors"):
        datasheet.state_vector(NAND3, "A&B", "case")


def test_nand3_datasheet(tmp_path):
    text = spare_sheet(tmp_path, "tm_nand3_1")
    lines, titles = check_layout(text)
    assert titles == ["Function", "Pins", "Size", "Leakage", "Timing", "Energy", "Testbench figures", "Runs"]
    assert "In the series stack, A drives the NMOS next to Y, B the middle one and C the one next to VSS." in lines[2]
    assert "The PMOS of A is 0.56 um wide and those of B and C 0.15 um" in lines[2]
    assert "B and C therefore drive Y high more weakly than A." in lines[2]
    assert "chains built with sg13g2_nand3_1 and the kit's ties" in lines[2]

    start = lines.index("| A | B | C | Y |")
    assert lines[start + 2:start + 10] == [
        "| 0 | 0 | 0 | 1 |", "| 0 | 0 | 1 | 1 |", "| 0 | 1 | 0 | 1 |", "| 0 | 1 | 1 | 1 |",
        "| 1 | 0 | 0 | 1 |", "| 1 | 0 | 1 | 1 |", "| 1 | 1 | 0 | 1 |", "| 1 | 1 | 1 | 0 |"]
    assert "| Y | output | signal |" in lines
    assert "| A | 3.284 | 3.284 |" in lines and "| C | 3.006 | 2.943 |" in lines

    # spare.lib at 0.1 ns: the 0.004 pF column, and 0.064 pF between 0.032 and 0.07
    assert "| A | 0.004 | 65.16 | 89.66 | 43.75 | 65.50 |" in lines
    assert "| A | 0.064 | 234.6 | 448.1 | 269.9 | 532.2 |" in lines
    assert "| A | 0.004 | 5.327 | 0.4380 |" in lines
    assert "| Y | 0.3000 | 0.3000 | 0.3000 |" in lines
    assert "drawn with A B C at 110 (state A&B&!C) at every corner" in text

    assert "B and C are held at 1, the level that lets A through" in text
    assert "| Leakage of tm_nand3_1 over sg13g2_nand3_1 | ratio | 0.3736 | 0.3736 | 0.3736 |" in lines
    assert "| Internal energy of tm_nand3_1 over sg13g2_nand3_1 | ratio | 0.7669 | 0.7669 | 0.7669 |" in lines
    assert "bounds nand3_leak_ratio to at most 0.5 at every corner (row nand3_leakage_ratio)." in text
    assert "bounds nand3_energy_ratio to at most 1 at every corner (row nand3_energy_ratio)." in text
    assert "sets nand3_leak_ratio a stretch goal of at most 0.2, which gates nothing (row nand3_leakage_stretch)." in text
    assert "sets nand3_energy_ratio a stretch goal of at most 0.5" in text
    assert "nor3" not in text
    for name in corner_names():
        assert f"`signoff sim signoff/tidy_margins.toml spare_power --corner {name}`" in text


def test_nor3_datasheet(tmp_path):
    text = spare_sheet(tmp_path, "tm_nor3_1")
    lines, _ = check_layout(text)
    assert "Three thin-oxide PMOS (w = 0.90 um) in series pull Y high" in lines[2]
    assert "The NMOS of A is 0.30 um wide" in lines[2]
    start = lines.index("| A | B | C | Y |")
    assert [row[-5:] for row in lines[start + 2:start + 10]] == ["| 1 |"] + ["| 0 |"] * 7
    assert "drawn with A B C at 111 (state A&B&C) at every corner" in text
    assert "B and C are held at 0, the level that lets A through" in text
    assert "| Leakage of tm_nor3_1 over sg13g2_nor3_1 | ratio | 0.3683 | 0.3683 | 0.3683 |" in lines
    assert "(row nor3_energy_stretch)" in text


def test_spare_datasheet_fails_without_a_bench_figure(tmp_path):
    folder = liberty_folder(tmp_path / "lib", "spare.lib")
    with pytest.raises(datasheet.DatasheetError, match="nand3_energy_ratio"):
        datasheet.build(["tm_nand3_1"], tmp_path / "out", folder=folder, run=spare_run("nand3_energy_ratio"))
    assert not (tmp_path / "out" / "tm_nand3_1.md").exists()


def cut(text, pattern):
    """The Liberty text without the first group that pattern opens, tm_nand3_1's."""
    found = re.search(pattern + r" \{.*?\n\1\}\n", text, re.DOTALL)
    assert found
    return text[:found.start()] + text[found.end():]


@pytest.mark.parametrize("pattern, message", [
    (r"(?m)^( +)pin \(C\)", "no pin C"),
    (r"(?m)^( +)fall_power \(energy_3x5\)", "no fall_power"),
    (r"(?m)^( +)rise_transition \(delay_3x5\)", "no rise_transition"),
])
def test_spare_datasheet_fails_without_a_liberty_part(tmp_path, pattern, message):
    (tmp_path / "cut.lib").write_text(cut((CASES / "spare.lib").read_text(), pattern))
    folder = liberty_folder(tmp_path / "lib", tmp_path / "cut.lib")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.build(["tm_nand3_1"], tmp_path / "out", folder=folder, run=spare_run())


def test_spare_datasheet_fails_without_liberty_tables():
    names = corner_names()
    leakage = {name: datasheet.read_leakage(CASES / "spare.lib", "tm_nand3_1") for name in names}
    bench, figures = datasheet.bench_figures(NAND3)
    values = {name: spare_run()(None, bench, name, None)[0] for name in names}
    with pytest.raises(datasheet.DatasheetError, match="no Liberty tables"):
        datasheet.render(NAND3, names, leakage, bench, figures, values, [])


# ----------------------------------------------------------------------------
# Sizes from the spare gate generators
# ----------------------------------------------------------------------------

PLACES = {"output": ("A", "B", "C"), "middle": ("B", "A", "C"), "rail": ("B", "C", "A")}


@pytest.mark.parametrize("position", PLACES)
@pytest.mark.parametrize("name, stack, rail", [("tm_nand3_1", "NMOS", "VSS"), ("tm_nor3_1", "PMOS", "VDD")])
def test_spare_paragraph_places_each_input(tmp_path, name, stack, rail, position):
    widths = (0.42, 0.56) if stack == "NMOS" else (0.3, 0.745)
    text = generator_text(*widths, 0.22, position)
    design = spare_sheet(tmp_path, name, text=text).splitlines()[2]
    near, middle, far = PLACES[position]
    assert (f"In the series stack, {near} drives the {stack} next to Y, {middle} the middle one and {far} "
            f"the one next to {rail}.") in design
    width = "0.42" if stack == "NMOS" else "0.745"
    assert f"Three thin-oxide {stack} (w = {width} um) in series" in design
    assert "those of B and C 0.22 um" in design and "all of l = 0.13 um" in design
    assert "more weakly than A" in design
    assert "The sizes and the place of A come from the spare gate sizing study." in design


def test_spare_paragraph_with_b_and_c_as_wide_as_a(tmp_path):
    design = spare_sheet(tmp_path, "tm_nand3_1", text=generator_text(0.74, 0.3, 0.3)).splitlines()[2]
    assert "The PMOS of A, B and C are 0.30 um wide each." in design
    assert "more weakly" not in design


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("LENGTH = 0.13\n", ""), "sets no LENGTH"),
    (lambda text: text.replace('POSITION = "output"\n', ""), "sets no POSITION"),
    (lambda text: text.replace("0.56", "wide"), r"tm_nand3_1\.py:2: .*PMOS_W is not a number"),
    (lambda text: text.replace("0.74", "nan"), r"tm_nand3_1\.py:1: .*NMOS_W is not a positive size"),
    (lambda text: text.replace('"output"', '"top"'), r"tm_nand3_1\.py:7: .*POSITION is output, middle, rail"),
    (lambda text: text.replace('"output"', "output"), "POSITION is output, middle, rail in quotes"),
    (lambda text: text + "SIDE_W = 0.22\n", "SIDE_W is set a second time"),
    (lambda text: text.replace("0.15", "0.9"), "B and C of 0.9 um are wider than A's PMOS"),
])
def test_garbled_spare_generator_fails(tmp_path, change, message):
    text = change(GENERATORS["tm_nand3_1"])
    assert text != GENERATORS["tm_nand3_1"]
    with pytest.raises(datasheet.DatasheetError, match=message):
        spare_sheet(tmp_path, "tm_nand3_1", text=text)
    assert not (tmp_path / "out" / "tm_nand3_1.md").exists()


def test_missing_spare_generator_fails(tmp_path):
    folder = liberty_folder(tmp_path / "lib", "spare.lib")
    with pytest.raises(datasheet.DatasheetError, match="no generator for tm_nor3_1"):
        datasheet.build(["tm_nor3_1"], tmp_path / "out", folder=folder, root=tmp_path, run=spare_run())


def test_generator_sizes_are_read_without_klayout(tmp_path):
    generator(tmp_path, "tm_nor3_1", GENERATORS["tm_nor3_1"].replace('"output"', "'rail'"))
    assert library.generator_sizes("tm_nor3_1", tmp_path) == library.Sizes(0.3, 0.9, 0.15, 0.13, "rail")
    found = subprocess.run([sys.executable, "-c", "import sys, tidy_margins.datasheet; "
                            "print('klayout' in sys.modules)"], cwd=ROOT, capture_output=True, text=True)
    assert found.stdout == "False\n", found.stderr


def test_stack_orders_agree_with_the_layout_and_the_study():
    assert library.ORDERS == gatecell.ORDERS == bench.ORDERS == PLACES
