# ============================================================================
# tm_decap_4.py    4-site decoupling capacitor generator
# ============================================================================

import sys

from tidy_margins import decapcell

SITES   = 4
FINGERS = 1
NMOS_W  = 0.48


def build():
    frame, _ = decapcell.build("tm_decap_4", SITES, FINGERS, NMOS_W)
    return frame


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tm_decap_4.gds")
