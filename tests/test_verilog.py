# ============================================================================
# test_verilog.py    Verilog models from Liberty
# ============================================================================

import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tidy_margins import verilog
from tidy_margins.characterise import liberty
from tidy_margins.verilog import VerilogError

CASES = Path(__file__).parent / "cases"
SPARE = CASES / "datasheet" / "spare.lib"


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    verilog.write(CASES / "tc_cells.lib", folder)
    return {path.stem: path.read_text() for path in folder.glob("*.v")}


@pytest.fixture(scope="module")
def spare_models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spare")
    verilog.write(SPARE, folder)
    return {path.stem: path.read_text() for path in folder.glob("*.v")}


def specify_lines(text):
    body = text.split("specify", 1)[1].split("endspecify", 1)[0]
    return [line.strip() for line in body.splitlines() if line.strip()]


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def test_specify_takes_the_slower_arc_per_edge(models):
    # Of the two arcs from A, the first has the larger rise and the second the larger fall
    assert specify_lines(models["tc_nand2"]) == ["(A => Y) = (0.250, 0.200);", "(B => Y) = (0.120, 0.110);"]


def test_stated_point_is_written(models):
    assert "at 0.2 ns input slew and 0.02 pF load" in models["tc_nand2"]
    assert verilog.SLEW_NS == 0.1 and verilog.LOAD_PF == 0.01


def test_nearest_entry_both_ways():
    table = liberty.Table("delay", [0.04, 0.2], [0.004, 0.02], [[1.0, 2.0], [3.0, 4.0]])
    assert table[table.nearest(verilog.SLEW_NS, verilog.LOAD_PF)] == 4.0
    table = liberty.Table("delay", [0.06, 0.3], [0.006, 0.03], [[1.0, 2.0], [3.0, 4.0]])
    assert table[table.nearest(verilog.SLEW_NS, verilog.LOAD_PF)] == 1.0


def test_cells_without_arcs_have_an_empty_specify(models):
    assert specify_lines(models["tc_tie1"]) == []
    assert specify_lines(models["tc_gap"]) == []
    assert "buf (H, 1'b1);" in models["tc_tie1"]
    assert re.search(r"^module tc_gap;$", models["tc_gap"], re.MULTILINE)
    assert "Delays are" not in models["tc_tie1"]


def test_ports_are_the_signal_pins_only(models):
    assert "module tc_nand2 (Y, A, B);" in models["tc_nand2"]
    assert "VDD" not in models["tc_nand2"] and "VSS" not in models["tc_tie1"]
    assert "`timescale 1ns/1ps" in models["tc_nand2"] and "`celldefine" in models["tc_nand2"]


# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

def test_primitives(models):
    assert "nand (Y, A, B);" in models["tc_nand2"]
    assert "and (net_1, A, B);" in models["tc_ao21"] and "or (X, net_1, C);" in models["tc_ao21"]


def test_models_simulate_their_functions(models, tmp_path):
    """Every input vector in Icarus Verilog against the Liberty function."""
    expected = {"tc_nand2": ("Y", ["A", "B"], lambda a, b: int(not (a and b))),
                "tc_ao21":  ("X", ["A", "B", "C"], lambda a, b, c: int((a and b) or c))}
    assert simulate_vectors(models, expected, tmp_path).count("ok") == 4 + 8


def simulate_vectors(models, expected, tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"
    lines = ["`timescale 1ns/1ps", "module bench;"]
    for cell, (output, inputs, function) in expected.items():
        lines.append(f"  reg {', '.join(f'{cell}_{pin}' for pin in inputs)};")
        lines.append(f"  wire {cell}_{output};")
        connections = ", ".join(f".{pin}({cell}_{pin})" for pin in [output, *inputs])
        lines.append(f"  {cell} dut_{cell} ({connections});")
    lines.append("  initial begin")
    for cell, (output, inputs, function) in expected.items():
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            lines += [f"    {cell}_{pin} = {level};" for pin, level in zip(inputs, levels)]
            lines.append(f"    #1 if ({cell}_{output} !== {function(*levels)}) "
                         f"$display(\"MISMATCH {cell} {levels}\"); else $display(\"ok\");")
    lines += ["    $finish;", "  end", "endmodule"]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines) + "\n")
    sources = [tmp_path / f"{cell}.v" for cell in expected]
    for cell, source in zip(expected, sources):
        source.write_text(models[cell])
    compiled = subprocess.run([iverilog, "-o", str(tmp_path / "bench.vvp"), str(bench), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([vvp, str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "MISMATCH" not in run.stdout
    return run.stdout


# ----------------------------------------------------------------------------
# Spare gates
# ----------------------------------------------------------------------------

def test_spare_gates_use_the_inverting_primitives(spare_models):
    assert "\tnand (Y, A, B, C);" in spare_models["tm_nand3_1"]
    assert "\tnor (Y, A, B, C);" in spare_models["tm_nor3_1"]
    assert "// tm_nand3_1.v    spare 3-input NAND" in spare_models["tm_nand3_1"]


@pytest.mark.parametrize("cell", ["tm_nand3_1", "tm_nor3_1"])
def test_spare_gate_delays_are_the_stated_entry(spare_models, cell):
    entry = liberty.read(SPARE).cell(cell)
    text = spare_models[cell]
    stated = re.findall(r"entries at (\S+) ns input slew and (\S+) pF load\.", text)
    assert stated == [("0.1", "0.008")]
    slew, load = map(float, stated[0])
    expected = []
    for timing in entry.pin("Y").timings:
        delays = []
        for name in ("cell_rise", "cell_fall"):
            table = timing.tables[name]
            assert table.index_1[0] <= verilog.SLEW_NS <= table.index_1[-1]
            assert table.index_2[0] <= verilog.LOAD_PF <= table.index_2[-1]
            value = table[table.index_1.index(slew), table.index_2.index(load)]
            assert min(map(min, table.values)) <= round(value, 3) <= max(map(max, table.values))
            delays.append(f"{value:.3f}")
        expected.append(f"({timing.related_pin} => Y) = ({delays[0]}, {delays[1]});")
    assert specify_lines(text) == expected
    assert [line.split(" = ")[0] for line in expected] == ["(A => Y)", "(B => Y)", "(C => Y)"]


@pytest.mark.parametrize("cell", ["tm_nand3_1", "tm_nor3_1"])
def test_spare_gate_models_are_unchanged(spare_models, cell):
    assert spare_models[cell] == (CASES / "verilog" / f"{cell}.v").read_text()


def test_spare_gates_simulate_their_functions(spare_models, tmp_path):
    expected = {"tm_nand3_1": ("Y", ["A", "B", "C"], lambda a, b, c: int(not (a and b and c))),
                "tm_nor3_1":  ("Y", ["A", "B", "C"], lambda a, b, c: int(not (a or b or c)))}
    assert simulate_vectors(spare_models, expected, tmp_path).count("ok") == 16


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("index_1, index_2", [([0.2, 0.5], [0.004, 0.02]), ([0.04, 0.2], [0.02, 0.08])])
def test_stated_point_outside_the_table_is_refused(index_1, index_2):
    table = liberty.Table("delay", index_1, index_2, [[1.0, 2.0], [3.0, 4.0]])
    timing = liberty.Timing("A", "negative_unate", {"cell_rise": table, "cell_fall": table})
    output = liberty.Pin("Y", "output", "!A", timings=[timing])
    with pytest.raises(VerilogError, match="leaves out"):
        verilog.module(one_cell([output, liberty.Pin("A", "input")]), "tc.lib")


def test_liberty_in_other_units_is_refused(tmp_path):
    text = (CASES / "tc_cells.lib").read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
    (tmp_path / "tc_ps.lib").write_text(text)
    with pytest.raises(VerilogError, match="1ps"):
        verilog.write(tmp_path / "tc_ps.lib", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def one_cell(pins):
    return liberty.Cell("tc_bad", 1.0, pins, [liberty.Leakage(1.0)])


def test_clocked_arc_is_refused(tmp_path):
    with pytest.raises(VerilogError, match="rising_edge"):
        verilog.write(CASES / "tc_sequential.lib", tmp_path)


def test_arc_without_fall_table_is_refused():
    table = liberty.Table("delay", [0.04, 0.2], [0.004, 0.02], [[1.0, 2.0], [3.0, 4.0]])
    output = liberty.Pin("Y", "output", "!A", timings=[liberty.Timing("A", "negative_unate", {"cell_rise": table})])
    with pytest.raises(VerilogError, match="cell_fall"):
        verilog.module(one_cell([output, liberty.Pin("A", "input")]), "tc.lib")


def test_output_without_function_is_refused():
    with pytest.raises(VerilogError, match="no function"):
        verilog.module(one_cell([liberty.Pin("Y", "output")]), "tc.lib")


def test_function_of_an_unknown_pin_is_refused():
    with pytest.raises(VerilogError, match="not an input"):
        verilog.module(one_cell([liberty.Pin("Y", "output", "!(A&Q)"), liberty.Pin("A", "input")]), "tc.lib")


def test_broken_liberty_fails_the_command(tmp_path, capsys):
    assert verilog.main(["--lib", str(CASES / "broken_group.lib"), "--out", str(tmp_path)]) == 1
    assert "verilog:" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.v"))
