# ============================================================================
# decapcell.py    thin-oxide MOS decoupling capacitor layout
# ============================================================================

from dataclasses import dataclass

from tidy_margins import kit
from tidy_margins.draw import contact_run
from tidy_margins.frame import Frame
from tidy_margins.pcells import MosShape


class DecapError(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    """Device sizes and the y positions of every row of the cell, in um."""
    fingers: int
    length: float
    activ_left: float
    nmos_bottom: float
    nmos_w: float
    pmos_bottom: float
    pmos_w: float
    nmos_contact: float     # bottom of the NMOS gate contacts
    pmos_contact: float     # bottom of the PMOS gate contacts


def plan(sites, fingers, nmos_w):
    """Largest PMOS that the well and pSD rules allow, and an NMOS of the given width.

    Both devices span the cell between the Activ keep-outs, with the gate length that fills
    that span, and their gate contacts sit in the band around the NWell edge that no
    Activ may enter."""
    if fingers < 1:
        raise DecapError("a decap has at least one finger")
    width = kit.snap(sites * kit.SITE_WIDTH)
    size, enclosure, to_gate = kit.rule("Cnt.a"), kit.rule("Cnt.c"), kit.rule("Cnt.f")
    end = enclosure + size + to_gate
    middle = 2 * to_gate + size

    # gate length that fills the span
    activ_left = kit.snap_up(kit.rule("Act.b") / 2)
    span = width - 2 * activ_left
    length = kit.snap_down((span - 2 * end - (fingers - 1) * middle) / fingers)
    if length < kit.rule("Gat.a"):
        raise DecapError(f"{fingers} fingers leave no gate in {sites} sites")

    # PMOS between the NWell enclosure and the pSD enclosure of the gate under the VDD tie
    psd_top = kit.snap(kit.ROW_HEIGHT - kit.TIE_HALF - kit.rule("pSD.d1"))
    pmos_bottom = kit.snap(max(kit.WELL_BOTTOM + kit.rule("NW.c"), kit.WELL_BOTTOM + kit.rule("pSD.i")))
    pmos_top = kit.snap(psd_top - kit.rule("pSD.i"))
    if pmos_top + kit.rule("Gat.c") + kit.rule("Gat.d") > kit.ROW_HEIGHT - kit.TIE_HALF:
        raise DecapError("PMOS gate end reaches the NWell tie")

    # gate contacts, PMOS just below its Activ, NMOS one poly space lower
    pmos_contact = kit.snap(pmos_bottom - kit.rule("Cnt.e") - size)
    nmos_contact = kit.snap(pmos_contact - kit.rule("Cnt.d") - kit.rule("Gat.b") - kit.rule("Cnt.d") - size)

    # NMOS above the substrate tie and its pSD, clear of its own gate contacts
    nmos_bottom = kit.snap(kit.TIE_HALF + max(kit.rule("Act.b"), kit.rule("Gat.c") + kit.rule("Gat.d"),
                                              kit.rule("pSD.c1") + kit.rule("pSD.j")))
    nmos_top = kit.snap(nmos_bottom + nmos_w)
    if nmos_top > nmos_contact - kit.rule("Cnt.e") or nmos_top > kit.WELL_BOTTOM - kit.rule("NW.d"):
        raise DecapError(f"an NMOS of {nmos_w} um does not fit below the gate contacts")

    return Plan(fingers, length, activ_left, nmos_bottom, kit.snap(nmos_w), pmos_bottom,
                kit.snap(pmos_top - pmos_bottom), nmos_contact, pmos_contact)


def strip_ends(bottom, w):
    """Ends of the Metal1 strip over a column of contacts centred in an Activ of width w."""
    size, space, enclosure = kit.rule("Cnt.a"), kit.rule("Cnt.b"), kit.rule("Cnt.c")
    count, offset = contact_run(w - 2 * enclosure)
    start = bottom + enclosure + offset
    endcap = kit.rule("M1.c1")
    return start - endcap, start + count * size + (count - 1) * space + endcap


def build(name, sites, fingers, nmos_w):
    """Decap: PMOS gates on VSS, NMOS gates on VDD, both tied by Metal1 straight to the rails.

    The gates are reached through contacts along a poly bar, so no gate charges through a
    channel."""
    frame = Frame(name, sites)
    frame.psd_band()
    canvas = frame.canvas
    layout = plan(sites, fingers, nmos_w)
    size, endcap, metal_space = kit.rule("Cnt.a"), kit.rule("M1.c1"), kit.rule("M1.b")
    poly_enclosure = kit.rule("Cnt.d")

    nmos = MosShape("n", layout.nmos_w, layout.length, fingers, min_area=False)
    pmos = MosShape("p", layout.pmos_w, layout.length, fingers, min_area=False)
    left = kit.snap(layout.activ_left + (frame.width - 2 * layout.activ_left - nmos.width) / 2)
    frame.place("Mos", left, layout.nmos_bottom, type="n", w=nmos.w, l=nmos.l, fingers=fingers, min_area=False)
    frame.place("Mos", left, layout.pmos_bottom, type="p", w=pmos.w, l=pmos.l, fingers=fingers, min_area=False)

    gates = [left + gate for gate in nmos.gates()]
    columns = [left + column for column in nmos.columns()]
    first, last = gates[0], gates[-1] + layout.length

    # outer columns: VSS up the left side, VDD down the right side
    vss_column = (columns[0] - size / 2, columns[0] + size / 2)
    vdd_column = (columns[-1] - size / 2, columns[-1] + size / 2)

    # poly bars under the PMOS and over the NMOS, each contacted along its length
    nmos_top = layout.nmos_bottom + layout.nmos_w
    pmos_bar = (layout.pmos_contact - poly_enclosure, layout.pmos_contact + size + poly_enclosure)
    nmos_bar = (layout.nmos_contact - poly_enclosure, layout.nmos_contact + size + poly_enclosure)
    canvas.box("GatPoly", first, pmos_bar[0], last, pmos_bar[1])
    canvas.box("GatPoly", first, nmos_bar[0], last, nmos_bar[1])
    for gate in gates:
        canvas.box("GatPoly", gate, nmos_top, gate + layout.length, nmos_bar[0])
    if nmos_bar[1] + kit.rule("Gat.b") > pmos_bar[0] + 1e-9:
        raise DecapError("the two gate bars are closer than Gat.b")
    if pmos_bar[1] + kit.rule("Gat.d") > layout.pmos_bottom + 1e-9:
        raise DecapError("the PMOS gate bar comes within Gat.d of the PMOS Activ")

    # PMOS gates to VSS through the left column
    low = max(first + poly_enclosure, vss_column[1] + metal_space + endcap)
    high = min(last - poly_enclosure, vdd_column[0] - metal_space - endcap)
    placed = canvas.contact_row(low, layout.pmos_contact, high, layout.pmos_contact + size)
    right_end = max(x for x, _ in placed) + size + endcap
    canvas.box("Metal1", vss_column[0], layout.pmos_contact, right_end, layout.pmos_contact + size)
    canvas.box("Metal1", vss_column[0], 0, vss_column[1], layout.pmos_contact + size)

    # NMOS gates to VDD through the right column
    placed = canvas.contact_row(low, layout.nmos_contact, high, layout.nmos_contact + size)
    left_end = min(x for x, _ in placed) - endcap
    canvas.box("Metal1", left_end, layout.nmos_contact, vdd_column[1], layout.nmos_contact + size)
    canvas.box("Metal1", vdd_column[0], layout.nmos_contact, vdd_column[1], frame.height)

    # every NMOS column to VSS, every PMOS column to VDD
    for column in columns:
        canvas.box("Metal1", column - size / 2, 0, column + size / 2, nmos_top - layout.nmos_w / 2)
        canvas.box("Metal1", column - size / 2, layout.pmos_bottom + layout.pmos_w / 2,
                   column + size / 2, frame.height)

    # strips over the source and drain contacts against the gate rows
    if strip_ends(layout.nmos_bottom, layout.nmos_w)[1] + metal_space > layout.nmos_contact + 1e-9:
        raise DecapError("NMOS source metal comes within M1.b of the NMOS gate row")
    if strip_ends(layout.pmos_bottom, layout.pmos_w)[0] - metal_space < layout.pmos_contact + size - 1e-9:
        raise DecapError("PMOS source metal comes within M1.b of the PMOS gate row")
    return frame, layout
