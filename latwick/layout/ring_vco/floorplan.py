"""Ring VCO floorplan"""

from dataclasses import dataclass

import klayout.db as db

from latwick import technology as tech
from latwick.catalog import BLOCK_SIZES
from latwick.drawing import Canvas, new_layout
from latwick.layout import command_line, read_sizes, save
from latwick.primitives.guard_rings import METAL_WIDTH, draw_ptap_ring, ring_width
from latwick.layout.ring_vco.dimensions import (
    BAR_WIDTH, CONTROL_WIDTH, FILTER_LIFT, GROUND_DROP, LEFT_GAP, PARTS, PORT_DEPTH, RING_MARGIN, SCHMITT_COLUMN,
    SPACE, STAGE_GAP, TRACK_WIDTH, TRUNKS, WIRE,
)
from latwick.layout.ring_vco.geometry import box, insert, ring_metal, via1, via2
from latwick.layout.ring_vco.stage import draw_stage, supply_strap
from latwick.layout.ring_vco.wires import draw_route, fold, plan_ring
from latwick.layout.ring_vco.schmitt import (
    column_box, draw_left_cells, draw_trunks, place_left, schmitt_top, trunk_positions,
)
from latwick.layout.ring_vco.control_filter import draw_filter


@dataclass
class Drawing:
    """The drawn ring VCO, its stage wires and the boxes that its area report counts."""

    layout: object
    cell: object
    routes: list
    outer: db.DBox
    parts: dict


def check_sizes(sizes):
    """Return the ring VCO's sizes, failing on a ring or filter that this floorplan can not hold."""
    if "ring_vco" not in sizes:
        raise ValueError("the sizes hold no ring_vco part")
    ring = sizes["ring_vco"]
    missing = [part for part in PARTS if part not in ring]
    if missing:
        raise ValueError(f"the ring_vco sizes lack {', '.join(missing)}")
    fold(ring["stages"])
    if ring["filter_capacitor"]["units"] != 2:
        raise ValueError("the floorplan holds two filter capacitor units side by side")
    if ring["filter_capacitor"].get("input_units") not in (0, 1):
        raise ValueError("the floorplan puts none or the first filter capacitor on the VREF end")
    if len(ring["buffer"]) != 2:
        raise ValueError("the floorplan holds a buffer of two inverters")
    return ring


def tie_to_ring(top, stage, clear, grounds, resistors, loop):
    """Tie the stage ground straps, the capacitors' bottom plates and the resistor array's ring to the guard ring.

    The filter stands over the row's right end, so only the stages at the positions
    in clear reach the ring's upper side. The ground strap runs through every stage,
    which ties the others. grounds are the capacitors' bottom plate pads and loop is
    the outer edge of the guard ring's met1, both in the ring's um.
    """
    for position in clear:
        x = tech.snap(position * stage.pitch)
        box(top, "met1", x + stage.bar[0], stage.ground[0], x + stage.bar[1], loop.top)
    for pad in grounds:
        for x in (tech.snap(pad.left + GROUND_DROP), tech.snap(pad.right - GROUND_DROP)):
            box(top, "met2", x - WIRE, pad.top - SPACE, x + WIRE, loop.top)
            via1(top, x, tech.snap(loop.top - METAL_WIDTH / 2))
    array = resistors
    x = tech.snap(array.left + GROUND_DROP)
    box(top, "met1", x - BAR_WIDTH / 2, array.top - METAL_WIDTH, x + BAR_WIDTH / 2, loop.top)


def place_filter(top, stage, ring, row_right, layout):
    """Stand the control filter over the row's right end and rise to it from the stages' control line.

    The filter is turned over, so that its capacitors stand on their top plate pads,
    and its control line's right end meets a riser just past the last stage.
    Returns the filter and its transform.
    """
    drawn = draw_filter(layout, ring)
    riser = tech.snap(row_right + SPACE + CONTROL_WIDTH / 2)
    flip = db.DCplxTrans(1.0, 0.0, True, 0.0, 0.0)
    extent = flip * drawn.cell.dbbox()
    trans = db.DCplxTrans(tech.snap(riser + CONTROL_WIDTH / 2 - drawn.control_right),
                          tech.snap(stage.top + FILTER_LIFT - extent.bottom)) * flip
    insert(top, drawn.cell, trans)

    # run the stages' control line on to the riser and up to the filter's
    line = trans * db.DBox(0.0, 0.0, drawn.control_right, CONTROL_WIDTH)
    box(top, "met2", row_right - STAGE_GAP / 2, stage.control[0], riser + CONTROL_WIDTH / 2, stage.control[1])
    box(top, "met2", riser - CONTROL_WIDTH / 2, stage.control[0], riser + CONTROL_WIDTH / 2, line.top)
    return drawn, trans


def draw(sizes, layout=None, name="ring_vco"):
    """Draw the ring VCO from the block's sizes and return the drawing with its stage wires and parts."""
    ring = check_sizes(sizes)
    layout = layout or new_layout()
    left_cells = draw_left_cells(layout, ring)
    stage = draw_stage(layout, ring, schmitt_top(left_cells, supply_strap()))
    top = Canvas(layout, name)
    order = fold(ring["stages"])
    last = f"ring{ring['stages']}"
    trunks = [last if net == "ring" else net for net in TRUNKS]
    schmitt_edge = tech.snap(-STAGE_GAP / 2 - LEFT_GAP - max(left_cells[name].dbbox().width()
                                                               for name in SCHMITT_COLUMN))
    centres, channel_left = trunk_positions(schmitt_edge, trunks)

    # place the stages in folded order and draw the wires between them
    row_left, row_right = tech.snap(-STAGE_GAP / 2), tech.snap(len(order) * stage.pitch - STAGE_GAP / 2)
    routes = plan_ring(stage, order, centres[last], row_left, row_right)
    for position in range(len(order)):
        top.place(stage.cell, tech.snap(position * stage.pitch), 0.0)
    for route in routes:
        draw_route(top, route)

    # name each ring node, so that a bench can probe it in the extracted netlist
    for route in routes:
        (x, y1), (_, y2) = route.points[:2]
        top.label("met2_label", route.net, x, tech.snap((y1 + y2) / 2))
    deepest = tech.snap(min(y for route in routes for _, y in route.points) - TRACK_WIDTH / 2)

    # place the Schmitt trigger and the buffer in the left channel
    ceiling = tech.snap(stage.top)
    schmitt, buffer, plan = place_left(top, left_cells, stage, centres, (channel_left, schmitt_edge), deepest,
                                       ceiling)

    # stand the filter over the right end of the row
    drawn, trans = place_filter(top, stage, ring, row_right, layout)
    outlines = [trans * extent for extent in drawn.outlines]
    grounds = [trans * pad for pad in drawn.grounds]
    resistors = ring_metal(drawn.resistors, trans * drawn.resistor_trans)
    vref = trans * drawn.vref
    filter_box = trans * drawn.cell.dbbox()

    # draw the outer guard ring
    band = ring_width()
    inner = db.DBox(min(column_box(buffer).left, channel_left), min(deepest, column_box(buffer).bottom),
                    max(vref.x + PORT_DEPTH, filter_box.right), max(filter_box.top, column_box(schmitt).top))
    inner = inner.enlarged(RING_MARGIN, RING_MARGIN)
    outer = db.DBox(*(tech.snap(value) for value in (inner.left - band, inner.bottom - band, inner.right + band,
                                                     inner.top + band)))
    draw_ptap_ring(top, outer.left, outer.bottom, outer.right, outer.top, net="VSS", pin=True)
    loop = outer.enlarged(-tech.rule("implant.enclosure"), -tech.rule("implant.enclosure"))

    # tie the grounds to the ring, each stage whose bar clears the filter
    clear = [position for position in range(len(order))
             if tech.snap(position * stage.pitch) + stage.bar[1] + SPACE <= filter_box.left]
    tie_to_ring(top, stage, clear, grounds, resistors, loop)

    # draw the left trunks
    draw_trunks(top, plan, centres, routes, outer, loop)

    # label VREF on met3 over the ring's right side
    box(top, "met2", vref.x, vref.y - WIRE / 2, outer.right, vref.y + WIRE / 2)
    via2(top, tech.snap(vref.x + WIRE), vref.y)
    port = (vref.x, tech.snap(vref.y - PORT_DEPTH / 2), outer.right, tech.snap(vref.y + PORT_DEPTH / 2))
    box(top, "met3", *port)
    top.pin("met3", "VREF", *port)

    # gather the parts that the area report counts
    shift = [db.DCplxTrans(tech.snap(position * stage.pitch), 0.0) for position in range(len(order))]
    parts = {
        "load capacitors": [move * stage.parts["load"] for move in shift],
        "filter capacitors": outlines,
        "switches": [move * stage.parts["switches"] for move in shift],
        "starving devices": [move * stage.parts["starving"] for move in shift],
        "filter resistor array": [trans * drawn.resistor_trans * drawn.resistors.dbbox()],
        "Schmitt trigger and buffer": [column_box(schmitt), column_box(buffer)],
        "left channel": [db.DBox(channel_left, inner.bottom, column_box(schmitt).left, inner.top)],
        "stage wire channel": [db.DBox(row_left, deepest, row_right, 0.0)],
    }
    return Drawing(layout, top.cell, routes, outer, parts)


def ring_vco(sizes, layout=None, name="ring_vco"):
    """Return the ring VCO's top cell, drawn from the block's sizes."""
    drawing = draw(sizes, layout, name)

    # A klayout cell does not keep its layout alive, so a cell drawn into a
    # new layout carries that layout with it.
    drawing.cell.owner = drawing.layout
    return drawing.cell


def area_lines(drawing):
    """Return the lines of the area report, each part's share of the cell counted once in the order listed."""
    dbu = drawing.cell.layout().dbu

    def region(boxes):
        return db.Region([extent.to_itype(dbu) for extent in boxes]).merged()

    total = region([drawing.outer])
    band = ring_width()
    counted = total - region([drawing.outer.enlarged(-band, -band)])
    rows = [("guard ring", counted.area())]
    for part, boxes in drawing.parts.items():
        own = (region(boxes) & total) - counted
        rows.append((part, own.area()))
        counted = counted + own
    rows.append(("spacing, straps and ports", (total - counted).area()))
    whole = total.area()
    lines = [f"ring_vco {drawing.outer.width():.2f} x {drawing.outer.height():.2f} um, {whole * dbu * dbu:.0f} um2"]
    for part, area in rows:
        lines.append(f"  {part:<28s} {area * dbu * dbu:8.1f} um2  {100.0 * area / whole:5.1f} %")
    hidden = (region(drawing.parts["starving devices"] + drawing.parts["filter resistor array"])
              & region(drawing.parts["load capacitors"] + drawing.parts["filter capacitors"])).area()
    lines.append(f"  the capacitors also cover {hidden * dbu * dbu:.1f} um2 of starving devices and resistor array")
    return lines


def write(directory, sizes_path=BLOCK_SIZES):
    """Draw the ring VCO from a sizes file into directory/ring_vco.gds and return the path."""
    drawing = draw(read_sizes(sizes_path))
    return save(drawing.layout, drawing.cell.name, directory)


def main(argv=None):
    options = command_line("Draw the ring VCO's layout from the block's sizes.", argv)
    drawing = draw(read_sizes(options.sizes))
    print(f"wrote {save(drawing.layout, drawing.cell.name, options.directory)}")
    print("\n".join(area_lines(drawing)))
    return 0
