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


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    verilog.write(CASES / "tc_cells.lib", folder)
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
    assert "`timescale 1ns/10ps" in models["tc_nand2"] and "`celldefine" in models["tc_nand2"]


# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

def test_primitives(models):
    assert "nand (Y, A, B);" in models["tc_nand2"]
    assert "and (net_1, A, B);" in models["tc_ao21"] and "or (X, net_1, C);" in models["tc_ao21"]


def test_models_simulate_their_functions(models, tmp_path):
    """Every input vector in Icarus Verilog against the Liberty function."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"
    expected = {"tc_nand2": ("Y", ["A", "B"], lambda a, b: int(not (a and b))),
                "tc_ao21":  ("X", ["A", "B", "C"], lambda a, b, c: int((a and b) or c))}
    lines = ["`timescale 1ns/10ps", "module bench;"]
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
    assert run.stdout.count("ok") == 4 + 8 and "MISMATCH" not in run.stdout


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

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
