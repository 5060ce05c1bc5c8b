# ============================================================================
# tie.py    substrate and NWell tie PCell
# ============================================================================

import klayout.db as db

from tidy_margins import kit
from tidy_margins.draw import Canvas


class TieShape:
    """A ptap or ntap, origin at the Activ's lower left corner."""

    def __init__(self, kind="ptap", width=0.3, height=0.3, pitch=0.0, well=True):
        if kind not in ("ptap", "ntap"):
            raise ValueError(f"type is ptap or ntap, not {kind!r}")
        self.kind, self.well = kind, well
        self.width, self.height = kit.snap(width), kit.snap(height)
        self.pitch = kit.snap(pitch) if pitch else 0.0
        need = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
        if self.width < need - 1e-9 or self.height < need - 1e-9:
            raise ValueError(f"a tie of {self.width} by {self.height} um holds no contact")
        if self.pitch and self.pitch < kit.rule("Cnt.a") + kit.rule("Cnt.b"):
            raise ValueError(f"contact pitch {self.pitch} um is below the kit's minimum")

    def contacts(self):
        """Lower left corners of the contacts, relative to the origin."""
        size, space, enclosure = kit.rule("Cnt.a"), kit.rule("Cnt.b"), kit.rule("Cnt.c")
        pitch_x = self.pitch or size + space
        pitch_y = size + space
        columns = int((self.width - 2 * enclosure - size + 1e-9) // pitch_x) + 1
        rows = int((self.height - 2 * enclosure - size + 1e-9) // pitch_y) + 1
        start_x = (self.width - (columns - 1) * pitch_x - size) / 2
        start_y = (self.height - (rows - 1) * pitch_y - size) / 2
        return [(kit.snap(start_x + column * pitch_x), kit.snap(start_y + row * pitch_y))
                for row in range(rows) for column in range(columns)]

    def draw(self, canvas, x=0.0, y=0.0, metal=True):
        size, endcap = kit.rule("Cnt.a"), kit.rule("M1.c1")
        canvas.box("Activ", x, y, x + self.width, y + self.height)
        if self.kind == "ptap":
            grow = kit.rule("pSD.c1")
            canvas.box("pSD", x - grow, y - grow, x + self.width + grow, y + self.height + grow)
        elif self.well:
            grow = kit.rule("NW.e")
            canvas.box("NWell", x - grow, y - grow, x + self.width + grow, y + self.height + grow)
        corners = self.contacts()
        for left, bottom in corners:
            canvas.box("Cont", x + left, y + bottom, x + left + size, y + bottom + size)
        if metal:
            left = min(c[0] for c in corners) - endcap
            right = max(c[0] for c in corners) + size + endcap
            bottom = min(c[1] for c in corners) - endcap
            top = max(c[1] for c in corners) + size + endcap
            canvas.box("Metal1", x + left, y + bottom, x + right, y + top)
        return canvas


class Tie(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Type", default="ptap", choices=[["ptap", "ptap"], ["ntap", "ntap"]])
        self.param("width", self.TypeDouble, "Width (um)", default=0.3)
        self.param("height", self.TypeDouble, "Height (um)", default=0.3)
        self.param("pitch", self.TypeDouble, "Contact pitch (um, 0 = densest)", default=0.0)
        self.param("well", self.TypeBoolean, "NWell around an ntap", default=True)

    def display_text_impl(self):
        return f"Tie({self.type} {self.width} x {self.height})"

    def produce_impl(self):
        TieShape(self.type, self.width, self.height, self.pitch, self.well).draw(Canvas(self.layout, self.cell))
