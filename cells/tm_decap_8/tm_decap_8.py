# ============================================================================
# tm_decap_8.py    8-site decoupling capacitor generator
# ============================================================================

import sys

from tidy_margins import decapcell

SITES   = 8
FINGERS = 2
NMOS_W  = 0.48


def build():
    frame, _ = decapcell.build("tm_decap_8", SITES, FINGERS, NMOS_W)
    return frame


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tm_decap_8.gds")
