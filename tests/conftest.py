# ============================================================================
# conftest.py    shared paths and helpers for the unit tests
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

EXTRACTED = ROOT / "build" / "extracted"


def agree(reference, other, tolerance):
    """other lies within tolerance of reference, relative; a zero or missing reference can't be compared."""
    if reference == 0 or not math.isfinite(reference) or not math.isfinite(other):
        raise ValueError(f"can't compare {other!r} with {reference!r}")
    return abs(other - reference) <= tolerance * abs(reference)


def extracted(name, folder=EXTRACTED):
    """The netlist that signoff extract wrote for a cell."""
    path = Path(folder, f"{name}.spice")
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract")
    return path


def locked_corner(process):
    """The one corner of the locked limits at a process."""
    from tidy_margins.characterise import corners
    found = [corner for corner in corners.load() if corner.process == process]
    assert len(found) == 1, f"the locked limits hold {len(found)} corners at {process}"
    return found[0]


def deck_figures(deck, folder, includes, corner):
    """Every figure that a testbench deck prints, run as signoff runs it: models, the cells, then the deck."""
    from tidy_margins.characterise import spice
    body = []
    for line in Path(deck).read_text().splitlines()[1:]:
        body.append(f"{line} >> {spice.RESULTS}" if line.startswith("print ") else line)
    names = [word for line in body if line.startswith("print ") for word in line.split()[1:-2]]
    return spice.run(folder, f"{Path(deck).stem} bench", corner, includes, body, [], names)
