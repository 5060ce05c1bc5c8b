# ============================================================================
# frame.py    row cell frame shared with sg13g2_stdcell
# ============================================================================

from pathlib import Path

import klayout.db as db

from tidy_margins import kit, neighbours, pcells
from tidy_margins.draw import Canvas, new_layout, units
from tidy_margins.pcells import TieShape

# Spacing rule of each layer that a cell may draw near its side edges
KEEPOUT_RULES = {
    "Activ":   "Act.b",
    "GatPoly": "Gat.b",
    "Cont":    "Cnt.b",
    "Metal1":  "M1.b",
    "pSD":     "pSD.b",
}


class FrameError(RuntimeError):
    pass


def keepout_faults(region, width, spacing):
    """Shapes that stop short of a side edge by less than half the spacing rule."""
    faults = []
    half = units(spacing / 2)
    right = units(width)
    for polygon in region.merged().each():
        box = polygon.bbox()
        through_left = box.left <= 0
        through_right = box.right >= right
        if not through_left and box.left < half:
            faults.append((box, "left"))
        if not through_right and box.right > right - half:
            faults.append((box, "right"))
    return faults


class Frame:
    """A row cell: rails, body ties, NWell and boundary, for devices and pins to be added."""

    def __init__(self, name, sites):
        if sites < 1:
            raise FrameError("a cell is at least one site wide")
        self.name, self.sites = name, int(sites)
        self.width = kit.snap(self.sites * kit.SITE_WIDTH)
        self.height = kit.ROW_HEIGHT
        self.layout = new_layout()
        self.cell = self.layout.create_cell(name)
        self.canvas = Canvas(self.layout, self.cell)
        self.library = pcells.register()
        self._draw()

    # ------------------------------------------------------------------------
    # Rails, ties, well and boundary
    # ------------------------------------------------------------------------

    def _draw(self):
        width, height, half = self.width, self.height, kit.RAIL_HALF
        canvas = self.canvas
        canvas.box("prBoundary.boundary", 0, 0, width, height)

        self.pin("VSS", 0, -half, width, half)
        self.pin("VDD", 0, height - half, width, height + half)

        # one contact per site, at the site centre
        tie = kit.TIE_HALF
        ptap = TieShape("ptap", width, 2 * tie, pitch=kit.SITE_WIDTH)
        ptap.draw(canvas, 0, -tie, metal=False)
        ntap = TieShape("ntap", width, 2 * tie, pitch=kit.SITE_WIDTH, well=False)
        ntap.draw(canvas, 0, height - tie, metal=False)

        grow = kit.rule("NW.e")
        self.well_top = kit.snap(height + tie + grow)
        canvas.box("NWell", -grow, kit.WELL_BOTTOM, width + grow, self.well_top)

    def psd_band(self):
        """pSD across the PMOS part of the row, through both side edges, as in sg13g2_stdcell."""
        top = kit.snap(self.height - kit.TIE_HALF - kit.rule("pSD.d1"))
        self.canvas.box("pSD", 0, kit.WELL_BOTTOM, self.width, top)
        return kit.WELL_BOTTOM, top

    # ------------------------------------------------------------------------
    # Devices and pins
    # ------------------------------------------------------------------------

    def place(self, pcell, x, y, **parameters):
        """An instance of one of the project's PCells, origin at (x, y) in um."""
        variant = self.layout.create_cell(pcell, pcells.LIBRARY, parameters)
        if variant is None:
            raise FrameError(f"no PCell {pcell} in {pcells.LIBRARY}")
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(units(x), units(y))))
        return variant

    def pin(self, net, left, bottom, right, top):
        """Metal1 drawn, on the pin purpose, and labelled."""
        self.canvas.box("Metal1", left, bottom, right, top)
        self.canvas.box("Metal1.pin", left, bottom, right, top)
        self.canvas.label("Metal1.text", net, (left + right) / 2, (bottom + top) / 2)

    # ------------------------------------------------------------------------
    # Checks and output
    # ------------------------------------------------------------------------

    def check(self):
        faults = []
        for name, rule in KEEPOUT_RULES.items():
            region = db.Region(self.cell.begin_shapes_rec(self.canvas.index(name)))
            for box, side in keepout_faults(region, self.width, kit.rule(rule)):
                faults.append(f"{name} {box} too close to the {side} edge")

        # any kit row cell beside it, in either flip
        own = neighbours.shapes(self.layout, self.cell)
        faults += neighbours.kit_reach().conflicts(own, self.width)
        if faults:
            raise FrameError(f"{self.name}: " + "; ".join(faults))

    def write(self, path):
        self.cell.flatten(True)
        self.check()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
