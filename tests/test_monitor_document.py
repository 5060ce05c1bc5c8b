# ============================================================================
# test_monitor_document.py    monitor datasheet from synthetic study figures
# ============================================================================

import statistics
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import pytest

from tidy_margins.characterise import corners
from tidy_margins.monitor import chains, document, stages, study
from tidy_margins.monitor.predict import COLUMNS, EDGES
from tests.conftest import ROOT

CASES   = ROOT / "tests" / "cases" / "monitor_document"
CORNERS = [corner.name for corner in corners.load(study.LIMITS)]
RUN     = "make chains at the test case"
SVG     = "{http://www.w3.org/2000/svg}"

# Error (%) of each column, and the chosen exceptions either side of the 5% limit
ERRORS = {"shipped": 3.0, "library": -2.0, "effective": 1.0}
OVER   = ("tm_nand3_3x", "rise", "effective", 5.2)
UNDER  = ("kit_nor3_1x", "fall", "effective", 4.9)


def simulated_ps(index, edge):
    return 100.0 + index + (20.0 if edge == "fall" else 0.0)


def error_pct(chain, edge, column):
    for name, chosen_edge, chosen_column, value in (OVER, UNDER):
        if (name, chosen_edge, chosen_column) == (chain, edge, column):
            return value
    return ERRORS[column]


def figure_lines():
    lines = []
    found = {column: [] for column in COLUMNS}
    for index, chain in enumerate(chains.CHAINS):
        for edge in EDGES:
            simulated = simulated_ps(index, edge)
            lines += [f"{chain.name}_{edge}_delay_ps = {simulated:.6g}",
                      f"{chain.name}_{edge}_pulse_ps = {simulated - 4:.6g}"]
            for column in COLUMNS:
                error = error_pct(chain.name, edge, column)
                found[column].append(abs(error))
                lines.append(f"{chain.name}_{edge}_{column}_ps = {simulated * (1 + error / 100):.6g}")
            lines += [f"{chain.name}_{edge}_converged_ps = {simulated / chain.modules:.6g}",
                      f"{chain.name}_{edge}_converged_slew_ps = 40"]
        for level, offset in (("lo", 0), ("hi", 1)):
            lines += [f"{chain.name}_leak_own_{level}_pa = {1000 + 10 * index + offset:.6g}",
                      f"{chain.name}_leak_{level}_pa = {3000 + 10 * index + offset:.6g}"]
        lines.append(f"{chain.name}_energy_fj = {600 + index:.6g}")
    lines += [f"{name} = {0.9 + 0.01 * number:.6g}" for number, name in enumerate(document.RATIOS)]
    lines += [f"effective_error_max_pct = {max(found['effective']):.6g}",
              f"effective_error_median_pct = {statistics.median(found['effective']):.6g}",
              f"library_error_max_pct = {max(found['library']):.6g}",
              f"shipped_error_max_pct = {max(found['shipped']):.6g}"]
    return lines


# Stage bench: chain delay and slew (ps) of every stage, the error (%) of each case, and
# one chosen row
STAGE_DELAY, STAGE_SLEW = 20.0, 15.0
STAGE_ERRORS = {("recorded", "real"): (0.1, 0.2), ("recorded", "linear"): (-3.0, 16.0),
                ("table", "real"): (2.0, -4.0), ("table", "linear"): (5.0, 12.0)}
STAGE_CHOSEN = (("inv_6x", "dut", "fall", "table", "linear"), (9.5, 25.0))


def stage_errors(key, case):
    return STAGE_CHOSEN[1] if key + case == STAGE_CHOSEN[0] else STAGE_ERRORS[case]


def stage_lines():
    lines = []
    for key in document.stage_keys():
        lines += [f"{stages.figure(*key, 'chain_delay_ps')} = {STAGE_DELAY:.6g}",
                  f"{stages.figure(*key, 'chain_slew_ps')} = {STAGE_SLEW:.6g}"]
        for case in document.STAGE_CASES:
            delay_error, slew_error = stage_errors(key, case)
            lines += [f"{stages.figure(*key, *case, 'delay_ps')} = {STAGE_DELAY * (1 + delay_error / 100):.6g}",
                      f"{stages.figure(*key, *case, 'slew_ps')} = {STAGE_SLEW * (1 + slew_error / 100):.6g}",
                      f"{stages.figure(*key, *case, 'delay_error_pct')} = {delay_error:.6g}",
                      f"{stages.figure(*key, *case, 'slew_error_pct')} = {slew_error:.6g}"]
    return lines + ["| chain  | stage        | input | case                          |",
                    "| inv_1x | device stage | rise  | recorded edge, real receivers |"]


@pytest.fixture
def study_folder(tmp_path):
    folder = tmp_path / "chains"
    text = "\n".join(figure_lines() + (CASES / "other_lines.txt").read_text().splitlines()) + "\n"
    for name in CORNERS:
        (folder / name).mkdir(parents=True)
        (folder / name / "chains.txt").write_text(text)
    (folder / stages.FOLDER).mkdir()
    (folder / stages.FOLDER / stages.RESULTS).write_text("\n".join(stage_lines()) + "\n")
    return folder


def stage_file(folder):
    return folder / stages.FOLDER / stages.RESULTS


def run(folder, out):
    return document.main(["--chains", str(folder), "--run", RUN, "--out", str(out)])


def built(folder, out):
    assert run(folder, out) == 0
    return (out / "monitor.md").read_text()


def failure(folder, out, capsys):
    assert run(folder, out) == 1
    message = capsys.readouterr().err
    assert len(message.strip().splitlines()) == 1
    return message


def section(text, title):
    start = text.index(f"\n## {title}\n")
    end = text.find("\n## ", start + 1)
    return text[start:] if end < 0 else text[start:end]


def corner_section(text, number, name):
    start = text.index(f"### 2.{number} {name}")
    return text[start:text.index("\n### ", start + 1)]


def rewrite(path, name, line):
    lines = path.read_text().splitlines()
    found = [index for index, text in enumerate(lines) if text.startswith(f"{name} = ")]
    assert len(found) == 1
    if line is None:
        del lines[found[0]]
    else:
        lines[found[0]] = line
    path.write_text("\n".join(lines) + "\n")

# ----------------------------------------------------------------------------
# Contents
# ----------------------------------------------------------------------------

def test_document_holds_every_chain_and_edge_per_corner(study_folder, tmp_path):
    text = built(study_folder, tmp_path / "doc")
    assert text.startswith("<!-- generated by python3 -m tidy_margins.monitor.document")
    for number, name in enumerate(CORNERS, 1):
        section = corner_section(text, number, name)
        for chain in chains.CHAINS:
            for edge in EDGES:
                assert f"| {chain.name} | {edge} |" in section, (name, chain.name, edge)
        assert f"](monitor/{name}.svg)" in section
        assert (tmp_path / "doc" / "monitor" / f"{name}.svg").is_file()


def test_miss_over_limit_is_listed_and_under_is_not(study_folder, tmp_path):
    text = built(study_folder, tmp_path / "doc")
    for number, name in enumerate(CORNERS, 1):
        rows = [line for line in corner_section(text, number, name).splitlines() if line.startswith("| ")]
        misses = {row.split(" | ")[0][2:]: row for row in rows if row.split(" | ")[0][2:] in COLUMNS}
        assert "tm_nand3_3x rise (+5.20%)" in misses["effective"]
        assert "kit_nor3_1x" not in misses["effective"]
        assert misses["shipped"].endswith("| 0 | none |")
        assert misses["library"].endswith("| 0 | none |")


def test_every_figure_table_names_the_run(study_folder, tmp_path):
    text = built(study_folder, tmp_path / "doc")
    introductions = [line for line in text.splitlines() if "following table" in line]
    figure_tables = [line for line in introductions if not line.startswith("The chains of the block")]
    # Per corner: errors, chains, pulses, misses and leakage; one stage, one fit and one ratio table
    assert len(figure_tables) == 5 * len(CORNERS) + 3
    assert all(line.endswith(f"from {RUN}.") for line in figure_tables)
    assert text.count(f"one run, {RUN}.") == 1

def test_sections_are_numbered_in_order(study_folder, tmp_path):
    text = built(study_folder, tmp_path / "doc")
    titles = [line for line in text.splitlines() if line.startswith("## ")]
    assert titles == ["## 1. Chains", "## 2. Simulated delay and prediction", "## 3. Stage bench",
                      "## 4. Per-module delay", "## 5. Leakage and energy", "## 6. Runs"]
    assert [line for line in text.splitlines() if line.startswith("### 5.")] == \
        [f"### 5.{number} {name}" for number, name in enumerate(CORNERS, 1)] + [f"### 5.{len(CORNERS) + 1} Ratios"]


def test_stage_section_holds_every_stage_and_case(study_folder, tmp_path):
    found = section(built(study_folder, tmp_path / "doc"), "3. Stage bench")
    rows = [line for line in found.splitlines() if line.startswith("| ") and "---" not in line][1:]
    assert len(rows) == len(document.stage_keys()) * len(document.STAGE_CASES)
    assert f"module 16 of 32 of each reference inverter chain at {stages.CORNER}" in found
    assert "| device stage | 1X | rise | recorded edge, real receivers | +0.10 | +0.20 |" in found
    assert "| module inverter | 3X | fall | recorded edge, linear capacitors | -3.00 | +16.00 |" in found
    assert "| device stage | 6X | fall | table edge, linear capacitors | +9.50 | +25.00 |" in found
    assert "| device stage | 6X | rise | table edge, linear capacitors | +5.00 | +12.00 |" in found


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def test_marker_lies_at_its_axis_position(study_folder, tmp_path):
    built(study_folder, tmp_path / "doc")
    tree = ElementTree.parse(tmp_path / "doc" / "monitor" / f"{CORNERS[0]}.svg")
    circles = [element for element in tree.iter(f"{SVG}circle")
               if element.findtext(f"{SVG}title") == "inv_1x rise effective"]
    assert len(circles) == 1

    # Highest point 132 ps * 1.049, so both axes run 0 to 0.14 ns in steps of 0.02;
    # the box is 550 by 370 px from (70, 20), and the point is (0.100, 0.101) ns
    u = 70 + 0.100 / 0.14 * 550
    v = 20 + (0.14 - 0.101) / 0.14 * 370
    assert float(circles[0].get("cx")) == pytest.approx(u, abs=0.05)
    assert float(circles[0].get("cy")) == pytest.approx(v, abs=0.05)
    labels = {element.text for element in tree.iter(f"{SVG}text")}
    assert {"0", "0.02", "0.14"} <= labels


@pytest.mark.parametrize("highest, top, step", [(0.138468, 0.14, 0.02), (0.12, 0.12, 0.02), (9.3, 10, 2),
                                                (16.2, 20, 5), (1.0, 1.0, 0.2)])
def test_axis_steps(highest, top, step):
    found = document.axis(highest)
    assert found == (pytest.approx(top), pytest.approx(step))

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_corner_folder_fails_and_writes_nothing(study_folder, tmp_path, capsys):
    for path in (study_folder / CORNERS[-1]).iterdir():
        path.unlink()
    (study_folder / CORNERS[-1]).rmdir()
    out = tmp_path / "doc"
    message = failure(study_folder, out, capsys)
    assert CORNERS[-1] in message
    assert not out.exists() or not any(out.rglob("*"))


def test_module_entry_exits_1_on_missing_corner(study_folder, tmp_path):
    for path in (study_folder / CORNERS[0]).iterdir():
        path.unlink()
    (study_folder / CORNERS[0]).rmdir()
    done = subprocess.run([sys.executable, "-m", "tidy_margins.monitor.document", "--chains", str(study_folder),
                           "--run", RUN, "--out", str(tmp_path / "doc")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("name", ["inv_3x_fall_delay_ps", "kit_nor3_6x_rise_library_ps", "tm_nor3_1x_leak_hi_pa",
                                  "tm_nand3_6x_fall_pulse_ps", "nor3_energy_ratio", "shipped_error_max_pct"])
def test_missing_figure_fails_and_keeps_the_old_document(study_folder, tmp_path, capsys, name):
    out = tmp_path / "doc"
    out.mkdir()
    (out / "monitor.md").write_text("old\n")
    rewrite(study_folder / CORNERS[1] / "chains.txt", name, None)
    message = failure(study_folder, out, capsys)
    assert name in message
    assert (out / "monitor.md").read_text() == "old\n"
    assert not (out / "monitor").exists()


@pytest.mark.parametrize("line", (CASES / "garbled.txt").read_text().splitlines())
def test_garbled_figure_line_fails(study_folder, tmp_path, capsys, line):
    rewrite(study_folder / CORNERS[0] / "chains.txt", line.split(" = ")[0], line)
    message = failure(study_folder, tmp_path / "doc", capsys)
    assert line.split(" = ")[0] in message
    assert not (tmp_path / "doc").exists()


def test_error_figure_against_chain_table_fails(study_folder, tmp_path, capsys):
    rewrite(study_folder / CORNERS[2] / "chains.txt", "effective_error_max_pct", "effective_error_max_pct = 4.2")
    message = failure(study_folder, tmp_path / "doc", capsys)
    assert "effective_error_max_pct" in message

def test_missing_stage_results_fail_and_write_nothing(study_folder, tmp_path, capsys):
    stage_file(study_folder).unlink()
    out = tmp_path / "doc"
    message = failure(study_folder, out, capsys)
    assert "no stage bench results" in message and stages.RESULTS in message
    assert not out.exists()


@pytest.mark.parametrize("name", ["inv_1x_dut_rise_chain_delay_ps", "inv_6x_inv_fall_table_linear_slew_ps",
                                  "inv_3x_dut_fall_recorded_linear_delay_error_pct"])
def test_missing_stage_figure_fails(study_folder, tmp_path, capsys, name):
    rewrite(stage_file(study_folder), name, None)
    message = failure(study_folder, tmp_path / "doc", capsys)
    assert name in message
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("line", (CASES / "stages_garbled.txt").read_text().splitlines())
def test_garbled_stage_line_fails(study_folder, tmp_path, capsys, line):
    rewrite(stage_file(study_folder), line.split(" = ")[0], line)
    message = failure(study_folder, tmp_path / "doc", capsys)
    assert line.split(" = ")[0] in message
    assert not (tmp_path / "doc").exists()


def test_garbled_stage_file_fails(study_folder, tmp_path, capsys):
    stage_file(study_folder).write_bytes(b"inv_1x_dut_rise_chain_delay_ps = \xff\xfe\n")
    message = failure(study_folder, tmp_path / "doc", capsys)
    assert stages.RESULTS in message


@pytest.mark.parametrize("name, value", [("inv_1x_inv_rise_table_real_delay_error_pct", 2.02),
                                         ("inv_1x_inv_rise_table_real_delay_error_pct", 1.98),
                                         ("inv_6x_dut_fall_table_linear_slew_ps", 18.8)])
def test_stage_error_against_its_delay_or_slew_fails(study_folder, tmp_path, capsys, name, value):
    rewrite(stage_file(study_folder), name, f"{name} = {value}")
    message = failure(study_folder, tmp_path / "doc", capsys)
    assert name.replace("_slew_ps", "_slew_error_pct") in message


# ----------------------------------------------------------------------------
# Repeatability
# ----------------------------------------------------------------------------

def test_same_output_when_run_twice(study_folder, tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    built(study_folder, first)
    built(study_folder, second)
    files = sorted(path.relative_to(first) for path in first.rglob("*") if path.is_file())
    assert files == sorted(path.relative_to(second) for path in second.rglob("*") if path.is_file())
    assert len(files) == 1 + len(CORNERS)
    for relative in files:
        assert (first / relative).read_bytes() == (second / relative).read_bytes()
    assert not any(path.name.endswith(".new") for path in files)
