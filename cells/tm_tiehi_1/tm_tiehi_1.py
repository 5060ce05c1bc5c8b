# ============================================================================
# tm_tiehi_1.py    tie-high cell generator
# ============================================================================

import sys

from tidy_margins import tiecell

NMOS_W = 0.30
PMOS_W = 0.50


def build():
    return tiecell.build("tm_tiehi_1", "high", nmos_w=NMOS_W, pmos_w=PMOS_W)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tm_tiehi_1.gds")
