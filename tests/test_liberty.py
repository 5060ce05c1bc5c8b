# ============================================================================
# test_liberty.py    Liberty data model, writer and reader
# ============================================================================

import os
from pathlib import Path

import pytest

from tidy_margins.characterise import liberty
from tidy_margins.characterise.liberty import LibertyError

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def grid(values):
    return liberty.Table("delay_2x3", [0.1, 0.3], [0.01, 0.02, 0.04], values)


def test_lookup_grid_points_and_between():
    table = grid([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0]])
    assert table.lookup(0.1, 0.01) == 1.0
    assert table.lookup(0.3, 0.04) == 9.0
    assert table.lookup(0.2, 0.01) == pytest.approx(2.0)
    assert table.lookup(0.1, 0.03) == pytest.approx(3.0)
    # middle of the cell (0.1..0.3, 0.02..0.04): mean of 2, 4, 5, 9
    assert table.lookup(0.2, 0.03) == pytest.approx(5.0)


def test_lookup_falling_values():
    table = grid([[9.0, 5.0, 3.0], [4.0, 2.0, 1.0]])
    # middle of the cell (0.1..0.3, 0.02..0.04): mean of 5, 3, 2, 1
    assert table.lookup(0.2, 0.03) == pytest.approx(2.75)
    assert table.lookup(0.3, 0.015) == pytest.approx(3.0)


def test_lookup_at_edges_and_just_past():
    table = grid([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0]])
    assert table.lookup(0.3, 0.04) == 9.0
    with pytest.raises(LibertyError):
        table.lookup(0.3001, 0.02)
    with pytest.raises(LibertyError):
        table.lookup(0.0999, 0.02)
    with pytest.raises(LibertyError):
        table.lookup(0.2, 0.0401)


def test_one_index_table():
    table = liberty.Table("passive", [0.1, 0.2], None, [[1.0, 3.0]])
    assert table.lookup(0.15) == pytest.approx(2.0)
    with pytest.raises(LibertyError):
        table.lookup(0.15, 0.01)


def test_nearest_point_both_ways():
    table = grid([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0]])
    assert table.nearest(0.16, 0.013) == (0, 0)
    assert table.nearest(0.19, 0.015) == (1, 1)
    assert table.nearest(0.31, 0.05) == (1, 2)


def test_table_shape_and_order_are_checked():
    with pytest.raises(LibertyError):
        grid([[1.0, 2.0, 4.0], [3.0, 5.0]])
    with pytest.raises(LibertyError):
        grid([[1.0, 2.0, 4.0]])
    with pytest.raises(LibertyError):
        liberty.Table("delay", [0.3, 0.1], [0.01], [[1.0], [2.0]])


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def test_cell_leakage_is_the_mean_in_either_order():
    for values in ((1.0, 4.0), (4.0, 1.0)):
        cell = liberty.Cell("tc_inv", 1.0, leakages=[liberty.Leakage(value, when)
                                                      for value, when in zip(values, ("A", "!A"))])
        assert cell.cell_leakage_power == pytest.approx(2.5)


def test_cell_without_leakage_is_refused():
    with pytest.raises(LibertyError):
        liberty.render(liberty.Library("tc", 1.2, 25, cells=[liberty.Cell("tc_gap", 1.0)]))


# ----------------------------------------------------------------------------
# Writer and reader
# ----------------------------------------------------------------------------

def sample_library():
    template = liberty.Template("delay_2x3", ["input_net_transition", "total_output_net_capacitance"],
                                [[0.1, 0.3], [0.01, 0.02, 0.04]])
    power = liberty.Template("power_2x3", ["input_transition_time", "total_output_net_capacitance"],
                             [[0.1, 0.3], [0.01, 0.02, 0.04]], "power_lut_template")
    rise = grid([[0.01, 0.02, 0.04], [0.03, 0.05, 0.09]])
    fall = grid([[0.011, 0.021, 0.041], [0.031, 0.051, 0.091]])
    energy = liberty.Table("power_2x3", [0.1, 0.3], [0.01, 0.02, 0.04], [[1e-3, 2e-3, 3e-3], [4e-3, 5e-3, 6e-3]])
    output = liberty.Pin("Y", "output", "!A", max_capacitance=0.04,
                         timings=[liberty.Timing("A", "negative_unate",
                                                 {"cell_rise": rise, "cell_fall": fall,
                                                  "rise_transition": rise, "fall_transition": fall})],
                         internal_powers=[liberty.InternalPower("A", {"rise_power": energy, "fall_power": energy})])
    source = liberty.Pin("A", "input", capacitance=0.002, rise_capacitance=0.0021, fall_capacitance=0.0019)
    inverter = liberty.Cell("tc_inv", 5.4432, [output, source],
                            [liberty.Leakage(20.0, "A"), liberty.Leakage(40.0, "!A")])
    tie = liberty.Cell("tc_tie1", 5.4432, [liberty.Pin("H", "output", "1")], [liberty.Leakage(7.5)])
    gap = liberty.Cell("tc_gap", 3.6288, [], [liberty.Leakage(0.0)])
    return liberty.Library("tc_typ", 1.2, 25, templates=[template, power], cells=[inverter, tie, gap])


def test_round_trip(tmp_path):
    original = sample_library()
    path = liberty.write(original, tmp_path / "tc_typ.lib")
    text = path.read_text()
    assert "voltage_map (VDD, 1.2);" in text and "voltage_map (VSS, 0);" in text
    assert "slew_derate_from_library : 1;" in text
    assert 'leakage_power_unit : "1pW";' in text

    again = liberty.read(path)
    assert (again.name, again.voltage, again.temperature) == ("tc_typ", 1.2, 25)
    inverter = again.cell("tc_inv")
    assert inverter.area == 5.4432
    assert inverter.cell_leakage_power == pytest.approx(30.0)
    assert [(leakage.value, leakage.when) for leakage in inverter.leakages] == [(20.0, "A"), (40.0, "!A")]
    assert inverter.pg_pins == {"VDD": "primary_power", "VSS": "primary_ground"}
    output = inverter.pin("Y")
    assert (output.function, output.max_capacitance) == ("!A", 0.04)
    timing = output.timings[0]
    assert (timing.related_pin, timing.timing_sense, timing.timing_type) == ("A", "negative_unate", "combinational")
    assert timing.tables["cell_fall"].values == original.cell("tc_inv").pin("Y").timings[0].tables["cell_fall"].values
    assert output.internal_powers[0].tables["rise_power"].lookup(0.3, 0.04) == pytest.approx(6e-3)
    assert inverter.pin("A").rise_capacitance == 0.0021
    tie = again.cell("tc_tie1")
    assert tie.leakages[0].when is None and tie.pin("H").function == "1" and not tie.pin("H").timings
    assert again.cell("tc_gap").pins == []
    assert liberty.render(again) == text


def test_arc_with_a_missing_table_is_refused():
    library = sample_library()
    del library.cell("tc_inv").pin("Y").timings[0].tables["fall_transition"]
    with pytest.raises(LibertyError, match="fall_transition"):
        liberty.render(library)


def test_reads_the_kit_liberty():
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    kit = liberty.read(path)
    inverter = kit.cell("sg13g2_inv_1")
    table = inverter.pin("Y").timings[0].tables["cell_rise"]
    assert table.lookup(0.0966, 0.0234) == pytest.approx(0.127379)
    assert table.index_2[0] == 0.001
    assert kit.cell("sg13g2_tiehi").pin("L_HI").function == "1"


def test_table_takes_its_index_from_the_template():
    library = liberty.read(CASES / "tc_cells.lib")
    table = library.cell("tc_nand2").pin("Y").timings[0].tables["cell_rise"]
    assert table.index_1 == [0.04, 0.2] and table.index_2 == [0.004, 0.02, 0.08]


@pytest.mark.parametrize("name, words", [
    ("broken_group.lib", "expected"),
    ("broken_semicolon.lib", "expected ;"),
    ("broken_string.lib", "unterminated string"),
    ("broken_table.lib", "don't fit"),
    ("broken_number.lib", "not a number"),
])
def test_broken_files_are_refused(name, words):
    with pytest.raises(LibertyError, match=words):
        liberty.read(CASES / name)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(LibertyError):
        liberty.read(tmp_path / "none.lib")


def test_text_after_the_library_is_refused():
    text = (CASES / "tc_cells.lib").read_text() + "}\n"
    with pytest.raises(LibertyError, match="unmatched"):
        liberty.read_text(text)


def test_unterminated_comment_is_refused():
    with pytest.raises(LibertyError, match="unterminated comment"):
        liberty.read_text("library (x) { /* open\n nom_voltage : 1.2; }")


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------

def test_function_precedence():
    pin = lambda name: ("pin", name)
    assert liberty.parse_function("!(A&B&C)") == ("not", ("and", [pin("A"), pin("B"), pin("C")]))
    assert liberty.parse_function("A B' + C^D") == \
        ("or", [("and", [pin("A"), ("not", pin("B"))]), ("xor", [pin("C"), pin("D")])])
    assert liberty.parse_function("(A|B)*C") == ("and", [("or", [pin("A"), pin("B")]), pin("C")])
    assert liberty.parse_function("1") == ("const", 1)
    assert liberty.function_pins(liberty.parse_function("!(A1&B)|C")) == {"A1", "B", "C"}


@pytest.mark.parametrize("text", ["A&", "(A|B", "A)", "", "A % B", "10"])
def test_garbled_function_is_refused(text):
    with pytest.raises(LibertyError):
        liberty.parse_function(text)


def test_decap_flag_is_written_and_read_back(tmp_path):
    cell = liberty.Cell("tm_decap_4", 7.2576, decap=True)
    cell.leakages.append(liberty.Leakage(460.86))
    view = liberty.Library("tidy_margins_case", 1.2, 25)
    view.cells = [cell]
    path = liberty.write(view, tmp_path / "case.lib")
    assert "is_decap_cell : true;" in path.read_text()
    assert liberty.read_text(path.read_text()).cell("tm_decap_4").decap


def test_a_garbled_decap_flag_is_refused():
    text = (CASES / "datasheet" / "decap.lib").read_text().replace("is_decap_cell : true", "is_decap_cell : maybe")
    with pytest.raises(liberty.LibertyError):
        liberty.read_text(text)
