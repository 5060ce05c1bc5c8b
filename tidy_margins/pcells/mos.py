# ============================================================================
# mos.py    thin-oxide MOS transistor PCell
# ============================================================================

import klayout.db as db

from tidy_margins import kit
from tidy_margins.draw import Canvas, contact_run


def min_area_span(low, high, width):
    """A Metal1 strip of this width, grown about its centre to the kit's least area."""
    length = kit.snap_up(kit.rule("M1.d") / width)
    if high - low >= length:
        return low, high
    centre = (low + high) / 2
    low = kit.snap(centre - length / 2)
    return low, low + length


class MosShape:
    """Geometry of one sg13_lv_nmos or sg13_lv_pmos, origin at the lower left corner of the channel's Activ.

    Gaps named in uncontacted (1 to fingers - 1, counted from the left) keep the pitch of the
    contacted ones but carry no contacts, so the fingers on either side are in series there.
    A finger too narrow to enclose a contact is contacted in tabs beyond its gate ends, on the
    side away from any gate contact unless tabs says otherwise.

    widths gives each finger its own width, left to right, w being the widest. Every finger keeps
    the channel edge away from the tabs, so a narrower finger gives up width on the tab side."""

    def __init__(self, kind="n", w=0.3, l=0.13, fingers=1, contacts=0, gate_contact="none", min_area=True,
                 uncontacted=(), tabs="away", widths=()):
        if kind not in ("n", "p"):
            raise ValueError(f"type is n or p, not {kind!r}")
        if fingers < 1:
            raise ValueError("a transistor has at least one finger")
        if gate_contact not in ("none", "top", "bottom"):
            raise ValueError(f"gate contact is none, top or bottom, not {gate_contact!r}")
        if tabs not in ("away", "top", "bottom"):
            raise ValueError(f"tabs are away, top or bottom, not {tabs!r}")
        self.kind, self.fingers, self.contacts, self.gate_contact = kind, int(fingers), int(contacts), gate_contact
        self.min_area = bool(min_area)
        self.w, self.l = kit.snap(w), kit.snap(l)
        self.uncontacted = frozenset(int(gap) for gap in uncontacted)
        if any(gap < 1 or gap >= self.fingers for gap in self.uncontacted):
            raise ValueError(f"only gaps 1 to {self.fingers - 1} lie between fingers, not {sorted(self.uncontacted)}")

        # Finger widths under 0.3 um off the 10 nm grid lose their contacts in the kit's extraction
        self.widths = tuple(kit.snap(float(value)) for value in widths) or (self.w,) * self.fingers
        if len(self.widths) != self.fingers:
            raise ValueError(f"{len(self.widths)} widths for {self.fingers} fingers")
        if abs(max(self.widths) - self.w) > 1e-9:
            raise ValueError(f"the widest of the fingers of {list(self.widths)} um is not w = {self.w} um")
        for width in self.widths:
            if width < 0.3 and abs(width * 100 - round(width * 100)) > 1e-6:
                raise ValueError(f"a finger of {width} um must be a multiple of 10 nm")
            if width < kit.rule("Act.a"):
                raise ValueError(f"a finger of {width} um is below the kit's minimum")
        if self.w < kit.rule("Act.a") or self.l < kit.rule("Gat.a"):
            raise ValueError(f"w = {self.w} um, l = {self.l} um is below the kit's minimum")
        self.uniform = all(abs(width - self.w) < 1e-9 for width in self.widths)
        if not self.uniform and gate_contact != "none":
            raise ValueError("fingers of different widths take no gate contact")

        size, enclosure, to_gate = kit.rule("Cnt.a"), kit.rule("Cnt.c"), kit.rule("Cnt.f")
        self.end = kit.snap(enclosure + size + to_gate)
        self.middle = kit.snap(2 * to_gate + size)
        self.width = kit.snap(2 * self.end + self.fingers * self.l + (self.fingers - 1) * self.middle)

        # narrow fingers
        self.narrow = min(self.widths) < size + 2 * enclosure - 1e-9
        if tabs == "away":
            tabs = "top" if gate_contact == "bottom" else "bottom"
        if self.narrow and tabs == gate_contact:
            raise ValueError(f"contact tabs and the gate contact are both at the {tabs}")
        self.tabs = tabs

        # tab depth of every column, and strips as asked for
        reach = kit.snap(kit.rule("Gat.c") + kit.rule("Gat.d"))
        self.depths = []
        for column in range(self.fingers + 1):
            narrowest = min(self.beside(column))
            self.depths.append(None if narrowest >= size + 2 * enclosure - 1e-9 else kit.snap(narrowest + reach))
        self.pads = self._place_pads()
        self._strips = {}

    def gates(self):
        """Left edges of the gate fingers."""
        return [kit.snap(self.end + number * (self.l + self.middle)) for number in range(self.fingers)]

    def columns(self):
        """Centres of the source and drain contact columns, left to right."""
        size, to_gate = kit.rule("Cnt.a"), kit.rule("Cnt.f")
        left = kit.rule("Cnt.c") + size / 2
        return [kit.snap(left)] + [kit.snap(gate + self.l + to_gate + size / 2) for gate in self.gates()]

    def contacted(self):
        """Indices into columns() of the columns that carry contacts."""
        return [index for index in range(self.fingers + 1) if index not in self.uncontacted]

    # ------------------------------------------------------------------------
    # Fingers of different widths
    # ------------------------------------------------------------------------

    def span(self, near, far):
        """Bottom and top, relative to the origin, of a band from near to far past the shared channel edge."""
        if self.tabs == "top":
            return kit.snap(near), kit.snap(far)
        return kit.snap(self.w - far), kit.snap(self.w - near)

    def finger_span(self, finger):
        return self.span(0.0, self.widths[finger])

    def beside(self, column):
        """Widths of the fingers on either side of a column, left to right."""
        return [self.widths[finger] for finger in (column - 1, column) if 0 <= finger < self.fingers]

    def wider_side(self, column):
        """-1 when the finger left of a column is the wider one, 1 when the right one is, else 0."""
        widths = self.beside(column)
        if widths[0] > widths[-1] + 1e-9:
            return -1
        if widths[-1] > widths[0] + 1e-9:
            return 1
        return 0

    # ------------------------------------------------------------------------
    # Contact tabs of narrow fingers
    # ------------------------------------------------------------------------

    def tab_depth(self, column=0):
        """Distance from the shared channel edge to a column's tab pad, or None for contacts in the channel."""
        return self.depths[column]

    def tab_span(self, column=0):
        """Bottom and top of a column's tab pad, relative to the origin."""
        depth = self.tab_depth(column)
        return self.span(depth, depth + kit.snap(kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")))

    def _place_pads(self):
        """Contact centres of the tab pads, left to right."""
        columns, pad = self.columns(), kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
        space = kit.rule("Act.b")
        shift = max(0.0, kit.rule("Gat.d") - (kit.rule("Cnt.f") - kit.rule("Cnt.c")))
        placed = [column for column in self.contacted() if self.depths[column] is not None]

        # A pad just past a narrower finger lies beside the wider finger's gate end, where centred it
        # would come within Cnt.f - Cnt.c of that gate line, so it moves away from it to keep Gat.d
        centres = {column: columns[column] - shift * self.wider_side(column) for column in placed}

        def facing(left, right):
            """Whether two pads share some height, give or take Act.b."""
            low, high = self.tab_span(left)
            other_low, other_high = self.tab_span(right)
            return low < other_high + space - 1e-9 and other_low < high + space - 1e-9

        # then each pad keeps Act.b from its neighbours, pushed right past the one to its left and left
        # past the one to its right, but never back towards the gate line it gave way to
        for left, right in zip(placed, placed[1:]):
            if self.wider_side(right) <= 0 and facing(left, right):
                centres[right] = max(centres[right], kit.snap(centres[left]) + pad + space)
            centres[right] = kit.snap(centres[right])
        for left, right in reversed(list(zip(placed, placed[1:]))):
            if self.wider_side(left) >= 0 and facing(left, right):
                centres[left] = kit.snap(min(centres[left], centres[right] - pad - space))
        for left, right in zip(placed, placed[1:]):
            if facing(left, right) and centres[right] - centres[left] < pad + space - 1e-9:
                raise ValueError(f"the tab pads of columns {left} and {right}, moved aside for wider fingers, "
                                 f"come within Act.b of each other")
        return {column: kit.snap(centres[column]) for column in placed}

    def contact_centre(self, column):
        """Centre of a column's contacts, relative to the origin."""
        return self.pads.get(column, self.columns()[column])

    def activ_sides(self):
        """Left and right of all the Activ, tab pads included, relative to the origin."""
        half = kit.rule("Cnt.a") / 2 + kit.rule("Cnt.c")
        centres = list(self.pads.values())
        return (min([0.0] + [kit.snap(centre - half) for centre in centres]),
                max([self.width] + [kit.snap(centre + half) for centre in centres]))

    def activ_span(self):
        """Bottom and top of all the Activ, tabs included, relative to the origin."""
        low, high = 0.0, self.w
        for column in self.contacted():
            if self.tab_depth(column) is not None:
                pad_low, pad_high = self.tab_span(column)
                low, high = min(low, pad_low), max(high, pad_high)
        return low, high

    def contact_rows(self, column=0):
        """Bottoms of the contacts of a column, relative to the origin."""
        size, space, enclosure = kit.rule("Cnt.a"), kit.rule("Cnt.b"), kit.rule("Cnt.c")
        if self.tab_depth(column) is not None:
            return [kit.snap(self.tab_span(column)[0] + enclosure)]

        # as Canvas.contact_row places them, over the width that both fingers beside the column share
        low, high = self.span(0.0, min(self.beside(column)))
        count, start = contact_run(high - low - 2 * enclosure, self.contacts or None)
        return [kit.snap(low + enclosure + start + number * (size + space)) for number in range(count)]

    def strip(self, column=0):
        """Bottom and top of the Metal1 over a contacted column, relative to the origin."""
        if column not in self._strips:
            rows = self.contact_rows(column)
            size, endcap_metal = kit.rule("Cnt.a"), kit.rule("M1.c1")
            low, high = kit.snap(rows[0] - endcap_metal), kit.snap(rows[-1] + size + endcap_metal)
            if self.min_area:
                low, high = min_area_span(low, high, size)
            self._strips[column] = low, high
        return self._strips[column]

    def _draw_tabs(self, canvas, x, y):
        """Neck clear of the gate ends by Gat.d, then a pad that encloses one contact."""
        gates, space = self.gates(), kit.rule("Gat.d")
        half = kit.rule("Cnt.a") / 2 + kit.rule("Cnt.c")
        for index in self.contacted():
            depth = self.tab_depth(index)
            if depth is None:
                continue
            left = gates[index - 1] + self.l + space if index > 0 else 0.0
            right = gates[index] - space if index < self.fingers else self.width
            neck_low, neck_high = self.span(min(self.beside(index)), depth)
            low, high = self.tab_span(index)
            centre = self.contact_centre(index)
            canvas.box("Activ", x + left, y + neck_low, x + right, y + neck_high)
            canvas.box("Activ", x + centre - half, y + low, x + centre + half, y + high)

    def _draw_channels(self, canvas, x, y):
        """Activ of fingers of different widths and of the diffusion between them."""
        gates, space = self.gates(), kit.rule("Gat.d")
        for finger, gate in enumerate(gates):
            low, high = self.finger_span(finger)
            canvas.box("Activ", x + gate, y + low, x + gate + self.l, y + high)
        for column in range(self.fingers + 1):
            widths = self.beside(column)
            left = gates[column - 1] + self.l if column > 0 else 0.0
            right = gates[column] if column < self.fingers else self.width
            low, high = self.span(0.0, min(widths))
            canvas.box("Activ", x + left, y + low, x + right, y + high)

            # beside the wider finger, clear of the narrower one's gate end
            side = self.wider_side(column)
            if side:
                low, high = self.span(min(widths), max(widths))
                if side < 0:
                    canvas.box("Activ", x + left, y + low, x + right - space, y + high)
                else:
                    canvas.box("Activ", x + left + space, y + low, x + right, y + high)

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self, canvas, x=0.0, y=0.0):
        endcap = kit.rule("Gat.c")
        size, enclosure, endcap_metal = kit.rule("Cnt.a"), kit.rule("Cnt.c"), kit.rule("M1.c1")
        if self.uniform:
            canvas.box("Activ", x, y, x + self.width, y + self.w)
        else:
            self._draw_channels(canvas, x, y)
        if self.narrow:
            self._draw_tabs(canvas, x, y)
        if self.kind == "p":
            side, end = kit.rule("pSD.c"), max(kit.rule("pSD.c"), kit.rule("pSD.i"))
            low, high = self.activ_span()
            left, right = self.activ_sides()
            canvas.box("pSD", x + left - side, y + low - end, x + right + side, y + high + end)

        # source and drain columns
        strips = []
        for index in self.contacted():
            centre = self.contact_centre(index)
            if self.tab_depth(index) is not None:
                bottom = y + self.contact_rows(index)[0]
                canvas.box("Cont", x + centre - size / 2, bottom, x + centre + size / 2, bottom + size)
                placed = [(x + centre - size / 2, bottom)]
            else:
                low, high = self.span(0.0, min(self.beside(index)))
                placed = canvas.contact_row(x + centre - size / 2, y + low + enclosure, x + centre + size / 2,
                                            y + high - enclosure, self.contacts or None)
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
        for finger, gate in enumerate(self.gates()):
            low, high = self.finger_span(finger)
            canvas.box("GatPoly", x + gate, y + low - endcap - max(bottom_extra, 0), x + gate + self.l,
                       y + high + endcap + max(top_extra, 0))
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
        self.param("uncontacted", self.TypeList, "Gaps without contacts (1 to fingers - 1)", default=[])
        self.param("tabs", self.TypeString, "Contact tabs of narrow fingers", default="away",
                   choices=[["Away from the gate contact", "away"], ["Top", "top"], ["Bottom", "bottom"]])
        self.param("widths", self.TypeList, "Width of each finger (um, none = all w)", default=[])

    def display_text_impl(self):
        return f"Mos({self.type} w={self.w} l={self.l} nf={self.fingers})"

    def produce_impl(self):
        shape = MosShape(self.type, self.w, self.l, self.fingers, self.contacts, self.gate_contact, self.min_area,
                         self.uncontacted, self.tabs, [float(value) for value in self.widths])
        shape.draw(Canvas(self.layout, self.cell))
