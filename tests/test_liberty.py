# ============================================================================
# test_liberty.py    Liberty data model, writer and reader
# ============================================================================

import os
import shutil
import subprocess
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
# Driver waveforms
# ----------------------------------------------------------------------------

SLEWS    = [0.1, 0.3]
VOLTAGES = [0, 0.25, 0.5, 0.75, 1]
TIMES    = [[0, 0.031, 0.052, 0.079, 0.16], [0, 0.09, 0.155, 0.235, 0.48]]


def edge(slews=SLEWS, voltages=VOLTAGES, times=TIMES, template="driver_waveform_2x5"):
    return liberty.DriverWaveform("tc_inv_edge", template, slews, voltages, times)


def waveform_library():
    library = sample_library()
    library.templates.append(liberty.Template("driver_waveform_2x5", list(liberty.WAVEFORM_VARIABLES),
                                              [SLEWS, VOLTAGES]))
    library.waveforms.append(edge())
    inverter = library.cell("tc_inv")
    inverter.driver_waveform_rise = inverter.driver_waveform_fall = "tc_inv_edge"
    return library


def test_waveform_round_trip(tmp_path):
    original = waveform_library()
    path = liberty.write(original, tmp_path / "tc_typ.lib")
    text = path.read_text()
    assert """
  normalized_driver_waveform (driver_waveform_2x5) {
    driver_waveform_name : "tc_inv_edge";
    index_1 ("0.1, 0.3");
    index_2 ("0, 0.25, 0.5, 0.75, 1");
    values ( \\
      "0, 0.031, 0.052, 0.079, 0.16", \\
      "0, 0.09, 0.155, 0.235, 0.48" \\
    );
  }
  cell (tc_inv) {
    area : 5.4432;
    driver_waveform_rise : "tc_inv_edge";
    driver_waveform_fall : "tc_inv_edge";
    cell_leakage_power : 30;
""" in text
    assert text.index("lu_table_template (driver_waveform_2x5)") < text.index("normalized_driver_waveform")

    again = liberty.read(path)
    assert again.waveforms == original.waveforms
    assert again.templates == original.templates
    inverter = again.cell("tc_inv")
    assert (inverter.driver_waveform_rise, inverter.driver_waveform_fall) == ("tc_inv_edge", "tc_inv_edge")
    assert again.cell("tc_tie1").driver_waveform_rise is None
    assert again.waveform("tc_inv_edge").points(0.3) == list(zip(TIMES[1], VOLTAGES))
    assert liberty.render(again) == text


def test_pin_level_waveform_names_round_trip():
    library = waveform_library()
    library.cell("tc_inv").pin("A").driver_waveform_fall = "tc_inv_edge"
    again = liberty.read_text(liberty.render(library))
    assert again.cell("tc_inv").pin("A").driver_waveform_fall == "tc_inv_edge"
    assert again.cell("tc_inv").pin("A").driver_waveform_rise is None


def test_waveform_takes_its_index_from_the_template():
    library = liberty.read(CASES / "tc_driver_waveform.lib")
    assert library.waveform("tc_inv_edge") == edge()
    with pytest.raises(LibertyError, match="no driver waveform"):
        library.waveform("tc_buf_edge")


def test_close_times_stay_apart():
    library = waveform_library()
    times = [[0, 0.031, 0.1234561, 0.1234564, 0.16], [0, 0.09, 0.155, 0.235, 0.48]]
    library.waveforms = [edge(times=times)]
    text = liberty.render(library)
    assert '"0, 0.031, 0.1234561, 0.1234564, 0.16"' in text and '"0, 0.09, 0.155, 0.235, 0.48"' in text
    again = liberty.read_text(text)
    assert again.waveform("tc_inv_edge").times == times


def test_waveform_limits():
    assert edge(times=[[0, 0.031, 0.052, 0.079, 0.16], [0, 0.09, 0.155, 0.155 + 1e-9, 0.48]])
    with pytest.raises(LibertyError, match="strictly increasing"):
        edge(times=[[0, 0.031, 0.052, 0.079, 0.16], [0, 0.09, 0.155, 0.155, 0.48]])

    with pytest.raises(LibertyError, match="exactly 1"):
        edge(voltages=[0, 0.25, 0.5, 0.75, 0.99])
    with pytest.raises(LibertyError, match="exactly 0"):
        edge(voltages=[0.01, 0.25, 0.5, 0.75, 1])

    waveform = edge()
    assert waveform.points(0.3 * (1 + 5e-10)) == waveform.points(0.3)
    with pytest.raises(LibertyError, match="not on index_1"):
        waveform.points(0.3 * (1 + 2e-9))
    with pytest.raises(LibertyError, match="not on index_1"):
        waveform.points(0.2)


@pytest.mark.parametrize("change, words", [
    ({"slews": [0.3, 0.1]}, "index_1 .* not increasing"),
    ({"voltages": [0, 0.5, 0.25, 0.75, 1]}, "index_2 .* not increasing"),
    ({"times": TIMES[:1]}, "don't fit"),
    ({"times": [TIMES[0], TIMES[1][:4]]}, "don't fit"),
    ({"times": [TIMES[0], [0, 0.09, float("nan"), 0.235, 0.48]]}, "not all finite"),
    ({"slews": [0.1, float("inf")]}, "not all finite"),
])
def test_garbled_waveform_is_refused(change, words):
    with pytest.raises(LibertyError, match=words):
        edge(**change)


@pytest.mark.parametrize("old, new, words", [
    ('driver_waveform_fall : "tc_inv_edge"', 'driver_waveform_fall : "tc_buf_edge"',
     "line 23: driver_waveform_fall names tc_buf_edge"),
    ('"0, 0.09, 0.155, 0.235, 0.48"', '"0, 0.09, 0.155, 0.155, 0.48"', "line 15: .*strictly increasing"),
    ('"0, 0.09, 0.155, 0.235, 0.48"', '"0, 0.09, 0.1x55, 0.235, 0.48"', "line 15: .*not a number"),
    ('"0, 0.09, 0.155, 0.235, 0.48"', '"0, 0.09, 0.155, 0.48"', "line 15: .*don't fit"),
    ('driver_waveform_name : "tc_inv_edge";', "", "line 15: .* no driver_waveform_name"),
    ("lu_table_template (driver_waveform_2x5)", "power_lut_template (driver_waveform_2x5)", "lu_table_template"),
    ("variable_2 : normalized_voltage", "variable_2 : total_output_net_capacitance", "lu_table_template"),
    ("normalized_driver_waveform (driver_waveform_2x5)", "normalized_driver_waveform (waveform_2x5)",
     "waveform_2x5 is not defined"),
])
def test_broken_waveform_files_are_refused(old, new, words):
    text = (CASES / "tc_driver_waveform.lib").read_text()
    assert old in text
    with pytest.raises(LibertyError, match=words):
        liberty.read_text(text.replace(old, new))


def test_two_waveforms_of_one_name_are_refused():
    text = (CASES / "tc_driver_waveform.lib").read_text()
    group = text[text.index("  normalized_driver_waveform"):text.index("  cell (tc_inv)")]
    with pytest.raises(LibertyError, match="line 23: .*tc_inv_edge is defined twice"):
        liberty.read_text(text.replace(group, group + group))


def test_writer_refuses_a_missing_waveform_or_template():
    library = waveform_library()
    library.cell("tc_inv").driver_waveform_fall = "tc_buf_edge"
    with pytest.raises(LibertyError, match="tc_buf_edge"):
        liberty.render(library)

    library = waveform_library()
    library.cell("tc_inv").pin("A").driver_waveform_rise = "tc_buf_edge"
    with pytest.raises(LibertyError, match="tc_inv/A"):
        liberty.render(library)

    library = waveform_library()
    library.waveforms.append(edge())
    with pytest.raises(LibertyError, match="twice"):
        liberty.render(library)

    library = waveform_library()
    library.waveforms = [edge(template="waveform_2x5")]
    with pytest.raises(LibertyError, match="waveform_2x5 is not in the library"):
        liberty.render(library)


@pytest.mark.parametrize("kind, variables", [
    ("power_lut_template", ["input_net_transition", "normalized_voltage"]),
    ("lu_table_template", ["input_transition_time", "normalized_voltage"]),
    ("lu_table_template", ["normalized_voltage", "input_net_transition"]),
])
def test_writer_refuses_the_wrong_template(kind, variables):
    library = waveform_library()
    library.templates[-1] = liberty.Template("driver_waveform_2x5", variables, [SLEWS, VOLTAGES], kind)
    with pytest.raises(LibertyError, match="must be a lu_table_template"):
        liberty.render(library)


def tool_warnings(path):
    """What OpenSTA and Yosys print while reading one library."""
    for tool in ("sta", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    sta = subprocess.run(["sta", "-no_init", "-no_splash"], input=f"read_liberty {path}; exit\n",
                         capture_output=True, text=True, timeout=300)
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                           capture_output=True, text=True, timeout=300)
    assert sta.returncode == 0 and yosys.returncode == 0, sta.stdout + sta.stderr + yosys.stdout + yosys.stderr
    return "\n".join(run.stdout + run.stderr for run in (sta, yosys))


def test_written_waveforms_read_in_opensta_and_yosys(tmp_path):
    library = waveform_library()
    library.cell("tc_inv").pin("A").driver_waveform_rise = "tc_inv_edge"
    path = liberty.write(library, tmp_path / "tc_typ.lib")
    output = tool_warnings(path)
    assert "warning" not in output.lower(), output

    # A power_lut_template must draw a warning from OpenSTA, or the check above proves nothing
    power = tmp_path / "tc_power.lib"
    power.write_text(path.read_text().replace("lu_table_template (driver_waveform_2x5)",
                                              "power_lut_template (driver_waveform_2x5)"))
    assert "table template driver_waveform_2x5 not found" in tool_warnings(power)


# ----------------------------------------------------------------------------
# Receiver capacitance
# ----------------------------------------------------------------------------

RECEIVER_LOADS = [0.0, 0.01, 0.04]


def receiver(first, scale=1.0):
    """A receiver table whose rows grow with the slew and fall with the load."""
    return liberty.Table("receiver_2x3", [0.1, 0.3], RECEIVER_LOADS,
                         [[scale * (first + 0.0002 * row - 0.01 * load) for load in RECEIVER_LOADS]
                          for row in range(2)])


RECEIVERS = {"receiver_capacitance1_rise": receiver(0.0022), "receiver_capacitance1_fall": receiver(0.0023),
             "receiver_capacitance2_rise": receiver(0.0031), "receiver_capacitance2_fall": receiver(0.0027)}


def receiver_library():
    library = sample_library()
    library.templates.append(liberty.Template("receiver_2x3", ["input_net_transition", "total_output_net_capacitance"],
                                              [[0.1, 0.3], RECEIVER_LOADS]))
    library.receiver_thresholds = {edge: list(points) for edge, points in liberty.RECEIVER_THRESHOLDS.items()}
    library.cell("tc_inv").pin("Y").timings[0].tables.update(RECEIVERS)
    return library


def test_receiver_round_trip(tmp_path):
    original = receiver_library()
    path = liberty.write(original, tmp_path / "tc_typ.lib")
    text = path.read_text()
    assert 'receiver_capacitance_rise_threshold_pct ("0, 50, 80");' in text
    assert 'receiver_capacitance_fall_threshold_pct ("100, 50, 20");' in text
    assert text.index("fall_transition (delay_2x3)") < text.index("receiver_capacitance1_rise (receiver_2x3)")

    again = liberty.read(path)
    assert again.receiver_thresholds == {"rise": [0, 50, 80], "fall": [100, 50, 20]}
    tables = again.cell("tc_inv").pin("Y").timings[0].tables
    for name, table in RECEIVERS.items():
        assert (tables[name].template, tables[name].index_1, tables[name].index_2) == \
            (table.template, table.index_1, table.index_2)
        for row, written in zip(tables[name].values, table.values):
            assert row == pytest.approx(written, rel=1e-6)
    assert tables["receiver_capacitance2_rise"].lookup(0.3, 0.0) == pytest.approx(0.0033)
    assert liberty.render(again) == text


def test_receiver_table_names_take_the_input_edge():
    assert liberty.receiver_table(1, "rise") == "receiver_capacitance1_rise"
    assert liberty.receiver_table(2, "fall") == "receiver_capacitance2_fall"
    for segment, edge in ((3, "rise"), (0, "fall"), (1, "up")):
        with pytest.raises(LibertyError, match="no receiver capacitance table"):
            liberty.receiver_table(segment, edge)


def test_writer_refuses_part_of_the_receiver_tables_or_no_thresholds():
    library = receiver_library()
    del library.cell("tc_inv").pin("Y").timings[0].tables["receiver_capacitance2_fall"]
    with pytest.raises(LibertyError, match="without receiver_capacitance2_fall"):
        liberty.render(library)

    library = receiver_library()
    library.receiver_thresholds = None
    with pytest.raises(LibertyError, match="no segment thresholds"):
        liberty.render(library)

    library = receiver_library()
    library.receiver_thresholds["fall"] = [20, 50, 100]
    with pytest.raises(LibertyError, match="receiver_capacitance_fall_threshold_pct"):
        liberty.render(library)


@pytest.mark.parametrize("points, good", [
    ({"rise": [0, 50, 80], "fall": [100, 50, 20]}, True),
    ({"rise": [0, 50, 100], "fall": [100, 50, 0]}, True),
    ({"rise": [0, 50, 100.1], "fall": [100, 50, 20]}, False),
    ({"rise": [0, 50, 80], "fall": [100, 50, -0.1]}, False),
    ({"rise": [0, 50, 50], "fall": [100, 50, 20]}, False),
    ({"rise": [0, 30, 50, 80], "fall": [100, 70, 50, 20]}, False),
    ({"rise": [0, 50, 80]}, False),
])
def test_receiver_thresholds_just_past_their_limits(points, good):
    if good:
        liberty.check_receiver_thresholds(points, "tc")
    else:
        with pytest.raises(LibertyError):
            liberty.check_receiver_thresholds(points, "tc")


@pytest.mark.parametrize("old, new, words", [
    ("receiver_capacitance2_fall (receiver_2x3)", "receiver_capacitance2_rise (receiver_2x3)",
     "receiver_capacitance2_rise twice"),
    ('receiver_capacitance_rise_threshold_pct ("0, 50, 80");', "", "not rise and fall"),
    ('receiver_capacitance_fall_threshold_pct ("100, 50, 20");\n', "", "not rise and fall"),
    ('("100, 50, 20")', '("100, 5x0, 20")', "not a number"),
    ('("0, 50, 80")', '("0, 80, 50")', "receiver_capacitance_rise_threshold_pct"),
    ('"0.0031, 0.003, 0.0027"', '"0.0031, 0.003"', "don't fit"),
    ('"0.0031, 0.003, 0.0027"', '"0.0031, 0.0x03, 0.0027"', "not a number"),
])
def test_garbled_receiver_groups_are_refused(old, new, words):
    text = liberty.render(receiver_library())
    assert old in text
    with pytest.raises(LibertyError, match=words):
        liberty.read_text(text.replace(old, new, 1))


def test_reader_refuses_a_missing_receiver_group_or_threshold():
    text = liberty.render(receiver_library())
    start = text.index("        receiver_capacitance1_fall")
    end = text.index("        receiver_capacitance2_rise")
    with pytest.raises(LibertyError, match="without receiver_capacitance1_fall"):
        liberty.read_text(text[:start] + text[end:])

    lines = [line for line in text.splitlines() if "threshold_pct (" not in line]
    with pytest.raises(LibertyError, match="no segment thresholds"):
        liberty.read_text("\n".join(lines))


def test_written_receivers_read_in_opensta_and_yosys(tmp_path):
    path = liberty.write(receiver_library(), tmp_path / "tc_typ.lib")
    output = tool_warnings(path)
    assert "warning" not in output.lower(), output

    # A receiver table on a template of other variables must draw a warning from OpenSTA,
    # or the check above proves nothing
    other = tmp_path / "tc_axes.lib"
    template = "lu_table_template (receiver_2x3) {\n    variable_1 : "
    other.write_text(path.read_text().replace(template + "input_net_transition", template + "related_pin_transition"))
    assert "warning" in tool_warnings(other).lower()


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
