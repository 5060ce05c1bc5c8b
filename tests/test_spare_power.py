# ============================================================================
# test_spare_power.py    spare gate leakage and energy testbench
# ============================================================================

import pytest

from tests.conftest import ROOT, deck_figures, locked_corner
from tidy_margins.characterise import CharacteriseError

DECK = ROOT / "benches" / "spare_power.sp"
IDEAL = ROOT / "tests" / "cases" / "sizing" / "ideal_gates.sp"


def simulate(folder, cells):
    return deck_figures(DECK, folder, [cells], locked_corner("tt"))


# ----------------------------------------------------------------------------
# Definitions against a hand calculation
# ----------------------------------------------------------------------------

# Switch-level gates at 1.2 V: ours have 3 fF on the output and 1 GOhm across
# the supply, so a pair of edges takes 3 fF * 1.44 V2 = 4.32 fJ of internal
# energy and every state leaks 1440 pW. The kit's names carry 6 fF and
# 0.5 GOhm (NAND3) and 12 fF and 0.25 GOhm (NOR3).

def test_energy_and_leakage_of_switch_gates(tmp_path):
    figures = simulate(tmp_path, IDEAL)
    assert figures["tm_nand3_1_energy_fj"] == pytest.approx(4.32, rel=0.01)
    assert figures["tm_nor3_1_energy_fj"] == pytest.approx(4.32, rel=0.01)
    assert figures["sg13g2_nor3_1_energy_fj"] == pytest.approx(17.28, rel=0.01)
    assert figures["tm_nand3_1_leak_pw"] == pytest.approx(1440, rel=1e-3)
    assert figures["sg13g2_nand3_1_leak_s5_pw"] == pytest.approx(2880, rel=1e-3)
    assert figures["nand3_leak_ratio"] == pytest.approx(0.5, rel=1e-3)
    assert figures["nor3_leak_ratio"] == pytest.approx(0.25, rel=1e-3)
    assert figures["nand3_energy_ratio"] == pytest.approx(0.5, rel=0.01)
    assert figures["nor3_energy_ratio"] == pytest.approx(0.25, rel=0.01)


def test_missing_cell_fails(tmp_path):
    empty = tmp_path / "none.sp"
    empty.write_text("* no cells\n")
    with pytest.raises(CharacteriseError):
        simulate(tmp_path, empty)


# ----------------------------------------------------------------------------
# Leakage against the characteriser
# ----------------------------------------------------------------------------

def test_leakage_agrees_with_the_liberty(tmp_path):
    """The testbench's held copies against the characteriser's own operating points."""
    from tests.conftest import extracted
    from tidy_margins.characterise import liberty

    netlists = tmp_path / "cells.sp"
    names = ["tm_nand3_1", "tm_nor3_1", "sg13g2_nand3_1", "sg13g2_nor3_1"]
    netlists.write_text("".join(extracted(name).read_text() for name in names))
    figures = simulate(tmp_path, netlists)

    corner = locked_corner("tt")
    library = liberty.read(ROOT / "build" / "lib" / f"tidy_margins_{corner.name}.lib")
    for name in ("tm_nand3_1", "tm_nor3_1"):
        states = {leakage.when: leakage.value for leakage in library.cell(name).leakages}
        for state in range(8):
            when = "&".join(pin if state >> (2 - position) & 1 else f"!{pin}" for position, pin in enumerate("ABC"))
            assert figures[f"{name}_leak_s{state}_pw"] == pytest.approx(states[when], rel=0.01), (name, when)
