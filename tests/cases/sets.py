"""Layouts for the matched set tests"""

# The tests write these layouts into their temporary directory. Built cells are
# drawn by the product's primitives and then changed in a copy, and the composed
# layouts are not meant to be DRC clean.

import klayout.db as db

from cases import layouts
from latwick import build
from latwick import technology as tech
from latwick.catalog import PRIMITIVE_CELLS
from latwick.devices.mosfet import draw_finger
from latwick.devices.pnp import BASE_TAP_INSET, BASE_TAP_WIDTH, NWELL_INSET, UNITS, pnp_unit
from latwick.drawing import Canvas, new_layout
from latwick.primitives.guard_rings import TAP_WIDTH, draw_ptap_ring

GENERATOR = "tests/cases/sets.py"
SLOT = 1.0
RAIL_WIDTH = 0.5
GAP = 4.0
IMPLANT = tech.rule("implant.enclosure")


def save(layout, path):
    return layouts.save(layout, path, GENERATOR)


def primitive(layout, name):
    """Draw one catalogued cell into a layout and return it."""
    entry = PRIMITIVE_CELLS[name]
    draw, _ = build._primitive(entry["primitive"])
    return draw(**entry["arguments"], layout=layout, name=name)


def built(name):
    """Return a new layout holding one catalogued cell, and the cell."""
    layout = new_layout()
    return layout, primitive(layout, name)


def own_layers(cell):
    """Return the layer indices on which a cell draws shapes of its own."""
    layout = cell.layout()
    return [index for index in layout.layer_indexes() if not cell.shapes(index).is_empty()]


def without_ring(path, name):
    """Write a built cell whose top cell has lost its own tap, which is the ring or mesh that it drew."""
    layout, cell = built(name)
    cell.shapes(layout.layer(*tech.LAYERS["tap"])).clear()
    return save(layout, path)


def unmarked_with_moved_finger(path, name="mirror_nfet_l2"):
    """Write a built mirror with its matched set marker deleted and its second finger moved one grid step in x."""
    layout, cell = built(name)
    cell.shapes(layout.layer(*tech.LAYERS["text"])).clear()
    diff = layout.layer(*tech.LAYERS["diff"])
    poly = layout.layer(*tech.LAYERS["poly"])
    chosen = sorted(cell.shapes(diff).each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left))[1]
    gates = [shape for shape in cell.shapes(poly).each()
             if shape.bbox().overlaps(chosen.bbox()) and shape.bbox().top > chosen.bbox().top]
    step = db.Trans(db.Vector(round(tech.GRID / layout.dbu), 0))
    for shape in [chosen, *gates]:
        shape.transform(step)
    return save(layout, path)


def slot_box(cell, side):
    """Return a box of SLOT um across one outer side of a cell's own tap, from outside to its inner edge."""
    layout = cell.layout()
    outline = cell.bbox()
    tap = db.Region(cell.shapes(layout.layer(*tech.LAYERS["tap"]))).merged()
    outer = tap.bbox()
    half = round(SLOT / 2 / layout.dbu)
    centre = outer.center()

    # find how deep the tap reaches in from that side along the slot's centre line
    if side in ("left", "right"):
        line = db.Region(db.Box(outline.left, centre.y - 1, outline.right, centre.y + 1)) & tap
    else:
        line = db.Region(db.Box(centre.x - 1, outline.bottom, centre.x + 1, outline.top)) & tap
    pieces = sorted(line.each(), key=lambda polygon: polygon.bbox().left if side in ("left", "right")
                    else polygon.bbox().bottom)
    if side == "left":
        return db.Box(outline.left - 1000, centre.y - half, pieces[0].bbox().right, centre.y + half)
    if side == "right":
        return db.Box(pieces[-1].bbox().left, centre.y - half, outline.right + 1000, centre.y + half)
    return db.Box(centre.x - half, pieces[-1].bbox().bottom, centre.x + half, outline.top + 1000)


def slotted(path, name, side):
    """Write a built cell whose own shapes are cut by a slot across the left, right or top side of its ring."""
    layout, cell = built(name)
    cut = db.Region(slot_box(cell, side))
    for index in own_layers(cell):
        shapes = cell.shapes(index)
        kept = db.Region(shapes) - cut
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(kept)
        for text in texts:
            shapes.insert(text)
    return save(layout, path)


def rail_stub(canvas, cell_box, x, rail_top):
    """Run met1 from the shared rail up into the bottom band of a placed ring."""
    top = tech.snap(cell_box.bottom + IMPLANT + TAP_WIDTH / 2)
    canvas.box("met1", tech.snap(x - RAIL_WIDTH / 2), tech.snap(rail_top - RAIL_WIDTH), tech.snap(x + RAIL_WIDTH / 2), top)


def lone_transistor(canvas, x, y):
    """Draw one nfet finger in a p-tap ring of its own and return the ring's outer box in um."""
    finger = draw_finger(canvas, tech.snap(x + 2.0), tech.snap(y + 2.0), 1.0, 1.0)
    canvas.box("nsdm", tech.snap(x + 1.875), tech.snap(y + 1.875), tech.snap(finger.right + 0.125), tech.snap(y + 3.125))
    draw_ptap_ring(canvas, x, y, tech.snap(finger.right + 2.0), tech.snap(y + 5.0), pin=False)
    return db.DBox(x, y, tech.snap(finger.right + 2.0), tech.snap(y + 5.0))


def composed(path, moved=False):
    """Write pnp_array_w0p68, mirror_nfet_l2 and a lone transistor in its ring side by side, rails joined on met1.

    With moved, the unit of the PNP array at (3.98, 7.96) um is moved one grid
    step in x inside the array's own cell.
    """
    layout = new_layout()
    top = Canvas(layout, "composed")
    cells = [primitive(layout, "pnp_array_w0p68"), primitive(layout, "mirror_nfet_l2")]
    if moved:
        array = cells[0]
        corner = (round(3.98 / layout.dbu), round(7.96 / layout.dbu))
        unit = [instance for instance in array.each_inst() if (instance.trans.disp.x, instance.trans.disp.y) == corner]
        unit[0].transform(db.Trans(db.Vector(round(tech.GRID / layout.dbu), 0)))

    # place the cells in a row, each with its lower left corner on the row's baseline
    x = 0.0
    boxes = []
    for cell in cells:
        box = cell.dbbox()
        top.place(cell, tech.snap(x - box.left), tech.snap(-box.bottom))
        boxes.append(db.DBox(x, 0.0, x + box.width(), box.height()))
        x = tech.snap(x + box.width() + GAP)
    boxes.append(lone_transistor(top, x, 0.0))

    # join every ring to one VSS rail below the row
    rail_top = -1.0
    right = max(box.right for box in boxes)
    top.box("met1", 0.0, tech.snap(rail_top - RAIL_WIDTH), tech.snap(right), rail_top)
    for box in boxes:
        rail_stub(top, box, tech.snap(box.center().x), rail_top)
    top.label("met1_label", "VSS", tech.snap(right / 2), tech.snap(rail_top - RAIL_WIDTH / 2))
    return save(layout, path)


def set_at_edge(path, steps):
    """Write two W0p68 PNP units as one matched set inside a p-tap ring drawn by the parent.

    The ring's opening lies `steps` grid steps outside the outermost units'
    device boxes on every side, so 1 leaves them just inside and -1 lets the
    ring's tap cross their edge.
    """
    layout = new_layout()
    side = UNITS["W0p68L0p68"]["size"]
    unit = pnp_unit(layout, "W0p68L0p68")
    group = Canvas(layout, "edge_set")
    group.mark_matched_set()
    for column in range(2):
        group.place(unit, tech.snap(column * side), 0.0)
    centre = tech.snap(side / 2)
    group.box("met2", tech.snap(centre - 0.25), tech.snap(centre - 0.25), tech.snap(side + centre + 0.25),
              tech.snap(centre + 0.25))
    group.label("met2_label", "E", centre, centre)
    for column in range(2):
        group.label("met1_label", "B", tech.snap(column * side + BASE_TAP_INSET + BASE_TAP_WIDTH / 2), centre)

    # draw the ring round the set's device boxes, which are the units' n-wells
    parent = Canvas(layout, "edge_case")
    parent.place(group.cell)
    margin = tech.snap(NWELL_INSET - steps * tech.GRID)
    band = tech.snap(TAP_WIDTH + IMPLANT)
    draw_ptap_ring(parent, tech.snap(margin - band), tech.snap(margin - band), tech.snap(2 * side - margin + band),
                   tech.snap(side - margin + band), net="VSS", pin=True)
    return save(layout, path)


def kit_cell(path, library, name):
    """Write one cell of a kit library, read from the kit under PDK_ROOT."""
    layout = db.Layout()
    layout.read(str(tech.pdk_root() / "libs.ref" / library / "gds" / f"{library}.gds"))
    cell = layout.cell(name)
    if cell is None:
        raise KeyError(f"cell {name} not found in the kit library {library}")
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
    return path
