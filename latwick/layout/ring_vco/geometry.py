"""Ring VCO drawing helpers"""

import klayout.db as db

from latwick import technology as tech
from latwick.layout.bandgap import pin_boxes
from latwick.layout.ring_vco.dimensions import VIA1, VIA1_PAD, VIA2


def snap_even(value):
    """Round a length in um to two grid steps, so that half of it stays on the grid."""
    return round(round(value / (2 * tech.GRID)) * 2 * tech.GRID, 6)


def box(canvas, layer, x1, y1, x2, y2):
    return canvas.box(layer, *(tech.snap(value) for value in (x1, y1, x2, y2)))


def via1(canvas, x, y):
    """Draw a via from met1 to met2 centred at a point, with its met1 pad."""
    width, height = VIA1_PAD
    box(canvas, "met1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    box(canvas, "via", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)


def via2(canvas, x, y):
    box(canvas, "via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)


def insert(canvas, cell, trans):
    canvas.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def turned(cell, rotation, left, bottom):
    """Return the transform that turns a cell by rotation degrees and puts its box's lower left corner at a point."""
    turn = db.DCplxTrans(1.0, rotation, False, 0.0, 0.0)
    extent = turn * cell.dbbox()
    return db.DCplxTrans(tech.snap(left - extent.left), tech.snap(bottom - extent.bottom)) * turn


def metal_box(cell, layer="met2"):
    """Return the box around every shape of one layer in a cell and its children."""
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).bbox().to_dtype(layout.dbu)


def met2_shapes(cell, trans):
    """Return the met2 boxes drawn in a cell's own level, in the parent's um."""
    layout = cell.layout()
    return [trans * shape.dbox for shape in cell.shapes(layout.layer(*tech.LAYERS["met2"])).each()]


def buses(cell, trans):
    """Return {net: whole met2 bus} of a row cell in the parent's um, found from the labelled end of each bus."""
    shapes = met2_shapes(cell, trans)
    found = {}
    for net, entries in pin_boxes(cell).items():
        for metal, pin in entries:
            if metal == "met2":
                middle = trans * pin.center()
                found[net] = max((shape for shape in shapes if shape.contains(middle)),
                                 key=lambda shape: shape.width() * shape.height())
    return found


def ring_metal(cell, trans):
    """Return the outer edge of a ring cell's met1 loop in the parent's um, found from its labelled corner."""
    corners = [pin for entries in pin_boxes(cell).values() for metal, pin in entries if metal == "met1"]
    if len(corners) != 1:
        raise ValueError(f"cell {cell.name} has {len(corners)} labelled ring corners, not one")
    inset = corners[0].left - cell.dbbox().left
    return (trans * cell.dbbox()).enlarged(-inset, -inset)
