# ============================================================================
# tm_nand3_1.py    spare 3-input NAND generator
# ============================================================================

import sys

from tidy_margins import gatecell

# Sizes from the sizing study (um); SIDE_W is the PMOS of B and C
NMOS_W = 0.74
PMOS_W = 0.74
SIDE_W = 0.15
LENGTH = 0.13

# A's place in the NMOS stack, one of gatecell.POSITIONS
POSITION = "output"


def build():
    return gatecell.build("tm_nand3_1", "nand3", nmos_w=NMOS_W, pmos_w=PMOS_W, side_w=SIDE_W, length=LENGTH,
                          position=POSITION)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tm_nand3_1.gds")
