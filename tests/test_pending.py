# ============================================================================
# test_pending.py    the pending list against the configuration
# ============================================================================

import pytest

from tidy_margins import pending
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "pending"


def project():
    rows = pending.read(ROOT / "signoff" / "pending")
    own, included = pending.configuration(ROOT / "signoff" / "tidy_margins.toml", ROOT)
    return rows, own, included


def test_the_project_list_matches_its_configuration():
    assert pending.check(ROOT) == []


# ----------------------------------------------------------------------------
# Cells, faults, benches, goals
# ----------------------------------------------------------------------------

def test_a_built_cell_that_is_also_listed_fails():
    rows, own, included = project()
    rows["unbuilt:cell:tm_tiehi_1"] = "listed although drawn"
    assert any("tm_tiehi_1" in problem for problem in pending.faults(rows, own, included, ROOT))


def test_an_unbuilt_cell_without_a_row_fails():
    rows, own, included = project()
    del rows["unbuilt:cell:tm_fill_4"]
    assert any("tm_fill_4" in problem for problem in pending.faults(rows, own, included, ROOT))


def test_a_fault_both_configured_and_listed_fails():
    rows, own, included = project()
    rows["unbuilt:fault:tiehi_output_contact"] = "listed although configured"
    assert any("tiehi_output_contact" in problem for problem in pending.faults(rows, own, included, ROOT))


def test_a_fault_neither_configured_nor_listed_fails():
    rows, own, included = project()
    own["fault"] = [entry for entry in own["fault"] if "nor3" not in entry["patch"]]
    assert any("nor3_series_pmos_cut" in problem for problem in pending.faults(rows, own, included, ROOT))


def test_a_locked_row_on_a_missing_bench_must_be_pending():
    rows, own, included = project()
    own["bench"] = [entry for entry in own["bench"] if entry["name"] != "spare_power"]
    rows["unbuilt:bench:spare_power"] = "taken out for this test"
    assert any("nor3_energy_ratio" in problem for problem in pending.faults(rows, own, included, ROOT))


def test_a_goal_on_a_built_cell_must_not_be_pending():
    rows, own, included = project()
    rows["tidy_margins:goals:tm_tap_1.area_um2"] = "listed although measured"
    assert any("tm_tap_1.area_um2" in problem for problem in pending.faults(rows, own, included, ROOT))


def test_a_goal_on_an_unbuilt_cell_must_be_pending():
    rows, own, included = project()
    own["library"]["cells"] = [cell for cell in own["library"]["cells"] if cell != "tm_nand3_1"]
    rows["unbuilt:cell:tm_nand3_1"] = "taken out for this test"
    assert any("tm_nand3_1.area_um2" in problem for problem in pending.faults(rows, own, included, ROOT))


def test_a_study_both_built_and_listed_fails():
    rows, own, included = project()
    rows["unbuilt:study:chains"] = "listed although built"
    problems = pending.faults(rows, own, included, ROOT)
    assert any("study chains" in problem for problem in problems)


def test_a_study_neither_built_nor_listed_fails(tmp_path):
    rows, own, included = project()
    problems = pending.faults(rows, own, included, tmp_path)
    assert any("study chains" in problem for problem in problems)


# ----------------------------------------------------------------------------
# Garbled and missing lists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["no_reason", "twice", "no_key"])
def test_a_garbled_list_fails(case):
    with pytest.raises(pending.PendingError):
        pending.read(CASES / case)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "pending")


def test_a_garbled_configuration_fails(tmp_path):
    broken = tmp_path / "tidy_margins.toml"
    broken.write_text("[library\ncells = [")
    with pytest.raises(pending.PendingError):
        pending.configuration(broken, tmp_path)
