"""Drawing helpers for klayout.db"""

import math

import klayout.db as db

from latwick import technology as tech


class Canvas:
    """A cell of a layout, drawn in um on the kit's layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            number, datatype = tech.LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, x1, y1, x2, y2):
        """Draw a rectangle given by two corners in um."""
        for value in (x1, y1, x2, y2):
            if not tech.on_grid(value):
                raise ValueError(f"{layer} corner {value} um is off the {tech.GRID} um grid")
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        shape = db.DBox(left, bottom, right, top)
        self.cell.shapes(self.layer(layer)).insert(shape.to_itype(self.layout.dbu))
        return shape

    def ring(self, layer, x1, y1, x2, y2, width):
        """Draw a closed rectangular ring of the given outer corners and width."""
        self.box(layer, x1, y1, x2, y1 + width)
        self.box(layer, x1, y2 - width, x2, y2)
        self.box(layer, x1, y1 + width, x1 + width, y2 - width)
        self.box(layer, x2 - width, y1 + width, x2, y2 - width)

    def label(self, layer, text, x, y):
        """Place a text label at a point in um."""
        self.cell.shapes(self.layer(layer)).insert(db.DText(text, x, y).to_itype(self.layout.dbu))

    def pin(self, metal, text, x1, y1, x2, y2):
        """Mark a port on a metal with a pin shape and a label."""
        self.box(f"{metal}_pin", x1, y1, x2, y2)
        self.label(f"{metal}_label", text, tech.snap((x1 + x2) / 2), tech.snap((y1 + y2) / 2))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Fill a rectangle with as many square cuts as fit, centred, and return their count."""
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        columns = cut_count(right - left, size, space)
        rows = cut_count(top - bottom, size, space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {layer} cut fits in {right - left:.3f} x {top - bottom:.3f} um")
        pitch = size + space
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        start_x = tech.snap(left + (right - left - span_x) / 2)
        start_y = tech.snap(bottom + (top - bottom - span_y) / 2)
        for column in range(columns):
            for row in range(rows):
                x = tech.snap(start_x + column * pitch)
                y = tech.snap(start_y + row * pitch)
                self.box(layer, x, y, tech.snap(x + size), tech.snap(y + size))
        return columns * rows

    def ring_cuts(self, layer, x1, y1, x2, y2, width, size, space, end):
        """Fill each side of a ring of the given outer corners and width with cuts, clear of the corners by end."""
        inset = tech.snap((width - size) / 2)
        sides = [
            (x1 + end, y1 + inset, x2 - end, y1 + inset + size),
            (x1 + end, y2 - inset - size, x2 - end, y2 - inset),
            (x1 + inset, y1 + end, x1 + inset + size, y2 - end),
            (x2 - inset - size, y1 + end, x2 - inset, y2 - end),
        ]
        for sx1, sy1, sx2, sy2 in sides:
            self.cuts(layer, *(tech.snap(v) for v in (sx1, sy1, sx2, sy2)), size, space)

    def mark_matched_set(self):
        """Mark this cell as one matched set, whose units the layout check compares with each other."""
        self.label("text", tech.MATCHED_SET_TEXT, 0.0, 0.0)

    def mark_ring(self, name, x1, y1, x2, y2, band):
        """Mark a tap ring by its name, its opening's corners and its tap's width, for the layout check."""
        if ":" in name or not name:
            raise ValueError(f"ring name {name!r} is empty or holds a colon")
        width, height = tech.snap(x2 - x1), tech.snap(y2 - y1)
        self.label("text", f"{tech.RING_MARK}:{name}:{width:.3f}x{height:.3f}:{band:.3f}", x1, y1)

    def place(self, child, x=0.0, y=0.0, rotation=0, mirror=False):
        """Place a child cell at a point in um."""
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(child.cell_index(), transform))


def cut_count(length, size, space):
    """Return how many cuts of a size and spacing fit along a length."""
    return max(0, int(math.floor((length + space) / (size + space) + 1e-9)))


def open_canvas(layout, name):
    """Return a canvas for a new cell, in a new layout when none is given."""
    canvas = Canvas(layout or new_layout(), name)

    # A klayout cell does not keep its layout alive, so a cell drawn into a
    # new layout carries that layout with it.
    if layout is None:
        canvas.cell.owner = canvas.layout
    return canvas


def new_layout():
    """Return an empty layout on the kit's database unit."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout
