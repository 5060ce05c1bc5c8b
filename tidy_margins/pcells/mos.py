# ============================================================================
# mos.py    thin-oxide MOS transistor PCell
# ============================================================================

import klayout.db as db

from tidy_margins import kit
from tidy_margins.draw import Canvas


def min_area_span(low, high, width):
    """A Metal1 strip of this width, grown about its centre to the kit's least area."""
    length = kit.snap_up(kit.rule("M1.d") / width)
    if high - low >= length:
        return low, high
    centre = (low + high) / 2
    low = kit.snap(centre - length / 2)
    return low, low + length


class MosShape:
    """Geometry of one sg13_lv_nmos or sg13_lv_pmos, origin at the Activ's lower left corner."""

    def __init__(self, kind="n", w=0.3, l=0.13, fingers=1, contacts=0, gate_contact="none", min_area=True):
        if kind not in ("n", "p"):
            raise ValueError(f"type is n or p, not {kind!r}")
        if fingers < 1:
            raise ValueError("a transistor has at least one finger")
        if gate_contact not in ("none", "top", "bottom"):
            raise ValueError(f"gate contact is none, top or bottom, not {gate_contact!r}")
        self.kind, self.fingers, self.contacts, self.gate_contact = kind, int(fingers), int(contacts), gate_contact
        self.min_area = bool(min_area)
        self.w, self.l = kit.snap(w), kit.snap(l)

        # Finger widths under 0.3 um off the 10 nm grid lose their contacts in the kit's extraction
        if self.w < 0.3 and abs(self.w * 100 - round(self.w * 100)) > 1e-6:
            raise ValueError(f"a finger of {self.w} um must be a multiple of 10 nm")
        if self.w < kit.rule("Act.a") or self.l < kit.rule("Gat.a"):
            raise ValueError(f"w = {self.w} um, l = {self.l} um is below the kit's minimum")

        size, enclosure, to_gate = kit.rule("Cnt.a"), kit.rule("Cnt.c"), kit.rule("Cnt.f")
        self.end = kit.snap(enclosure + size + to_gate)
        self.middle = kit.snap(2 * to_gate + size)
        self.width = kit.snap(2 * self.end + self.fingers * self.l + (self.fingers - 1) * self.middle)

    def gates(self):
        """Left edges of the gate fingers."""
        return [kit.snap(self.end + number * (self.l + self.middle)) for number in range(self.fingers)]

    def columns(self):
        """Centres of the source and drain contact columns, left to right."""
        size, to_gate = kit.rule("Cnt.a"), kit.rule("Cnt.f")
        left = kit.rule("Cnt.c") + size / 2
        return [kit.snap(left)] + [kit.snap(gate + self.l + to_gate + size / 2) for gate in self.gates()]

    def draw(self, canvas, x=0.0, y=0.0):
        endcap = kit.rule("Gat.c")
        size, enclosure, endcap_metal = kit.rule("Cnt.a"), kit.rule("Cnt.c"), kit.rule("M1.c1")
        canvas.box("Activ", x, y, x + self.width, y + self.w)
        if self.kind == "p":
            side, end = kit.rule("pSD.c"), max(kit.rule("pSD.c"), kit.rule("pSD.i"))
            canvas.box("pSD", x - side, y - end, x + self.width + side, y + self.w + end)

        # source and drain columns
        strips = []
        for centre in self.columns():
            placed = canvas.contact_row(x + centre - size / 2, y + enclosure, x + centre + size / 2,
                                        y + self.w - enclosure, self.contacts or None)
            low, high = min(p[1] for p in placed) - endcap_metal, max(p[1] for p in placed) + size + endcap_metal
            if self.min_area:
                low, high = min_area_span(low, high, size)
            canvas.box("Metal1", x + centre - size / 2, low, x + centre + size / 2, high)
            strips.append((low - y, high - y))

        # gate fingers
        top_extra = bottom_extra = 0.0
        pad = None
        if self.gate_contact != "none":
            pad = self._gate_pad(strips, y)
            if self.gate_contact == "top":
                top_extra = pad[3] - (y + self.w + endcap)
            else:
                bottom_extra = (y - endcap) - pad[1]
        for gate in self.gates():
            canvas.box("GatPoly", x + gate, y - endcap - max(bottom_extra, 0), x + gate + self.l,
                       y + self.w + endcap + max(top_extra, 0))
        if pad:
            left, bottom, right, top = pad
            canvas.box("GatPoly", x + left, bottom, x + right, top)
            middle = (left + right) / 2
            contact_bottom = bottom + kit.rule("Cnt.d")
            canvas.box("Cont", x + middle - size / 2, contact_bottom, x + middle + size / 2, contact_bottom + size)
            width = size + 2 * endcap_metal
            height = max(size, kit.snap_up(kit.rule("M1.d") / width))
            metal_bottom = contact_bottom if self.gate_contact == "top" else contact_bottom + size - height
            canvas.box("Metal1", x + middle - width / 2, metal_bottom, x + middle + width / 2, metal_bottom + height)
        return canvas

    def _gate_pad(self, strips, y):
        """Poly bar across every finger with one contact, clear of the source and drain metal."""
        size, poly_enclosure = kit.rule("Cnt.a"), kit.rule("Cnt.d")
        gates = self.gates()
        left = min(gates[0], (gates[0] + gates[-1] + self.l) / 2 - size / 2 - poly_enclosure)
        right = max(gates[-1] + self.l, (gates[0] + gates[-1] + self.l) / 2 + size / 2 + poly_enclosure)
        span = size + 2 * poly_enclosure
        metal_bottom = min(low for low, _ in strips)
        metal_top = max(high for _, high in strips)
        clearance = kit.rule("M1.b")
        if self.gate_contact == "top":
            bottom = max(self.w + kit.rule("Cnt.e") - poly_enclosure, metal_top + clearance - poly_enclosure)
            bottom = kit.snap(max(bottom, self.w + kit.rule("Gat.d")))
            return (kit.snap(left), y + bottom, kit.snap(right), y + bottom + span)
        top = min(-kit.rule("Cnt.e") + poly_enclosure, metal_bottom - clearance + poly_enclosure)
        top = kit.snap(min(top, -kit.rule("Gat.d")))
        return (kit.snap(left), y + top - span, kit.snap(right), y + top)


class Mos(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Type", default="n", choices=[["NMOS", "n"], ["PMOS", "p"]])
        self.param("w", self.TypeDouble, "Finger width (um)", default=0.3)
        self.param("l", self.TypeDouble, "Length (um)", default=0.13)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("contacts", self.TypeInt, "Contacts per column (0 = all that fit)", default=0)
        self.param("gate_contact", self.TypeString, "Gate contact", default="none",
                   choices=[["None", "none"], ["Top", "top"], ["Bottom", "bottom"]])
        self.param("min_area", self.TypeBoolean, "Grow lone Metal1 to the least area", default=True)

    def display_text_impl(self):
        return f"Mos({self.type} w={self.w} l={self.l} nf={self.fingers})"

    def produce_impl(self):
        shape = MosShape(self.type, self.w, self.l, self.fingers, self.contacts, self.gate_contact, self.min_area)
        shape.draw(Canvas(self.layout, self.cell))
