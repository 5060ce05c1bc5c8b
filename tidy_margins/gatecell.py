# ============================================================================
# gatecell.py    spare NAND3 and NOR3 layout on five sites
# ============================================================================

import functools
import math
import numbers
from dataclasses import dataclass

from tidy_margins import kit, library
from tidy_margins.draw import DBU, units
from tidy_margins.frame import Frame
from tidy_margins.pcells import MosShape

KINDS     = ("nand3", "nor3")
INPUTS    = ("A", "B", "C")
SITES     = 5

# Inputs on the gate lines from the stack's Y column to its rail column, by A's place in the stack
ORDERS    = library.ORDERS
POSITIONS = library.POSITIONS

# Metal2 is vertical at this pitch from the cell origin (technology LEF of the kit)
TRACK_PITCH = 0.48


class GateError(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    """Sizes and positions of one spare gate, in um.

    The series stack runs from its Y column on the left to its rail column on the right, its gate
    lines carrying the inputs as order gives them. nmos_w and pmos_w give the stack and the
    parallel transistor of A, side_w the parallel transistors of B and C.
    Boxes are (left, bottom, right, top)."""
    kind: str
    length: float
    nmos_w: float
    pmos_w: float
    side_w: float
    position: str           # A's place in the stack, one of POSITIONS
    order: tuple            # inputs on the gate lines, left to right
    activ_left: float
    nmos_bottom: float
    pmos_bottom: float
    columns: tuple          # source and drain column centres
    gates: tuple            # left edges of the gate lines, left to right
    contacts: tuple         # left edges of their gate contacts
    contact_bottom: float
    pins: dict              # A, B, C and Y
    bar: tuple              # joins the Y columns of the parallel devices


# ----------------------------------------------------------------------------
# Rule values in database units
# ----------------------------------------------------------------------------

def rule_dbu(name):
    return units(kit.rule(name))


def area_rule_dbu(name):
    return int(round(kit.rule(name) / DBU ** 2))


def ceil_to_grid(value):
    grid = rule_dbu("grid")
    return int(math.ceil(value / grid - 1e-9)) * grid


def to_um(value):
    return round(value * DBU, 6)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def order(position):
    """Inputs on the gate lines, left to right, with A in this place of the stack."""
    if position not in POSITIONS:
        raise GateError(f"position is one of {', '.join(POSITIONS)}, not {position!r}")
    return ORDERS[position]


def devices(kind, nmos_w, pmos_w, side_w, length, position="output"):
    """The two MosShapes: NMOS contact tabs below, PMOS above, away from the gate contacts.

    B and C of the parallel bank keep A's channel edge towards the gate contacts."""
    stack = (1, 2)
    widest = pmos_w if kind == "nand3" else nmos_w
    bank = tuple(widest if name == "A" else side_w for name in order(position))
    nmos = MosShape("n", nmos_w, length, 3, min_area=False, uncontacted=stack if kind == "nand3" else (),
                    tabs="bottom", widths=bank if kind == "nor3" else ())
    pmos = MosShape("p", pmos_w, length, 3, min_area=False, uncontacted=stack if kind == "nor3" else (),
                    tabs="top", widths=bank if kind == "nand3" else ())
    return nmos, pmos


def strips(shape, columns):
    """Bottom and top of the contact strips of some columns, in database units from the shape's origin."""
    found = [shape.strip(column) for column in columns if column in shape.contacted()]
    return min(units(low) for low, _ in found), max(units(high) for _, high in found)


def reach(shape, columns):
    """How far the contact strips of some columns run past the channel edge that faces the other device."""
    low, high = strips(shape, columns)
    return high - units(shape.w) if shape.kind == "n" else -low


def rail_columns(kind, shape):
    """Columns of a device tied to its rail: the far end of a stack, every other one of a parallel bank."""
    stacked = (kind == "nand3") == (shape.kind == "n")
    return (3,) if stacked else (1, 3)


def output_columns(kind, shape):
    """Columns of a device that carry Y."""
    return (0,) if (kind == "nand3") == (shape.kind == "n") else (0, 2)


# ----------------------------------------------------------------------------
# Across the cell: depends on the length only
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Across:
    """Horizontal plan, in database units."""
    left: int
    columns: tuple
    gates: tuple
    contacts: tuple
    pins: tuple             # (left, right) of A, B and C
    grow: tuple             # how far A, B and C reach past the pin row towards the stack
    y_pin: tuple            # (left, right) of the Y pin over the bar
    bar: tuple


def tracks():
    """Metal2 tracks inside the cell, in database units."""
    pitch = units(TRACK_PITCH)
    return [number * pitch for number in range(1, SITES)]


def place_inputs(columns, gates, length, leftmost):
    """Gate contacts and pin spans of A, B and C left to right, or None when they do not fit."""
    size, poly_enclosure, poly_space = rule_dbu("Cnt.a"), rule_dbu("Cnt.d"), rule_dbu("Gat.b")
    metal_space, grid = rule_dbu("M1.b"), rule_dbu("grid")
    landing = rule_dbu("V1.a") // 2 + rule_dbu("V1.c1")
    right_limit = units(SITES * kit.SITE_WIDTH) - metal_space // 2
    pad = size + 2 * poly_enclosure

    # the Y column passes through the pin row
    previous_pin = columns[0] + size // 2
    previous_pad = None
    contacts, pins = [], []
    for number, track in enumerate(tracks()[1:]):
        gate = gates[number]
        low = max(previous_pin + metal_space, gate - size - poly_enclosure + grid)
        high = gate + length + poly_enclosure - grid
        if number > 0:
            low = max(low, gates[number - 1] + length + poly_space + poly_enclosure)
        if number < 2:
            high = min(high, gates[number + 1] - poly_space - poly_enclosure - size)
        else:
            high = min(high, right_limit - size)
        if previous_pad is not None:
            low = max(low, previous_pad + pad + poly_space + poly_enclosure)
        if track - landing < previous_pin + metal_space or track + landing > right_limit or low > high:
            return None

        # contact centred on its gate where that keeps the pin to its landing
        centred = (2 * gate + length - size) // (2 * grid) * grid
        contact = low if leftmost else min(max(min(centred, track + landing - size), low), high)
        pin = (min(contact, track - landing), max(contact + size, track + landing))
        contacts.append(contact)
        pins.append(pin)
        previous_pin, previous_pad = pin[1], contact - poly_enclosure
    return contacts, pins


@functools.lru_cache(maxsize=None)
def across(length):
    """Horizontal plan of the devices, gate contacts, pins and Y bar for a gate length in database units."""
    shape = MosShape("n", 0.3, to_um(length), 3)
    width, cell = units(shape.width), units(SITES * kit.SITE_WIDTH)
    margin = units(kit.snap_up(kit.rule("Act.b") / 2))
    size, metal_space, row = rule_dbu("Cnt.a"), rule_dbu("M1.b"), rule_dbu("Cnt.a") + 2 * rule_dbu("M1.c1")
    least = area_rule_dbu("M1.d")
    landing = rule_dbu("V1.a") // 2 + rule_dbu("V1.c1")
    grid = rule_dbu("grid")

    first, last = margin, cell - margin - width
    if last < first:
        raise GateError(f"three gates of {to_um(length)} um do not fit in {SITES} sites")
    centred = (first + last) // (2 * grid) * grid
    for left in sorted(range(first, last + 1, grid), key=lambda value: (abs(value - centred), value)):
        columns = [left + units(value) for value in shape.columns()]
        gates = [left + units(value) for value in shape.gates()]

        # Y pin over the bar, clear of the rail column beside it
        y_track = tracks()[0]
        y_pin = (min(columns[0] - size // 2, y_track - landing), max(columns[0] + size // 2, y_track + landing))
        if y_pin[0] < metal_space // 2 or y_pin[1] + metal_space > columns[1] - size // 2:
            continue
        placed = place_inputs(columns, gates, length, leftmost=False) or \
            place_inputs(columns, gates, length, leftmost=True)
        if placed is None:
            continue
        contacts, pins = placed

        # least Metal1 area: grow towards the stack, or the last pin towards the edge
        grow = []
        for number, (low, high) in enumerate(pins):
            need = ceil_to_grid(least / (high - low)) - row
            if need <= 0:
                grow.append(0)
            elif high + metal_space <= columns[3] - size // 2:
                grow.append(need)
            elif number == 2 and low + ceil_to_grid(least / row) <= cell - metal_space // 2:
                pins[number] = (low, low + ceil_to_grid(least / row))
                grow.append(0)
            else:
                break
        else:
            bar = (min(columns[0] - size // 2, y_pin[0]), columns[2] + size // 2)
            return Across(left, tuple(columns), tuple(gates), tuple(contacts), tuple(pins), tuple(grow),
                          y_pin, bar)
    raise GateError(f"no placement of the pins fits a gate length of {to_um(length)} um")


# ----------------------------------------------------------------------------
# Up the cell
# ----------------------------------------------------------------------------

def check_size(name, value):
    if not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise GateError(f"{name} is not a number: {value!r}")
    if abs(value - kit.snap(value)) > 1e-6:
        raise GateError(f"{name} of {value} um is off the kit's grid")
    return kit.snap(value)


def plan(kind, nmos_w, pmos_w, side_w, length, position="output"):
    """Every position of a spare gate, or GateError when the sizes do not fit five sites."""
    if kind not in KINDS:
        raise GateError(f"kind is nand3 or nor3, not {kind!r}")
    inputs = order(position)
    nmos_w, pmos_w = check_size("NMOS width", nmos_w), check_size("PMOS width", pmos_w)
    side_w, length = check_size("width of B and C", side_w), check_size("length", length)
    widest = pmos_w if kind == "nand3" else nmos_w
    if side_w > widest + 1e-9:
        raise GateError(f"B and C of {side_w} um are wider than A's parallel transistor of {widest} um")
    try:
        nmos, pmos = devices(kind, nmos_w, pmos_w, side_w, length, position)
        even = devices(kind, nmos_w, pmos_w, widest, length) if side_w < widest else (nmos, pmos)
    except ValueError as error:
        raise GateError(str(error)) from error
    horizontal = across(units(length))
    stack, bank = (nmos, pmos) if kind == "nand3" else (pmos, nmos)

    # tab pads moved aside from a wider finger stay clear of the side edges
    margin, cell = units(kit.snap_up(kit.rule("Act.b") / 2)), units(SITES * kit.SITE_WIDTH)
    left, right = (horizontal.left + units(value) for value in bank.activ_sides())
    if left < margin or right > cell - margin:
        raise GateError(f"the tab pads of B and C of {side_w} um with A at the {position} "
                        f"come within Act.b / 2 of the cell edge")

    size, endcap = rule_dbu("Cnt.a"), rule_dbu("M1.c1")
    metal_space, rail_space = rule_dbu("M1.b"), rule_dbu("M1.e")
    poly_enclosure, poly_to_activ, contact_to_activ = rule_dbu("Cnt.d"), rule_dbu("Gat.d"), rule_dbu("Cnt.e")
    row = size + 2 * endcap
    rail, tie, height = units(kit.RAIL_HALF), units(kit.TIE_HALF), units(kit.ROW_HEIGHT)
    well = units(kit.WELL_BOTTOM)

    # NMOS as low as the substrate tie's pSD and the VSS rail allow
    nmos_low, nmos_high = (units(value) for value in nmos.activ_span())
    floor = tie + max(rule_dbu("Act.b"), rule_dbu("Gat.c") + poly_to_activ, rule_dbu("pSD.c1") + rule_dbu("pSD.j"))
    nmos_bottom = max(floor - nmos_low, rail + rail_space - strips(nmos, output_columns(kind, nmos))[0])
    nmos_top = nmos_bottom + units(nmos_w)
    if nmos_bottom + nmos_high > well - rule_dbu("NW.d"):
        raise GateError(f"an NMOS of {nmos_w} um comes within NW.d of the NWell")

    # band from the stack: pin row, Y bar, then the rail strips of the parallel devices
    pin_row = max(contact_to_activ - endcap, poly_to_activ + poly_enclosure - endcap,
                  metal_space + reach(stack, rail_columns(kind, stack)))
    contact = pin_row + endcap
    bar = pin_row + row + metal_space
    bar_top = bar + rule_dbu("M1.a")

    # The band is never narrower than with B and C as wide as A, so narrower B and C leave the gate
    # contacts, pins and bar in place. Their rail strips can still widen it.
    even_bank = even[1] if kind == "nand3" else even[0]
    bank_reach = max(reach(bank, rail_columns(kind, bank)), reach(even_bank, rail_columns(kind, bank)))
    band = max(contact + size + contact_to_activ, contact + size + poly_enclosure + poly_to_activ,
               bar_top + metal_space + bank_reach)

    # PMOS above the band, inside the NWell and the pSD band
    pmos_low, pmos_high = (units(value) for value in pmos.activ_span())
    pmos_bottom = max(nmos_top + band, well + max(rule_dbu("NW.c"), rule_dbu("pSD.i")) - pmos_low)
    psd_top = height - tie - rule_dbu("pSD.d1")
    ceiling = min(psd_top - rule_dbu("pSD.i") - pmos_high,
                  height - rail - rail_space - strips(pmos, output_columns(kind, pmos))[1],
                  height - tie - poly_to_activ - rule_dbu("Gat.c") - units(pmos_w))
    if pmos_bottom > ceiling:
        raise GateError(f"NMOS {nmos_w} um and PMOS {pmos_w} um do not fit in the row, "
                        f"{to_um(pmos_bottom - ceiling)} um over")

    # band positions to heights, upwards from a NAND3's NMOS and downwards from a NOR3's PMOS
    edge, sign = (nmos_top, 1) if kind == "nand3" else (pmos_bottom, -1)

    def span(near, far):
        return tuple(sorted((edge + sign * near, edge + sign * far)))

    def box(left, right, near, far):
        low, high = span(near, far)
        return tuple(to_um(value) for value in (left, low, right, high))

    # each input takes the pin of the gate line it drives
    lines = {pin: line for line, pin in enumerate(inputs)}
    pins = {}
    for pin in INPUTS:
        (left, right), grow = horizontal.pins[lines[pin]], horizontal.grow[lines[pin]]
        pins[pin] = box(left, right, pin_row - grow, pin_row + row)
    y_left, y_right = horizontal.y_pin
    y_height = max(rule_dbu("V1.a") + 2 * rule_dbu("V1.c"), ceil_to_grid(area_rule_dbu("M1.d") / (y_right - y_left)))
    pins["Y"] = box(y_left, y_right, bar, bar + y_height)

    return Plan(kind, length, nmos_w, pmos_w, side_w, position, inputs, to_um(horizontal.left),
                to_um(nmos_bottom), to_um(pmos_bottom), tuple(to_um(value) for value in horizontal.columns),
                tuple(to_um(value) for value in horizontal.gates),
                tuple(to_um(value) for value in horizontal.contacts), to_um(span(contact, contact + size)[0]),
                pins, box(*horizontal.bar, bar, bar_top))


def fits(kind, nmos_w, pmos_w, side_w, length, position="output"):
    try:
        plan(kind, nmos_w, pmos_w, side_w, length, position)
    except GateError:
        return False
    return True


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def build(name, kind, nmos_w, pmos_w, side_w, length, position="output"):
    """NAND3 or NOR3: the stack in series from Y to its rail in the position's order, the bank in parallel."""
    layout = plan(kind, nmos_w, pmos_w, side_w, length, position)
    frame = Frame(name, SITES)
    frame.psd_band()
    canvas = frame.canvas
    nmos, pmos = devices(kind, layout.nmos_w, layout.pmos_w, layout.side_w, layout.length, layout.position)
    size, poly_enclosure = kit.rule("Cnt.a"), kit.rule("Cnt.d")
    half = size / 2
    left, length = layout.activ_left, layout.length

    # devices
    for shape, bottom in ((nmos, layout.nmos_bottom), (pmos, layout.pmos_bottom)):
        frame.place("Mos", left, bottom, type=shape.kind, w=shape.w, l=shape.l, fingers=shape.fingers,
                    min_area=False, uncontacted=sorted(shape.uncontacted), tabs=shape.tabs,
                    widths=list(shape.widths))
    nmos_top = layout.nmos_bottom + layout.nmos_w

    # gate lines, poly pads and contacts
    for gate, contact in zip(layout.gates, layout.contacts):
        canvas.box("GatPoly", gate, nmos_top, gate + length, layout.pmos_bottom)
        bottom = layout.contact_bottom
        canvas.box("GatPoly", contact - poly_enclosure, bottom - poly_enclosure, contact + size + poly_enclosure,
                   bottom + size + poly_enclosure)
        canvas.box("Cont", contact, bottom, contact + size, bottom + size)

    # strip ends of one column of each device
    def nmos_strip(column):
        return tuple(layout.nmos_bottom + value for value in nmos.strip(column))

    def pmos_strip(column):
        return tuple(layout.pmos_bottom + value for value in pmos.strip(column))

    columns = layout.columns

    # Y: first column through both devices, third column of the parallel devices to the bar
    canvas.box("Metal1", columns[0] - half, nmos_strip(0)[0], columns[0] + half, pmos_strip(0)[1])
    canvas.box("Metal1", *layout.bar)
    if kind == "nand3":
        centre = left + pmos.contact_centre(2)
        canvas.box("Metal1", centre - half, layout.bar[1], centre + half, pmos_strip(2)[1])
    else:
        centre = left + nmos.contact_centre(2)
        canvas.box("Metal1", centre - half, nmos_strip(2)[0], centre + half, layout.bar[3])

    # rail columns, over the contacts where a tab pad moves them off the column
    for column in rail_columns(kind, nmos):
        centre = left + nmos.contact_centre(column)
        canvas.box("Metal1", centre - half, 0, centre + half, nmos_strip(column)[1])
    for column in rail_columns(kind, pmos):
        centre = left + pmos.contact_centre(column)
        canvas.box("Metal1", centre - half, pmos_strip(column)[0], centre + half, frame.height)

    for pin, box in layout.pins.items():
        frame.pin(pin, *box)
    return frame
