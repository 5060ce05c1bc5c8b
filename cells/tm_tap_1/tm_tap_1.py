# ============================================================================
# tm_tap_1.py    NWell and substrate tap cell generator
# ============================================================================

import sys

from tidy_margins import kit
from tidy_margins.frame import Frame

SITES = 2

# ----------------------------------------------------------------------------
# Tie blocks beside the rails (um)
# ----------------------------------------------------------------------------

BLOCK_INSET   = 0.19
PTAP_TOP      = 1.30
NTAP_BOTTOM   = 2.40


def build():
    frame = Frame("tm_tap_1", SITES)
    width, height = frame.width, frame.height
    inset = BLOCK_INSET
    tie = kit.TIE_HALF

    # substrate block, joined to the VSS rail's tie
    ptap = frame.place("Tie", inset, tie - 0.05, type="ptap", width=width - 2 * inset, height=PTAP_TOP - tie + 0.05)
    frame.canvas.box("Metal1", inset, 0, width - inset, PTAP_TOP - 0.07)

    # NWell block, joined to the VDD rail's tie
    frame.place("Tie", inset, NTAP_BOTTOM, type="ntap", width=width - 2 * inset,
                height=height - tie + 0.02 - NTAP_BOTTOM, well=False)
    frame.canvas.box("Metal1", inset, NTAP_BOTTOM + 0.07, width - inset, height)
    return frame


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tm_tap_1.gds")
