# ============================================================================
# tm_nor3_1.py    spare 3-input NOR generator
# ============================================================================

import sys

from tidy_margins import gatecell

# Sizes from the sizing study (um); SIDE_W is the NMOS of B and C
NMOS_W = 0.56
PMOS_W = 1.12
SIDE_W = 0.15
LENGTH = 0.13

# A's place in the PMOS stack, one of gatecell.POSITIONS
POSITION = "rail"


def build():
    return gatecell.build("tm_nor3_1", "nor3", nmos_w=NMOS_W, pmos_w=PMOS_W, side_w=SIDE_W, length=LENGTH,
                          position=POSITION)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tm_nor3_1.gds")
