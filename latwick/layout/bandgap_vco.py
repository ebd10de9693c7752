"""Bandgap and ring VCO layout"""

import sys

import klayout.db as db

from latwick import technology as tech
from latwick.catalog import BLOCK_SIZES
from latwick.drawing import Canvas, new_layout
from latwick.layout import command_line, read_sizes, save
from latwick.layout.bandgap import bandgap, pin_boxes
from latwick.layout.ring_vco import draw as draw_ring

# The ring stands in the bandgap's free lower right corner, right of the column of small
# cells and under the PMOS mirrors, on the bandgap's floor. The cells beside it bound it.
PAIR = "pair_w10_l3"
LOAD = "mirror_pfet_load"
STARTUP_SWITCH = "bandgap_m6"
RING_CLEARANCE = 1.0

# Both supplies reach the ring under the bandgap's floor, VSS on met3 and VDD below it on
# met4, so that neither crosses the other. CLK drops on met2 across both to the block's edge.
VSS_LEVEL = (-1.5, -0.5)
VDD_LEVEL = (-3.5, -2.5)
VDD_TURN = 0.2
VIA3 = 0.2
VIA3_PAD = 0.6
VIA2 = 0.2
VIA2_PAD = 0.5
CLOCK_WIDTH = 0.4
PIN = 1.0

# VREF leaves its trunk on met4 in the gap between the input pair and the start-up switch,
# over the ring, and drops to the ring's VREF pin past the ring's right edge
VREF_WIDTH = 0.3
VREF_REACH = 1.0


def only_pin(cell, name, edge):
    """Return the one met3 pin box of a port on the given edge of a cell: top, bottom or right."""
    boxes = [box for metal, box in pin_boxes(cell).get(name, []) if metal == "met3"]
    outline = cell.dbbox()
    sides = {
        "top": [box for box in boxes if abs(box.top - outline.top) < 1e-6],
        "bottom": [box for box in boxes if abs(box.bottom - outline.bottom) < 1e-6],
        "right": [box for box in boxes if abs(box.right - outline.right) < 1e-6],
    }
    found = sides[edge]
    if len(found) != 1:
        raise RuntimeError(f"{cell.name} has {len(found)} met3 pins of {name} on its {edge} edge")
    return found[0]


def trunk(cell, name):
    """Return the met3 trunk of a port in a cell's own level, found from its pin on the top edge."""
    pin = only_pin(cell, name, "top")
    layout = cell.layout()
    shapes = [shape.dbox for shape in cell.shapes(layout.layer(*tech.LAYERS["met3"])).each()
              if shape.dbox.contains(pin.center())]
    if not shapes:
        raise RuntimeError(f"{cell.name} has no met3 trunk under its {name} pin")
    return max(shapes, key=lambda shape: shape.height())


def child_box(cell, name):
    """Return the box of the one instance of a named cell placed in a cell."""
    boxes = [instance.dbbox() for instance in cell.each_inst() if instance.cell.name == name]
    if len(boxes) != 1:
        raise RuntimeError(f"{cell.name} places {name} {len(boxes)} times, expected once")
    return boxes[0]


def via(canvas, layer, point, size, pad_layers):
    """Draw one square cut at a point with a square pad on each layer that it joins."""
    half, pad = tech.snap(size / 2), tech.snap(VIA3_PAD / 2)
    canvas.box(layer, tech.snap(point.x - half), tech.snap(point.y - half), tech.snap(point.x + half),
               tech.snap(point.y + half))
    for metal in pad_layers:
        canvas.box(metal, tech.snap(point.x - pad), tech.snap(point.y - pad), tech.snap(point.x + pad),
                   tech.snap(point.y + pad))


def check_clear(core, ring_box):
    """Fail when any shape of the bandgap comes within RING_CLEARANCE of the ring's box."""
    layout = core.layout()
    keep = db.Region(ring_box.enlarged(RING_CLEARANCE, RING_CLEARANCE).to_itype(layout.dbu))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (5, 16) or (info.layer, info.datatype) == tech.LAYERS["text"]:
            continue
        if not (db.Region(core.begin_shapes_rec(index)) & keep).is_empty():
            raise RuntimeError(f"the bandgap's {info} comes within {RING_CLEARANCE} um of the ring")


def place_ring(core, ring):
    """Return the shift that stands the ring on the bandgap's floor, right of the input pair."""
    pair, load = child_box(core, PAIR), child_box(core, LOAD)
    extent = ring.dbbox()
    shift = db.DVector(tech.snap(pair.right + RING_CLEARANCE - extent.left),
                       tech.snap(core.dbbox().bottom - extent.bottom))
    moved = extent.moved(shift)
    if moved.top + RING_CLEARANCE > load.bottom:
        raise RuntimeError("the ring stands taller than the space under the bandgap's load mirror")
    check_clear(core, moved)
    return shift


def bandgap_vco(sizes, layout=None, name="bandgap_vco"):
    """Return the block's top cell: the bandgap, the ring VCO in its free corner, and the wires that join them."""
    layout = layout or new_layout()
    core = bandgap(sizes, layout)
    ring = draw_ring(sizes, layout).cell
    top = Canvas(layout, name)

    # stand the ring in the bandgap's free corner
    shift = place_ring(core, ring)
    top.place(core)
    top.place(ring, shift.x, shift.y)
    floor = core.dbbox().bottom
    trunks = {net: trunk(core, net) for net in ("VDD", "VSS", "VREF")}
    pins = {net: only_pin(ring, net, "bottom").moved(shift) for net in ("VDD", "VSS", "CLK")}

    # run VSS on met3 from its trunk under the floor and up into the ring's pin
    vss, target = trunks["VSS"], pins["VSS"]
    low, high = VSS_LEVEL
    top.box("met3", vss.left, low, vss.right, vss.bottom)
    top.box("met3", vss.left, low, target.right, high)
    top.box("met3", target.left, low, target.right, target.top)

    # turn VDD down to met4 under the floor, run it below the VSS strap and rise into the ring's pin
    vdd, target = trunks["VDD"], pins["VDD"]
    low, high = VDD_LEVEL
    turn = tech.snap((vdd.left + vdd.right) / 2)
    top.box("met3", vdd.left, tech.snap(VDD_TURN - VIA3_PAD / 2), vdd.right, vdd.bottom)
    via(top, "via3", db.DPoint(turn, VDD_TURN), VIA3, ("met3", "met4"))
    top.box("met4", vdd.left, low, vdd.right, VDD_TURN)
    top.box("met4", vdd.left, low, target.right, high)
    rise = tech.snap((target.left + target.right) / 2)
    top.box("met3", target.left, tech.snap(VDD_TURN - VIA3_PAD / 2), target.right, target.top)
    via(top, "via3", db.DPoint(rise, VDD_TURN), VIA3, ("met3", "met4"))
    top.box("met4", target.left, low, target.right, VDD_TURN)

    # drop CLK on met2 across both straps to the block's lower edge
    clock = pins["CLK"]
    centre = tech.snap((clock.left + clock.right) / 2)
    landing = db.DPoint(centre, tech.snap((clock.bottom + clock.top) / 2))
    via(top, "via2", landing, VIA2, ("met2",))
    top.box("met2", tech.snap(centre - CLOCK_WIDTH / 2), VDD_LEVEL[0], tech.snap(centre + CLOCK_WIDTH / 2), landing.y)

    # lift VREF to met4 in the gap between the input pair and the start-up switch, over the ring to its pin
    pair, switch = child_box(core, PAIR), child_box(core, STARTUP_SWITCH)
    level = tech.snap((pair.top + switch.bottom) / 2)
    if switch.bottom - pair.top < VREF_WIDTH + 2 * 0.3:
        raise RuntimeError("the gap between the input pair and the start-up switch can not hold VREF")
    vref, port = trunks["VREF"], only_pin(ring, "VREF", "right").moved(shift)
    half = tech.snap(VREF_WIDTH / 2)
    start = tech.snap((vref.left + vref.right) / 2)
    via(top, "via3", db.DPoint(start, level), VIA3, ("met3", "met4"))
    drop = tech.snap(port.right + VREF_REACH)
    top.box("met4", tech.snap(start - VIA3_PAD / 2), level - half, tech.snap(drop + half), level + half)
    port_y = tech.snap((port.bottom + port.top) / 2)
    top.box("met4", tech.snap(drop - half), tech.snap(port_y - VIA3_PAD / 2), tech.snap(drop + half), level + half)
    top.box("met3", port.left, port.bottom, tech.snap(drop + VIA3_PAD / 2), port.top)
    via(top, "via3", db.DPoint(drop, port_y), VIA3, ("met3", "met4"))

    # label the ports in the top cell, VREF on its trunk's top and the others under the floor
    pin_top = trunks["VREF"].top
    top.pin("met3", "VREF", vref.left, tech.snap(pin_top - PIN), vref.right, pin_top)
    top.pin("met3", "VSS", vss.left, VSS_LEVEL[0], vss.right, VSS_LEVEL[1])
    top.pin("met4", "VDD", vdd.left, VDD_LEVEL[0], vdd.right, VDD_LEVEL[1])
    top.pin("met2", "CLK", tech.snap(centre - CLOCK_WIDTH / 2), VDD_LEVEL[0], tech.snap(centre + CLOCK_WIDTH / 2),
            tech.snap(VDD_LEVEL[0] + PIN))
    return top.cell


def write(directory, sizes_path=BLOCK_SIZES):
    """Draw the block from a sizes file into directory/bandgap_vco.gds and return the path."""
    layout = new_layout()
    bandgap_vco(read_sizes(sizes_path), layout)
    return save(layout, "bandgap_vco", directory)


def main(argv=None):
    options = command_line("Draw the whole block's layout from its sizes.", argv)
    print(f"wrote {write(options.directory, options.sizes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
