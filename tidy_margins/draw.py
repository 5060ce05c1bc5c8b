# ============================================================================
# draw.py    boxes, contacts and labels on kit layers
# ============================================================================

import klayout.db as db

from tidy_margins import kit

DBU = 0.001


def units(value):
    """um to database units, on the kit's grid."""
    return int(round(kit.snap(value) / DBU))


class Canvas:
    """One cell of a layout, drawn in um on the kit's named layers."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, name):
        number, datatype = kit.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, name, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty box on {name}: {left} {bottom} {right} {top}")
        shape = db.Box(units(left), units(bottom), units(right), units(top))
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def label(self, name, text, x, y):
        self.cell.shapes(self.index(name)).insert(db.Text(text, db.Trans(units(x), units(y))))

    def contact_row(self, left, bottom, right, top, count=None):
        """Contacts centred in a box, in one column or one row, whichever is longer."""
        size, space = kit.rule("Cnt.a"), kit.rule("Cnt.b")
        along_x = (right - left) >= (top - bottom)
        length = (right - left) if along_x else (top - bottom)
        count, start = contact_run(length, count)
        if count < 1:
            raise ValueError(f"no contact fits in {right - left:.3f} by {top - bottom:.3f} um")
        pitch = size + space
        placed = []
        for number in range(count):
            offset = start + number * pitch
            if along_x:
                x = kit.snap(left + offset)
                y = kit.snap((bottom + top - size) / 2)
            else:
                x = kit.snap((left + right - size) / 2)
                y = kit.snap(bottom + offset)
            self.box("Cont", x, y, x + size, y + size)
            placed.append((x, y))
        return placed

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.index(name)))


def contact_run(length, count=None):
    """How many contacts fit in a length at the least pitch (at most count), and the offset that centres them."""
    size, space = kit.rule("Cnt.a"), kit.rule("Cnt.b")
    fits = int((length + space + 1e-9) // (size + space))
    count = fits if count is None else min(count, fits)

    # A half-grid offset is rounded down once here: rounded per contact, float noise can pull two contacts
    # one grid step inside Cnt.b, or move a run away from where its caller computed it
    return count, kit.snap_down((length - count * size - (count - 1) * space) / 2)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout
