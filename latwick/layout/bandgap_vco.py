"""Bandgap and ring VCO layout"""

import sys

import klayout.db as db

from latwick import technology as tech
from latwick.catalog import BLOCK_SIZES
from latwick.drawing import Canvas, new_layout
from latwick.layout import command_line, read_sizes, save
from latwick.layout.bandgap import bandgap, pin_boxes
from latwick.layout.ring_vco import draw as draw_ring

# The ring stands above the bandgap, flush with its right edge, and the strip between
# them holds VREF's turn on met2 and a wide met3 jog for each supply, VSS under VDD
VREF_LEVEL = 1.2
VSS_LEVEL = 3.0
VDD_LEVEL = 5.6
GAP = 8.0
STRAP = 2.0
WIRE = 0.4
VIA2 = 0.2
VIA2_REACH = 0.185
SPACE = 0.4
VREF_CLEARANCE = 2.0
PIN = 1.0


def only_pin(cell, name, edge):
    """Return the one met3 pin box of a port on the given edge of a cell, top or bottom."""
    boxes = [box for metal, box in pin_boxes(cell).get(name, []) if metal == "met3"]
    outline = cell.dbbox()
    on_edge = [box for box in boxes if abs((box.top if edge == "top" else box.bottom) -
                                           (outline.top if edge == "top" else outline.bottom)) < 1e-6]
    right = [box for box in boxes if abs(box.right - outline.right) < 1e-6]
    found = on_edge if edge in ("top", "bottom") else right
    if len(found) != 1:
        raise RuntimeError(f"{cell.name} has {len(found)} met3 pins of {name} on its {edge} edge")
    return found[0]


def via2(canvas, x, y):
    canvas.box("via2", tech.snap(x - VIA2 / 2), tech.snap(y - VIA2 / 2), tech.snap(x + VIA2 / 2), tech.snap(y + VIA2 / 2))


def bandgap_vco(sizes, layout=None, name="bandgap_vco"):
    """Return the block's top cell: the bandgap, the ring VCO above it, and the straps that join them."""
    layout = layout or new_layout()
    core = bandgap(sizes, layout)
    ring = draw_ring(sizes, layout).cell
    top = Canvas(layout, name)

    # find the ports that meet across the strip
    core_top = core.dbbox().top
    ports = {net: only_pin(core, net, "top") for net in ("VDD", "VSS", "VREF")}
    ring_supply = {net: only_pin(ring, net, "bottom") for net in ("VDD", "VSS")}
    ring_vref = only_pin(ring, "VREF", "right")
    ring_clock = only_pin(ring, "CLK", "top")

    # place the ring over the bandgap's right part
    shift = db.DVector(tech.snap(core.dbbox().right - ring.dbbox().right), tech.snap(core_top + GAP - ring.dbbox().bottom))
    top.place(core)
    top.place(ring, shift.x, shift.y)
    ring_bottom = tech.snap(core_top + GAP)

    # jog each supply from its trunk to the ring's pin, VSS low and VDD above it
    vdd, vss = ports["VDD"], ports["VSS"]
    targets = {net: ring_supply[net].moved(shift) for net in ("VDD", "VSS")}
    if not targets["VSS"].right + SPACE <= targets["VDD"].left and targets["VDD"].right + SPACE <= vss.left:
        raise RuntimeError("the ring's supply pins do not lie left of the bandgap's, VSS first")
    for net, level in (("VSS", VSS_LEVEL), ("VDD", VDD_LEVEL)):
        trunk, target = ports[net], targets[net]
        low, high = tech.snap(core_top + level - STRAP / 2), tech.snap(core_top + level + STRAP / 2)
        top.box("met3", trunk.left, core_top, trunk.right, high)
        top.box("met3", target.left, low, trunk.right, high)
        top.box("met3", target.left, low, target.right, tech.snap(ring_bottom + PIN))

    # turn VREF to met2 low in the strip and bring it to the ring's right end
    vref, pin = ports["VREF"], ring_vref.moved(shift)
    x = tech.snap(vref.center().x)
    y = tech.snap(core_top + VREF_LEVEL)
    column = tech.snap(pin.right + VREF_CLEARANCE)
    top.box("met3", vref.left, core_top, vref.right, tech.snap(y + WIRE / 2))
    via2(top, x, y)
    top.box("met2", tech.snap(x - VIA2_REACH), tech.snap(y - WIRE / 2), tech.snap(column + VIA2_REACH),
            tech.snap(y + WIRE / 2))
    via2(top, column, y)
    top.box("met3", tech.snap(column - WIRE / 2), tech.snap(y - WIRE / 2), tech.snap(column + WIRE / 2), pin.top)
    top.box("met3", pin.left, pin.bottom, tech.snap(column + WIRE / 2), pin.top)

    # label the ports in the top cell, CLK at the ring's far edge
    top.pin("met3", "VDD", vdd.left, core_top, vdd.right, tech.snap(core_top + PIN))
    top.pin("met3", "VSS", vss.left, core_top, vss.right, tech.snap(core_top + PIN))
    top.pin("met3", "VREF", tech.snap(column - WIRE / 2), tech.snap(y + WIRE), tech.snap(column + WIRE / 2),
            tech.snap(y + WIRE + PIN))
    clock = ring_clock.moved(shift)
    top.box("met3", clock.left, clock.bottom, clock.right, clock.top)
    top.pin("met3", "CLK", clock.left, clock.bottom, clock.right, clock.top)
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
