# ============================================================================
# test_monitor_stages.py    stage bench edges, loads and failures
# ============================================================================

import pytest

from tidy_margins.characterise import corners, liberty
from tidy_margins.monitor import chains, netlist, predict, stages, study
from tests.conftest import EXTRACTED, ROOT, agree

CASES = ROOT / "tests" / "cases" / "monitor_stages"
BLOCK = EXTRACTED / "monitor.spice"
VDD   = 1.2
PS    = 1e-12

INV_1X = next(chain for chain in chains.CHAINS if chain.name == "inv_1x")
SHORT  = chains.Chain("inv_1x", "reference", "sg13g2_inv_1", 2, "1x")

# A driver waveform of three rows, each with its 20% to 80% time equal to its slew
WAVEFORM = liberty.DriverWaveform("probe_rise", "probe", [0.02, 0.06, 0.1], [0.0, 0.2, 0.5, 0.8, 1.0],
                                  [[0.0, 0.01, 0.02, 0.03, 0.05],
                                   [0.0, 0.03, 0.06, 0.09, 0.15],
                                   [0.0, 0.05, 0.10, 0.15, 0.25]])

# Second opinions of the bench on the extracted block at typ
REPEAT_DELAY = 0.01      # recorded edge and real receivers against the chain run
REPEAT_SLEW  = 0.02
TABLE_DELAY  = 0.005     # table edge into a capacitor against the library's own point
TABLE_SLEW   = 0.01
SLEW_ROW, LOAD_COLUMN = 2, 2


def typical():
    return corners.find(stages.CORNER, study.LIMITS)


def pwl_points(lines):
    text = " ".join(line[1:] if line.startswith("+") else line for line in lines)
    words = text.split("pwl(")[1].rstrip(" )").split()
    return [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]

# ----------------------------------------------------------------------------
# Table's driver edge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slew, times", [
    (0.03, [0.0, 0.015, 0.03, 0.045, 0.075]),      # a quarter of the way from the first row to the second
    (0.08, [0.0, 0.04, 0.08, 0.12, 0.20]),         # halfway from the second row to the third
    (0.06, [0.0, 0.03, 0.06, 0.09, 0.15]),
    (0.02, [0.0, 0.01, 0.02, 0.03, 0.05]),
    (0.10, [0.0, 0.05, 0.10, 0.15, 0.25]),
])
def test_driver_times_between_rows(slew, times):
    found = stages.driver_times(WAVEFORM, slew)
    assert found == pytest.approx(times)
    assert found[3] - found[1] == pytest.approx(slew)


@pytest.mark.parametrize("slew", [0.02 * (1 - 1e-6), 0.1 * (1 + 1e-6)], ids=["below", "above"])
def test_slew_just_past_the_rows_is_refused(slew):
    with pytest.raises(stages.StageError, match="outside its rows"):
        stages.driver_times(WAVEFORM, slew)


@pytest.mark.parametrize("edge, levels", [("rise", [0.0, 0.0, 0.24, 0.6, 0.96, 1.2]),
                                          ("fall", [1.2, 1.2, 0.96, 0.6, 0.24, 0.0])])
def test_table_source_puts_its_half_point_on_the_recorded_one(edge, levels):
    # At 30 ps the edge reaches 50% 30 ps after its start, so it starts at 170 ps
    points = pwl_points(stages.table_source("in_table", WAVEFORM, 0.03, edge, 200 * PS, VDD))
    assert [when / PS for when, _ in points] == pytest.approx([0, 170, 185, 200, 215, 245])
    assert [value for _, value in points] == pytest.approx(levels)


def test_table_source_that_would_start_before_the_run_fails():
    with pytest.raises(stages.StageError, match="before the run"):
        stages.table_source("in_table", WAVEFORM, 0.03, "rise", 30 * PS, VDD)


def probe_library(pin_names, cell_names):
    """A library holding WAVEFORM under three names, and one cell that names them."""
    waveforms = [liberty.DriverWaveform(name, "probe", WAVEFORM.slews, WAVEFORM.voltages, WAVEFORM.times)
                 for name in ("pin_rise", "pin_fall", "cell_edge")]
    pin = liberty.Pin("A", "input", driver_waveform_rise=pin_names[0], driver_waveform_fall=pin_names[1])
    cell = liberty.Cell("probe_inv", 1.0, [pin, liberty.Pin("Y", "output")],
                        driver_waveform_rise=cell_names[0], driver_waveform_fall=cell_names[1])
    return liberty.Library("probe", VDD, 25.0, waveforms=waveforms, cells=[cell]), cell


@pytest.mark.parametrize("pin_names, cell_names, expected", [
    (("pin_rise", "pin_fall"), ("cell_edge", "cell_edge"), ("pin_rise", "pin_fall")),
    ((None, None), ("cell_edge", "cell_edge"), ("cell_edge", "cell_edge")),
    (("pin_rise", None), (None, "cell_edge"), ("pin_rise", "cell_edge")),
])
def test_driver_waveform_is_named_by_the_pin_then_the_cell(pin_names, cell_names, expected):
    library, cell = probe_library(pin_names, cell_names)
    assert tuple(stages.driver_waveform(library, cell, "A", edge).name for edge in predict.EDGES) == expected


@pytest.mark.parametrize("pin_names, cell_names, message", [
    ((None, None), (None, None), "names no driver_waveform_rise"),
    (("other_rise", None), (None, None), "no driver waveform other_rise"),
])
def test_driver_waveform_that_is_not_there_fails(pin_names, cell_names, message):
    library, cell = probe_library(pin_names, cell_names)
    with pytest.raises(stages.StageError, match=message):
        stages.driver_waveform(library, cell, "A", "rise")


# ----------------------------------------------------------------------------
# Waveforms of the chain run
# ----------------------------------------------------------------------------

def recording(name):
    return stages.read_recording((CASES / name).read_text(), INV_1X, 16, 0)


def test_recorded_stages_worked_by_hand():
    # wave_clean.txt: n16 rises 0.3 V and 0.6 V in 10 ps steps from 100 ps, y16 falls
    # 0.6 V a step from 120 ps, n17 rises 0.6 V a step from 130 ps
    found = recording("wave_clean.txt")
    device = found.stage("inv_1x_n16", "inv_1x_y16", ("rise", "fall"), VDD)
    assert device.delay / PS == pytest.approx(130 - 115)
    assert device.input_slew / PS == pytest.approx(122 - 108)
    assert device.slew / PS == pytest.approx(136 - 124)
    inverter = found.stage("inv_1x_y16", "inv_1x_n17", ("fall", "rise"), VDD)
    assert inverter.delay / PS == pytest.approx(140 - 130)
    assert inverter.slew / PS == pytest.approx(146 - 134)


@pytest.mark.parametrize("name, count", [("wave_flat.txt", 0), ("wave_twice.txt", 2)])
def test_output_that_does_not_cross_once_fails(name, count):
    with pytest.raises(stages.StageError, match=f"{count} times"):
        recording(name).stage("inv_1x_n16", "inv_1x_y16", ("rise", "fall"), VDD)


def test_edge_that_goes_the_other_way_fails():
    with pytest.raises(stages.StageError, match="0 times"):
        recording("wave_clean.txt").stage("inv_1x_n16", "inv_1x_y16", ("rise", "rise"), VDD)


@pytest.mark.parametrize("name", ["wave_columns.txt", "wave_word.txt", "wave_nan.txt", "wave_back.txt",
                                  "wave_one_point.txt", "wave_empty.txt"])
def test_garbled_or_missing_waveform_fails(name):
    with pytest.raises(stages.StageError, match="inv_1x rise run"):
        recording(name)


@pytest.mark.parametrize("chain, module, segment", [
    (INV_1X, 16, (0, 0, 19, False)),
    (INV_1X, 30, (0, 0, 32, True)),
    (SHORT, 1, (0, 0, 2, True)),
])
def test_chain_run_reaches_past_the_module(chain, module, segment):
    found = stages.chain_segment(chain, module)
    assert (found.index, found.first, found.end, found.last) == segment


@pytest.mark.parametrize("module", [32, -1])
def test_chain_run_outside_the_chain_fails(module):
    with pytest.raises(stages.StageError, match=f"no module {module}"):
        stages.chain_segment(INV_1X, module)

# ----------------------------------------------------------------------------
# Runs that fail
# ----------------------------------------------------------------------------

def short_record(tmp_path, path):
    corner = typical()
    header = study.header_file(corner, tmp_path)
    parts = study.prepare(netlist.read(path), [SHORT], tmp_path)
    return stages.record(parts[SHORT.name][0], SHORT, 1, 0, corner.vdd, header, tmp_path / "run", tmp_path)


def test_run_that_writes_no_waveform_fails(monkeypatch, tmp_path):
    deck = stages.chain_deck
    monkeypatch.setattr(stages, "chain_deck", lambda *arguments: "\n".join(
        line for line in deck(*arguments).splitlines() if not line.startswith("wrdata")))
    with pytest.raises(study.StudyError, match="no wave.txt"):
        short_record(tmp_path, ROOT / "tests" / "cases" / "monitor_study" / "two_chains.spice")


def test_ngspice_failure_fails_the_run(tmp_path):
    with pytest.raises(study.StudyError, match="ngspice"):
        short_record(tmp_path, ROOT / "tests" / "cases" / "monitor_study" / "broken_device.spice")


def failed(capsys, arguments):
    assert stages.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith("stages: ") and len(error.strip().splitlines()) == 1
    return error


def test_main_without_a_netlist_fails(capsys, tmp_path):
    assert "no netlist" in failed(capsys, ["--out", str(tmp_path)])


def test_main_with_a_missing_netlist_fails(capsys, tmp_path):
    assert "none.spice" in failed(capsys, ["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)])


def test_main_with_a_chain_outside_the_reference_set_fails(capsys, tmp_path):
    assert "kit_nand3_1x" in failed(capsys, ["--netlist", str(CASES / "broken_chain.spice"), "--out", str(tmp_path),
                                             "--chain", "kit_nand3_1x"])


def test_main_fails_when_ngspice_fails(monkeypatch, capsys, tmp_path):
    # A chain of two modules, so the run takes a second
    monkeypatch.setattr(chains, "CHAINS", [SHORT])
    error = failed(capsys, ["--netlist", str(CASES / "broken_chain.spice"), "--out", str(tmp_path),
                            "--chain", SHORT.name, "--libs", str(ROOT / "build" / "lib"),
                            "--extracted", str(EXTRACTED)])
    assert "ngspice" in error
    assert (tmp_path / SHORT.name / "rise" / "chain" / "deck.sp").is_file()
    assert not (tmp_path / stages.RESULTS).exists()

# ----------------------------------------------------------------------------
# Bench against second opinions, on the extracted block at typ
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical_sources():
    try:
        return predict.sources(stages.CORNER, ROOT / "build" / "lib")
    except predict.PredictError as error:
        pytest.fail(f"{error}: run make lib")


@pytest.fixture(scope="module")
def device_stage(tmp_path_factory, typical_sources):
    """inv_1x module 16 device stage, chain input rising, both drivers."""
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing: run make monitor-extract")
    folder = tmp_path_factory.mktemp("stages")
    block, corner = netlist.read(BLOCK), typical()
    (description, wires), = stages.prepared(block, [INV_1X], typical_sources, EXTRACTED).values()
    header = study.header_file(corner, folder)
    parts = study.prepare(block, [INV_1X], folder)
    found = stages.record(parts[INV_1X.name][0], INV_1X, stages.middle(INV_1X), 0, corner.vdd, header,
                          folder / "chain", folder)
    bench = stages.setup(description, typical_sources, wires, "dut", found, corner.vdd)
    drives = stages.sources_of(bench, found, corner.vdd)
    measured = stages.run_bench(bench, drives, corner.vdd, header, folder / "bench", folder,
                                stages.Cells(EXTRACTED))
    return bench, measured, header, folder


def test_recorded_edge_and_real_receivers_repeat_the_chain(device_stage):
    # The bench replays the chain's own edge into the same cells, so only the grounded
    # coupling of the output net and the receivers' linear outputs stand between them
    bench, measured, _, _ = device_stage
    assert bench.edges == ("rise", "fall")
    found, chain = measured["recorded", "real"], bench.chain_figures
    assert agree(chain.delay, found.delay, REPEAT_DELAY), f"{found.delay / PS:.3f} ps against {chain.delay / PS:.3f}"
    assert agree(chain.slew, found.slew, REPEAT_SLEW), f"{found.slew / PS:.3f} ps against {chain.slew / PS:.3f}"
    assert agree(chain.input_slew, found.input_slew, 0.01)


def test_linear_loads_lie_between_the_wire_and_the_pin_capacitance(device_stage, typical_sources):
    # Design review C6: C1 and C2 of one sg13g2_inv_1 input are each below its Liberty pin
    # capacitance, and C2 is above C1 on this falling net
    bench, _, _, _ = device_stage
    _, cell = typical_sources.model("library", "sg13g2_inv_1")
    pin = predict.pin_capacitance(cell, "A", "fall")
    assert len(bench.receivers) == 1
    assert bench.wire < bench.delay_load < bench.slew_load < bench.wire + pin


def test_table_edge_into_a_capacitor_repeats_the_library(device_stage, typical_sources):
    # The library's own point: the same cell, driver edge and linear load as its characterisation
    bench, _, header, folder = device_stage
    model, cell = typical_sources.model("library", "sg13g2_inv_1")
    timing = predict.arc(model, cell, bench.stage)
    delays, slews = timing.tables["cell_fall"], timing.tables["fall_transition"]
    slew, load = delays.index_1[SLEW_ROW], delays.index_2[LOAD_COLUMN]
    point = stages.Bench(bench.chain, bench.kind, bench.stage, bench.edges,
                         stages.Measured(1.0, 1.0, slew * 1e-9), (), 0.0, load, load, bench.waveform)
    source = stages.table_source("in_table", bench.waveform, slew, "rise", 0.3e-9, VDD)
    found = stages.run_bench(point, {"table": (source, 1e-9)}, VDD, header, folder / "point", folder,
                             stages.Cells(EXTRACTED))
    expected_delay, expected_slew = (predict.lookup(model, table, slew, load) for table in (delays, slews))
    for copy in ("delay", "slew"):
        assert found["table", copy].input_slew * 1e9 == pytest.approx(slew, rel=1e-3)
        assert agree(expected_delay, found["table", copy].delay * 1e9, TABLE_DELAY)
        assert agree(expected_slew, found["table", copy].slew * 1e9, TABLE_SLEW)
