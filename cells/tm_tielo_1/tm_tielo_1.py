# ============================================================================
# tm_tielo_1.py    tie-low cell generator
# ============================================================================

import sys

from tidy_margins import tiecell

NMOS_W = 0.40
PMOS_W = 0.30


def build():
    return tiecell.build("tm_tielo_1", "low", nmos_w=NMOS_W, pmos_w=PMOS_W)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tm_tielo_1.gds")
