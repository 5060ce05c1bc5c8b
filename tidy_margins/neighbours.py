# ============================================================================
# neighbours.py    side-edge reach of the kit's row cells
# ============================================================================

import argparse
import functools
import statistics
import sys
from pathlib import Path

import klayout.db as db

from tidy_margins import kit
from tidy_margins.draw import DBU, units

FAR = 10.0      # um, past any reach and any row's rails

# ----------------------------------------------------------------------------
# Layers and the rules that act across a side edge
# ----------------------------------------------------------------------------

DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")

# Derived as the kit's deck does: N+ Activ is Activ without pSD (the kit draws no nSD)
DERIVED = ("NActiv.NWell", "NActiv.PWell", "PActiv.PWell", "NGate.PWell")

LAYERS = DRAWN + DERIVED

# one layer against itself, merged across the junction
SAME_LAYER = {
    "Activ":   "Act.b",
    "GatPoly": "Gat.b",
    "Cont":    "Cnt.b",
    "Metal1":  "M1.b",
    "pSD":     "pSD.b",
    "NWell":   "NW.b",
}

# two layers against each other, either of them the neighbour's
ACROSS = (
    ("pSD",       "NActiv.NWell",    "pSD.d1"),
    ("pSD",       "NActiv.PWell",    "pSD.d"),
    ("NWell",     "NActiv.PWell",    "NW.d"),
    ("NWell",     "PActiv.PWell",    "NW.f"),
    ("GatPoly",   "Activ",           "Gat.d"),
    ("pSD",       "NGate.PWell",     "pSD.j"),
)


def window():
    """How far inside its edge a neighbour's shape can still matter, in um."""
    largest = max(kit.rule(name) for name in list(SAME_LAYER.values()) + [rule for _, _, rule in ACROSS])
    return kit.snap(largest + 0.05)


def safe_line(layer):
    """Edge distance (negative: inside) that keeps a layer clear of a neighbour doing the same.

    Half the least rule under which the layer acts on a neighbour, after the
    layout method of Development of a 5V Digital Cell Library (section 3.4.2).
    A shape behind it troubles no neighbour that keeps to it too.
    """
    acting = [rule for name, rule in SAME_LAYER.items() if name == layer]
    acting += [rule for first, second, rule in ACROSS if layer in (first, second)]
    if not acting:
        raise KeyError(f"no rule acts on {layer} across a side edge")
    return -min(kit.rule(rule) for rule in acting) / 2


def derive(drawn):
    """The derived layers added to a set of merged drawn regions."""
    found = dict(drawn)
    activ, psd, well = found["Activ"], found["pSD"], found["NWell"]
    found["NActiv.NWell"] = (activ & well) - psd
    found["NActiv.PWell"] = activ - well - psd
    found["PActiv.PWell"] = (activ & psd) - well
    found["NGate.PWell"] = (activ & found["GatPoly"]) - well - psd
    return found


def shapes(layout, cell):
    """Flattened regions of the drawn and derived layers of one cell."""
    drawn = {}
    for name in DRAWN:
        number, datatype = kit.layer(name)
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        drawn[name] = region.merged()
    return derive(drawn)


# ----------------------------------------------------------------------------
# Scan of the kit's layout
# ----------------------------------------------------------------------------

def kit_gds():
    return kit.root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


class Reach:
    """What the kit's row cells draw near their side edges.

    Each side of each cell is held in edge coordinates: the edge at x = 0, the
    cell's body at x < 0, so a positive x lies past the edge in the neighbour.
    """

    def __init__(self, sides):
        self.sides = sides      # (cell, side) -> {layer: Region}

    @classmethod
    def scan(cls, path=None):
        path = Path(path) if path else kit_gds()
        if not path.is_file():
            raise kit.KitError(f"no kit layout {path}")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise kit.KitError(f"can't read the kit layout {path}: {error}") from error
        if abs(layout.dbu - DBU) > 1e-12:
            raise kit.KitError(f"{path} has a database unit of {layout.dbu} um, not {DBU}")

        boundary = layout.find_layer(*kit.layer("prBoundary.boundary"))
        if boundary is None:
            raise kit.KitError(f"{path} has no prBoundary layer")
        near = window()
        sides = {}
        for cell in layout.top_cells():
            box = db.Region(cell.begin_shapes_rec(boundary)).bbox()
            if box.empty():
                raise kit.KitError(f"kit cell {cell.name} has no prBoundary")
            if box.left != 0 or box.bottom != 0 or box.top != units(kit.ROW_HEIGHT):
                raise kit.KitError(f"kit cell {cell.name} is not a {kit.ROW_HEIGHT} um row cell at the origin")
            found = shapes(layout, cell)

            # right edge: shift; left edge: mirror, so the body lies at x < 0 in both
            edges = {
                "right": db.ICplxTrans(1.0, 0, False, -box.right, 0),
                "left":  db.ICplxTrans(1.0, 180, True, 0, 0),
            }
            clip = db.Region(db.Box(-units(near), -units(FAR), units(FAR), units(FAR)))
            for side, transform in edges.items():
                sides[(cell.name, side)] = {name: region.transformed(transform) & clip
                                            for name, region in found.items()}
        if not sides:
            raise kit.KitError(f"no row cell in {path}")
        return cls(sides)

    # ------------------------------------------------------------------------
    # Reach along the edge
    # ------------------------------------------------------------------------

    def reach(self, layer, bottom=None, top=None, side=None):
        """Furthest reach past the edge (um) of shapes overlapping [bottom, top], and who reaches it."""
        low = units(bottom) if bottom is not None else -units(FAR)
        high = units(top) if top is not None else units(FAR)
        band = db.Region(db.Box(-units(FAR), low, units(FAR), high))
        furthest, who = None, []
        for (cell, edge), layers in sorted(self.sides.items()):
            if side and edge != side:
                continue
            part = layers[layer] & band
            if part.is_empty():
                continue
            right = part.bbox().right
            if furthest is None or right > furthest:
                furthest, who = right, [(cell, edge)]
            elif right == furthest:
                who.append((cell, edge))
        if furthest is None:
            return None, []
        return furthest * DBU, who

    def profile(self, layer):
        """Per band of y: the furthest reach, the median over every cell side, and who is furthest."""
        boxes = {}
        cuts = set()
        for key, layers in self.sides.items():
            pieces = []
            for polygon in layers[layer].each():
                for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    box = piece.bbox()
                    pieces.append((box.bottom, box.top, box.right))
                    cuts.update((box.bottom, box.top))
            boxes[key] = pieces

        absent = -units(window()) - 1
        bands = []
        cuts = sorted(cuts)
        for low, high in zip(cuts, cuts[1:]):
            middle = (low + high) / 2
            reaches = {key: max((right for bottom, top, right in pieces if bottom <= middle <= top),
                                default=absent)
                       for key, pieces in boxes.items()}
            furthest = max(reaches.values())
            if furthest == absent:
                continue
            median = statistics.median(reaches.values())
            who = sorted(key for key, value in reaches.items() if value == furthest)
            bands.append((low * DBU, high * DBU, furthest * DBU, median * DBU, who))
        return bands

    def extremes(self, layer):
        """Cell sides that are furthest somewhere along the edge, past the usual reach and the safe line."""
        found = set()
        safe = safe_line(layer)
        for _, _, furthest, median, who in self.profile(layer):
            if furthest > median + DBU / 2 and furthest > safe + DBU / 2:
                found.update(who)
        return found

    def extreme_cells(self):
        return sorted({cell for layer in LAYERS for cell, _ in self.extremes(layer)})

    # ------------------------------------------------------------------------
    # Conflicts of one cell with any neighbour
    # ------------------------------------------------------------------------

    def conflicts(self, own, width):
        """Places where a cell's shapes come too near any kit cell placed beside it, in either flip.

        Each neighbour is laid beside the cell on its own, the two are merged and
        the derived layers taken again, and a pair of edges counts only when it
        is not wholly the cell's or wholly the neighbour's.
        """
        faults = []
        beside = {
            "left":  db.ICplxTrans(),
            "right": db.ICplxTrans(1.0, 180, True, units(width), 0),
        }
        for (cell, edge), theirs in sorted(self.sides.items()):
            for side, transform in beside.items():
                placed = {name: region.transformed(transform) for name, region in theirs.items()}
                where = f"beside {cell} ({edge} edge) on the {side}"
                faults += [f"{text} {where}" for text in junction_faults(own, placed)]
        return faults


def junction_faults(own, theirs):
    """Rule faults that a cell and one placed neighbour make together."""
    joined = derive({name: (own[name] + theirs[name]).merged() for name in DRAWN})
    faults = []

    def crosses(layer_a, layer_b, pair):
        first_own = touches(pair.first, own[layer_a])
        first_theirs = touches(pair.first, theirs[layer_a])
        second_own = touches(pair.second, own[layer_b])
        second_theirs = touches(pair.second, theirs[layer_b])
        only_own = first_own and second_own and not (first_theirs or second_theirs)
        only_theirs = first_theirs and second_theirs and not (first_own or second_own)
        return not (only_own or only_theirs)

    # touching edges are the kit's butted ties; overlaps are taken apart below
    apart = db.ZeroDistanceMode.NeverIncludeZeroDistance
    for layer, rule in SAME_LAYER.items():
        pairs = joined[layer].space_check(units(kit.rule(rule)), zero_distance_mode=apart)
        for pair in pairs.each():
            if crosses(layer, layer, pair):
                faults.append(f"{rule}: {layer} {pair.first} to {pair.second}")
    for layer_a, layer_b, rule in ACROSS:
        pairs = joined[layer_a].separation_check(joined[layer_b], units(kit.rule(rule)), zero_distance_mode=apart)
        for pair in pairs.each():
            if crosses(layer_a, layer_b, pair):
                faults.append(f"{rule}: {layer_a} {pair.first} to {layer_b} {pair.second}")
        for mine, other in ((layer_a, layer_b), (layer_b, layer_a)):
            for overlap in (own[mine] & theirs[other]).each():
                faults.append(f"{rule}: the neighbour's {other} covers {mine} {overlap.bbox()}")
    return faults


def touches(edge, region):
    return not (db.Edges([edge]) & region.edges()).is_empty()


@functools.lru_cache(maxsize=None)
def kit_reach():
    return Reach.scan()


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(reach):
    lines = [f"{'layer':<14}{'side':<7}{'reach um':>9}  cells"]
    for layer in LAYERS:
        for side in ("left", "right"):
            furthest, who = reach.reach(layer, side=side)
            if furthest is None:
                continue
            names = sorted(cell for cell, _ in who)
            shown = ", ".join(names[:6]) + (f" and {len(names) - 6} more" if len(names) > 6 else "")
            lines.append(f"{layer:<14}{side:<7}{furthest:>9.3f}  {shown}")
    lines.append("")
    lines.append("beyond the usual reach somewhere along the edge:")
    for layer in LAYERS:
        cells = sorted(f"{cell} ({side})" for cell, side in reach.extremes(layer))
        if cells:
            lines.append(f"  {layer}: {', '.join(cells)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="reach of the kit's row cells past their side edges")
    parser.add_argument("--gds", help="kit layout (default: the kit's sg13g2_stdcell.gds)")
    parser.add_argument("--abuts", action="store_true", help="print only the kit cells for library.abuts")
    arguments = parser.parse_args(argv)
    reach = Reach.scan(arguments.gds)
    if arguments.abuts:
        from tidy_margins import library
        print(sorted(set(reach.extreme_cells()) | set(library.BESIDE)))
    else:
        print(report(reach))
    return 0


if __name__ == "__main__":
    sys.exit(main())
