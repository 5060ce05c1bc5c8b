# ============================================================================
# lef.py    LEF abstracts from the drawn layouts
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tidy_margins import kit, library

POWER = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

def extract(layout, cell):
    """Nets of Metal1, Cont, GatPoly and diffusion, named by the Metal1 labels."""
    def index(name):
        return layout.layer(*kit.layer(name))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ = l2n.make_layer(index("Activ"), "activ")
    poly = l2n.make_polygon_layer(index("GatPoly"), "poly")
    contact = l2n.make_polygon_layer(index("Cont"), "contact")
    metal = l2n.make_polygon_layer(index("Metal1"), "metal")
    labels = l2n.make_text_layer(index("Metal1.text"), "labels")
    diffusion = activ - poly
    gate = activ & poly
    l2n.register(diffusion, "diffusion")
    l2n.register(gate, "gate")
    for layer in (diffusion, poly, contact, metal):
        l2n.connect(layer)
    l2n.connect(diffusion, contact)
    l2n.connect(poly, contact)
    l2n.connect(contact, metal)
    l2n.connect(metal, labels)
    l2n.extract_netlist()
    return l2n, {"metal": metal, "poly": poly, "diffusion": diffusion, "gate": gate}


def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError(f"non-rectangular Metal1 piece {piece}")
            boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


@dataclass
class Pin:
    metal: db.Region
    gate_um2: float = 0.0
    diffusion_um2: float = 0.0


def pins(layout, cell, info):
    """Metal1, gate area and diffusion area of every labelled net, and the unlabelled Metal1."""
    l2n, layers = extract(layout, cell)
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise LefError(f"no circuit {cell.name} after extraction")
    area = layout.dbu ** 2
    gates = layers["gate"]
    found, obstructions = {}, db.Region()
    for net in circuit.each_net():
        metal = l2n.shapes_of_net(net, layers["metal"], True)
        name = net.name or ""
        if name not in info.pins:
            if name:
                raise LefError(f"{cell.name}: label {name} is not a pin of the cell table")
            obstructions += metal
            continue
        pin = found.setdefault(name, Pin(db.Region()))
        pin.metal += metal
        if name not in POWER:
            pin.gate_um2 += (gates & l2n.shapes_of_net(net, layers["poly"], True)).area() * area
            pin.diffusion_um2 += l2n.shapes_of_net(net, layers["diffusion"], True).merged().area() * area
    missing = [name for name in info.pins if name not in found or found[name].metal.is_empty()]
    if missing:
        raise LefError(f"{cell.name}: no labelled Metal1 for {', '.join(missing)}")
    return found, obstructions


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rect_line(box, dbu):
    return f"        RECT {number(box.left * dbu)} {number(box.bottom * dbu)} {number(box.right * dbu)} {number(box.top * dbu)} ;"


def macro(layout, cell, info):
    nets, obstructions = pins(layout, cell, info)
    dbu = layout.dbu
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("prBoundary.boundary")))).bbox()
    if boundary.empty():
        raise LefError(f"{cell.name}: no prBoundary")
    width, height = boundary.width() * dbu, boundary.height() * dbu
    if abs(width - info.width) > 1e-6 or abs(height - kit.ROW_HEIGHT) > 1e-6:
        raise LefError(f"{cell.name}: boundary {width} by {height} um, the cell table says {info.width} by {kit.ROW_HEIGHT}")

    lines = [f"MACRO {cell.name}", f"  CLASS {info.lef_class} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;", f"  SIZE {number(width)} BY {number(height)} ;",
             "  SYMMETRY X Y ;", f"  SITE {kit.SITE_NAME} ;"]
    for pin, direction in info.pins.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {POWER.get(pin, 'SIGNAL')} ;"]
        if pin in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            gate, diffusion = nets[pin].gate_um2, nets[pin].diffusion_um2
            if gate > 0:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {number(gate)} LAYER Metal1 ;"]
            if diffusion > 0:
                lines.append(f"    ANTENNADIFFAREA {number(diffusion)} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [rect_line(box, dbu) for box in rectangles(nets[pin].metal)]
        lines += ["    END", f"  END {pin}"]
    if not obstructions.is_empty():
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += [rect_line(box, dbu).replace("        RECT", "      RECT") for box in rectangles(obstructions)]
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def write(cell_name, gds, out):
    info = library.cell(cell_name)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds} holds no cell {cell_name}")
    text = "\n".join([f"# {cell_name}.lef, generated by tidy_margins/lef.py from its layout", "",
                      "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                      macro(layout, cell, info), "END LIBRARY", ""])
    path = Path(out, f"{cell_name}.lef")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEF abstracts from the drawn layouts")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    arguments = parser.parse_args(argv)
    for name in arguments.cells:
        print(f"wrote {write(name, Path(arguments.gds, f'{name}.gds'), arguments.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
