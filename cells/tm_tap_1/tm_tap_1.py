# ============================================================================
# tm_tap_1.py    NWell and substrate tap cell generator
# ============================================================================

import sys

from tidy_margins import kit
from tidy_margins.frame import Frame
from tidy_margins.neighbours import kit_reach

SITES = 2
ROWS  = 3


def build():
    frame = Frame("tm_tap_1", SITES)
    canvas = frame.canvas
    width, height = frame.width, frame.height
    size, space, enclosure = kit.rule("Cnt.a"), kit.rule("Cnt.b"), kit.rule("Cnt.c")
    endcap = kit.rule("M1.c1")

    # Blocks stay clear of the side edges by half the pSD spacing plus the pSD
    # enclosure, so a neighbour's implant never comes within pSD.b of them.
    inset = kit.snap_up(kit.rule("pSD.b") / 2 + kit.rule("pSD.c1"))
    span = ROWS * size + (ROWS - 1) * space + 2 * enclosure

    # substrate block above the VSS rail's tie
    bottom = size / 2 + space - enclosure
    frame.place("Tie", inset, bottom, type="ptap", width=width - 2 * inset, height=span)
    canvas.box("Activ", inset, 0, width - inset, bottom + enclosure)
    canvas.box("Metal1", inset, 0, width - inset, bottom + span - enclosure + endcap)

    # NWell block below the VDD rail's tie, clear of the furthest pSD that a
    # kit neighbour reaches past its edge at the block's height
    top = height - size / 2 - space + enclosure
    spacing = kit.rule("pSD.d1")
    reach, _ = kit_reach().reach("pSD", top - span - spacing, height)
    well_inset = max(inset, kit.snap_up(reach + spacing))
    frame.place("Tie", well_inset, top - span, type="ntap", width=width - 2 * well_inset, height=span, well=False)
    canvas.box("Activ", well_inset, top - enclosure, width - well_inset, height)
    canvas.box("Metal1", inset, top - span + enclosure - endcap, width - inset, height)

    if bottom + span + kit.rule("NW.f") > kit.WELL_BOTTOM or top - span - kit.rule("NW.e") < kit.WELL_BOTTOM:
        raise ValueError("tie blocks reach the NWell edge")
    return frame


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tm_tap_1.gds")
