# ============================================================================
# tiecell.py    two-transistor tie-high and tie-low layout
# ============================================================================

from tidy_margins import kit
from tidy_margins.frame import Frame
from tidy_margins.pcells import MosShape

SITES = 3

# ----------------------------------------------------------------------------
# Placement (um)
# ----------------------------------------------------------------------------

DEVICE_LEFT   = 0.315
NMOS_BOTTOM   = 0.50
PMOS_BOTTOM   = 2.40
GATE_CONTACT  = 1.45
PIN_HALF      = 0.13


def build(name, output, nmos_w, pmos_w, length=0.13):
    """Tie cell: 'high' pulls the output up through a PMOS, 'low' down through an NMOS.

    The driving transistor's gate is held by the other transistor, which is diode-connected,
    so no gate is tied to a rail."""
    if output not in ("high", "low"):
        raise ValueError(f"output is high or low, not {output!r}")
    frame = Frame(name, SITES)
    frame.psd_band()
    canvas = frame.canvas
    size, endcap_metal = kit.rule("Cnt.a"), kit.rule("M1.c1")

    nmos = MosShape("n", nmos_w, length)
    pmos = MosShape("p", pmos_w, length)
    # every strip joins a rail, the pin or the gate, so none is grown to the least area
    frame.place("Mos", DEVICE_LEFT, NMOS_BOTTOM, type="n", w=nmos.w, l=nmos.l, min_area=False)
    frame.place("Mos", DEVICE_LEFT, PMOS_BOTTOM, type="p", w=pmos.w, l=pmos.l, min_area=False)
    if nmos.width != pmos.width:
        raise ValueError("both transistors have one finger and share one gate line")

    # shared gate line
    gate = DEVICE_LEFT + nmos.gates()[0]
    canvas.box("GatPoly", gate, NMOS_BOTTOM + nmos.w, gate + length, PMOS_BOTTOM)

    # gate contact between the devices
    poly_enclosure = kit.rule("Cnt.d")
    centre = gate + length / 2
    canvas.box("GatPoly", centre - size / 2 - poly_enclosure, GATE_CONTACT - poly_enclosure,
               centre + size / 2 + poly_enclosure, GATE_CONTACT + size + poly_enclosure)
    canvas.box("Cont", centre - size / 2, GATE_CONTACT, centre + size / 2, GATE_CONTACT + size)
    canvas.box("Metal1", centre - size / 2 - endcap_metal, GATE_CONTACT, centre + size / 2, GATE_CONTACT + size)

    # sources to the rails
    source, drain = (DEVICE_LEFT + x for x in nmos.columns())
    canvas.box("Metal1", source - size / 2, 0, source + size / 2, NMOS_BOTTOM + nmos.w / 2)
    canvas.box("Metal1", source - size / 2, PMOS_BOTTOM + pmos.w / 2, source + size / 2, frame.height)

    # diode-connected drain to the gate contact, driving drain to the pin
    if output == "high":
        diode_low, diode_high = NMOS_BOTTOM + nmos.w / 2, GATE_CONTACT + size
        pin_low, pin_high = GATE_CONTACT + size + kit.rule("M1.b"), frame.height - kit.RAIL_HALF - kit.rule("M1.e")
        net = "L_HI"
    else:
        diode_low, diode_high = GATE_CONTACT, PMOS_BOTTOM + pmos.w / 2
        pin_low, pin_high = kit.RAIL_HALF + kit.rule("M1.e"), GATE_CONTACT - kit.rule("M1.b")
        net = "L_LO"
    canvas.box("Metal1", drain - size / 2, diode_low, drain + size / 2, diode_high)
    canvas.box("Metal1", centre, GATE_CONTACT, drain + size / 2, GATE_CONTACT + size)
    frame.pin(net, drain - PIN_HALF, pin_low, drain + PIN_HALF, pin_high)
    return frame
