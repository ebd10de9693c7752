"""Layouts and ring lists for the ring mark tests"""

# The tests write these layouts and lists into their temporary directory. Built
# cells are drawn by the product's generators and then changed in a copy, one ring
# deleted or cut by a slot, as a random layout mutant would change them.

import json

import klayout.db as db

from cases import layouts
from latwick import ring_list
from latwick import technology as tech
from latwick.build import cell_rings
from latwick.catalog import BLOCK_SIZES
from latwick.drawing import Canvas, new_layout
from latwick.layout import ring_vco
from latwick.primitives.transistor import transistor, transistor_rings

from cases.sets import primitive

GENERATOR = "tests/cases/ring_marks.py"
SLOT = 1.0
WIDE_SLOT = 3.0
GAP = 4.0

# A deleted ring loses these layers inside its band, and a slot cuts them
RING_LAYERS = ("tap", "li", "met1", "licon", "mcon")

# The lone device that sits beside a guard ring in the guard ring cases
LONE = "lone_nfet"
LONE_DEVICE = {"w": 1.0, "l": 0.5, "kind": "nfet", "source": "VSS", "drain": "D", "gate": "G"}


def save(layout, path):
    return layouts.save(layout, path, GENERATOR)


def write_list(path, cell, rings):
    """Write a ring list for a test layout."""
    path.write_text(ring_list.text(cell, rings, GENERATOR))
    return path


def own_marks(cell, name):
    """Return the ring mark texts of one name that a cell draws itself."""
    layout = cell.layout()
    shapes = cell.shapes(layout.layer(*tech.LAYERS["text"]))
    prefix = f"{tech.RING_MARK}:{name}:"
    return [shape for shape in shapes.each() if shape.is_text() and shape.text_string.startswith(prefix)]


def band(cell, name):
    """Return the band of a cell's own ring of one name, in its database units, from the ring's mark."""
    marks = own_marks(cell, name)
    if len(marks) != 1:
        raise KeyError(f"cell {cell.name} draws {len(marks)} ring(s) named {name}, expected one")
    text = marks[0].text
    _, _, size, width = text.string.split(":")
    dbu = cell.layout().dbu
    wide, high = (round(float(value) / dbu) for value in size.split("x"))
    opening = db.Box(text.x, text.y, text.x + wide, text.y + high)
    reach = round(float(width) / dbu)
    return opening, reach


def cut(cell, region):
    """Remove a region from a cell's own shapes on the ring's layers."""
    layout = cell.layout()
    for name in RING_LAYERS:
        shapes = cell.shapes(layout.layer(*tech.LAYERS[name]))
        kept = db.Region(shapes) - region
        shapes.clear()
        shapes.insert(kept)


def delete_ring(cell, name, keep_mark=False):
    """Delete a cell's own ring of one name, its mark too unless keep_mark."""
    opening, reach = band(cell, name)
    cut(cell, db.Region(opening.enlarged(reach, reach)) - db.Region(opening))
    if not keep_mark:
        for shape in own_marks(cell, name):
            shape.delete()


def slot_ring(cell, name, side, width=SLOT):
    """Cut a cell's own ring of one name by a slot of the given width in um across the middle of one side."""
    opening, reach = band(cell, name)
    half = round(width / 2 / cell.layout().dbu)
    middle = opening.center()
    slots = {
        "left": db.Box(opening.left - reach, middle.y - half, opening.left, middle.y + half),
        "right": db.Box(opening.right, middle.y - half, opening.right + reach, middle.y + half),
        "bottom": db.Box(middle.x - half, opening.bottom - reach, middle.x + half, opening.bottom),
        "top": db.Box(middle.x - half, opening.top, middle.x + half, opening.top + reach),
    }
    cut(cell, db.Region(slots[side]))


def one_unit(layout, array, unit):
    """Return a copy of a unit cell that only the first of the array's instances of it now places."""
    child = layout.cell(unit)
    copy = layout.create_cell(f"{unit}_changed")
    copy.copy_tree(child)
    instance = next(instance for instance in array.each_inst() if instance.cell_index == child.cell_index())
    instance.cell_index = copy.cell_index()
    return copy


def ring_vco_changed(path, change=None):
    """Write the ring VCO whole, with its outer ring slotted on the right, or with the feedback nfet's own ring
    deleted."""
    drawing = ring_vco.draw(json.loads(BLOCK_SIZES.read_text()))
    layout = drawing.layout
    if change is None:
        pass
    elif change == "outer_slot":
        slot_ring(drawing.cell, "ring_vco", "right")
    elif change == "outer_wide_slot":
        slot_ring(drawing.cell, "ring_vco", "right", WIDE_SLOT)
    elif change == "feedback_deleted":
        delete_ring(layout.cell("ring_vco_feedback_n"), "ring_vco_feedback_n")
    elif change == "feedback_tap_deleted":
        delete_ring(layout.cell("ring_vco_feedback_n"), "ring_vco_feedback_n", keep_mark=True)
    else:
        raise KeyError(f"unknown ring VCO change {change}")
    return save(layout, path)


def pnp_changed(path, name, change=None):
    """Write a PNP array whole, with its lone ring deleted, or with one unit's base or collector ring deleted or
    slotted, the slot 1 um wide, or 3 um where the change ends in wide."""
    layout = new_layout()
    cell = primitive(layout, name)
    if change is None:
        return save(layout, path)
    unit = next(child.name for child in map(layout.cell, cell.called_cells()) if child.name.startswith("pnp_unit_"))
    if change == "lone_deleted":
        delete_ring(cell, name)
        return save(layout, path)
    array = layout.cell(f"{name}_matched") or cell
    changed = one_unit(layout, array, unit)
    ring, mutation, *wide = change.split("_")
    if mutation == "deleted":
        delete_ring(changed, f"{unit}.{ring}")
    elif mutation == "slotted":
        slot_ring(changed, f"{unit}.{ring}", "left", WIDE_SLOT if wide == ["wide"] else SLOT)
    else:
        raise KeyError(f"unknown PNP change {change}")
    return save(layout, path)


def guard_case(path, name, change=None, placed=1, extra_text=None):
    """Write a primitive guard ring beside a lone nfet in its own ring, the guard ring changed if asked.

    placed sets how often the guard ring cell is placed, and extra_text adds a
    text on the mark layer of the top cell.
    """
    layout = new_layout()
    guard = primitive(layout, name)
    lone = transistor(**LONE_DEVICE, layout=layout, name=LONE)
    top = Canvas(layout, "guard_case")
    x = 0.0
    for _ in range(placed):
        top.place(guard, tech.snap(x - guard.dbbox().left), tech.snap(-guard.dbbox().bottom))
        x = tech.snap(x + guard.dbbox().width() + GAP)
    top.place(lone, tech.snap(x - lone.dbbox().left), tech.snap(-lone.dbbox().bottom))
    if change == "deleted":
        delete_ring(guard, name)
    elif change == "slotted":
        slot_ring(guard, name, "right")
    elif change is not None:
        raise KeyError(f"unknown guard ring change {change}")
    if extra_text:
        top.label("text", extra_text, 0.0, 0.0)
    return save(layout, path)


def guard_rings(name, dropped=(), **changes):
    """Return the guard ring case's list: the primitive's ring and the lone nfet's.

    A ring named in dropped is left out, and changes give fields to change by ring name.
    """
    rings = [ring for ring in cell_rings(name) + transistor_rings(LONE, **LONE_DEVICE) if ring.name not in dropped]
    for ring in rings:
        for field, value in changes.get(ring.name, {}).items():
            setattr(ring, field, value)
    return rings
