"""Schmitt trigger and buffer of the ring VCO"""

from dataclasses import dataclass, field

import klayout.db as db

from latwick import technology as tech
from latwick.drawing import Canvas
from latwick.layout.bandgap import Plan, Stub, conflicts, pin_boxes, stub_to
from latwick.primitives.guard_rings import METAL_WIDTH
from latwick.primitives.mos_row import Slot, draw_rows
from latwick.primitives.transistor import transistor
from latwick.layout.ring_vco.dimensions import (
    BUFFER_COLUMN, CLEARANCE, COLUMN_GAP, CORNER, LANDING, PORTS, PORT_DEPTH, SCHMITT_COLUMN, SLIDE_STEPS,
    SPACE, STAGE_GAP, SUPPLIES, SUPPLY_TRUNK, SUPPLY_TRUNK_GAP, TRUNK_END, TRUNK_PITCH, TRUNK_WIDTH, VIA1,
    VIA2_REACH,
)
from latwick.layout.ring_vco.geometry import box, insert, via2


@dataclass
class Column:
    """Cells stacked in one column beside the left channel."""

    names: list
    flipped: bool
    edge: float = 0.0
    placements: list = field(default_factory=list)


def series_pair(w, l, kind, rail, middle, drain, gate, layout, name):
    """Return a cell of two fingers in series from the rail through middle to drain, gates tied, in one ring."""
    canvas = Canvas(layout, name)
    slots = [Slot(rail, middle, gate), Slot(middle, drain, gate)]
    draw_rows(canvas, w, l, [(slots, [rail, middle, drain], [gate])], kind, rail, [middle, drain, gate])
    return canvas.cell


def draw_left_cells(layout, ring):
    """Draw the Schmitt trigger and the buffer, each device or series pair in a ring of its own."""
    schmitt = ring["schmitt"]
    first, second = ring["buffer"]
    last = f"ring{ring['stages']}"
    return {
        "ring_vco_schmitt_p": series_pair(schmitt["pmos"]["w"], schmitt["pmos"]["l"], "pfet", "VDD", "schmitt_p",
                                          "restored", last, layout, "ring_vco_schmitt_p"),
        "ring_vco_schmitt_n": series_pair(schmitt["nmos"]["w"], schmitt["nmos"]["l"], "nfet", "VSS", "schmitt_n",
                                          "restored", last, layout, "ring_vco_schmitt_n"),
        "ring_vco_feedback_p": transistor(schmitt["pmos_feedback"]["w"], schmitt["pmos_feedback"]["l"], "pfet", "VSS",
                                          "schmitt_p", "restored", layout=layout, name="ring_vco_feedback_p",
                                          body="VDD"),
        "ring_vco_feedback_n": transistor(schmitt["nmos_feedback"]["w"], schmitt["nmos_feedback"]["l"], "nfet", "VDD",
                                          "schmitt_n", "restored", layout=layout, name="ring_vco_feedback_n",
                                          body="VSS"),
        "ring_vco_buffer_p1": transistor(first["pmos"]["w"], first["pmos"]["l"], "pfet", "VDD", "buffer1", "restored",
                                         layout=layout, name="ring_vco_buffer_p1"),
        "ring_vco_buffer_n1": transistor(first["nmos"]["w"], first["nmos"]["l"], "nfet", "VSS", "buffer1", "restored",
                                         layout=layout, name="ring_vco_buffer_n1"),
        "ring_vco_buffer_p2": transistor(second["pmos"]["w"], second["pmos"]["l"], "pfet", "VDD", "CLK", "buffer1",
                                         layout=layout, name="ring_vco_buffer_p2"),
        "ring_vco_buffer_n2": transistor(second["nmos"]["w"], second["nmos"]["l"], "nfet", "VSS", "CLK", "buffer1",
                                         layout=layout, name="ring_vco_buffer_n2"),
    }


def trunk_positions(right, trunks):
    """Return the centre x of every trunk and the channel's left edge, from the channel's right edge."""
    x = tech.snap(right - CLEARANCE)
    centres = {}
    for net in reversed(trunks):
        width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK_WIDTH
        gap = SUPPLY_TRUNK_GAP if net in SUPPLIES else TRUNK_PITCH - TRUNK_WIDTH
        centres[net] = tech.snap(x - width / 2)
        x = tech.snap(x - width - gap)
    return centres, tech.snap(x + (TRUNK_PITCH - TRUNK_WIDTH) - CLEARANCE)


def stack(column, cells, bottom):
    """Stack a column's cells from the bottom up against its edge and return (cell, transform) of each."""
    placements = []
    y = bottom
    for name in column.names:
        cell = cells[name]
        extent = cell.dbbox()
        if column.flipped:
            trans = db.DCplxTrans(1.0, 180.0, True, tech.snap(column.edge + extent.left), tech.snap(y - extent.bottom))
        else:
            trans = db.DCplxTrans(1.0, 0.0, False, tech.snap(column.edge - extent.left), tech.snap(y - extent.bottom))
        placements.append((cell, trans))
        y = tech.snap(y + extent.height() + COLUMN_GAP)
    return placements


def column_stubs(column, centres, side):
    """Return the met2 stubs from every pin of a column's cells to its trunk."""
    return [stub_to(net, trans * pin, centres, side) for cell, trans in column.placements
            for net, entries in pin_boxes(cell).items() for metal, pin in entries]


def column_height(names, cells):
    return tech.snap(sum(cells[name].dbbox().height() for name in names) + COLUMN_GAP * (len(names) - 1))


def column_box(column):
    extent = db.DBox()
    for cell, trans in column.placements:
        extent += trans * cell.dbbox()
    return extent


def draw_stubs(canvas, stubs):
    """Draw the left channel's stubs, lifting each ring corner from met1 to met2."""
    for stub in stubs:
        box(canvas, "met2", stub.box.left, stub.box.bottom, stub.box.right, stub.box.top)
        via2(canvas, stub.via.x, stub.via.y)
        if stub.net in SUPPLIES and abs(stub.box.height() - CORNER) < 1e-6:
            if abs(stub.box.left - stub.via.x) > abs(stub.box.right - stub.via.x):
                inner = tech.snap(stub.box.left + CORNER / 2)
            else:
                inner = tech.snap(stub.box.right - CORNER / 2)
            box(canvas, "via", inner - VIA1 / 2, stub.via.y - VIA1 / 2, inner + VIA1 / 2, stub.via.y + VIA1 / 2)


def schmitt_top(cells, supply):
    """Return the top of the Schmitt trigger's column stacked just clear of the supply strap."""
    return tech.snap(column_bottom(supply) + column_height(SCHMITT_COLUMN, cells))


def column_bottom(supply):
    return tech.snap(supply[1] + SPACE - tech.rule("implant.enclosure"))


def place_left(top, cells, stage, centres, edges, floor, ceiling):
    """Stack the Schmitt trigger over the supply strap, slide the buffer until no stubs clash, and return the plan."""
    schmitt = Column(SCHMITT_COLUMN, False, edges[1])
    buffer = Column(BUFFER_COLUMN, True, edges[0])

    # stack the Schmitt trigger just clear of the supply strap
    bottom = column_bottom(stage.supply)
    if schmitt_top(cells, stage.supply) > ceiling:
        raise ValueError("the Schmitt trigger's column is taller than the stages")
    schmitt.placements = stack(schmitt, cells, bottom)

    # land the supply strap on the VDD trunk
    supply_y = tech.snap((stage.supply[0] + stage.supply[1]) / 2)
    landing = db.DBox(centres["VDD"] - VIA2_REACH, supply_y - LANDING / 2, centres["VDD"] + VIA2_REACH,
                      supply_y + LANDING / 2)
    plan = Plan(right=column_stubs(schmitt, centres, "right") + [Stub("VDD", landing,
                                                                      db.DPoint(centres["VDD"], supply_y))])

    # slide the buffer up from the floor
    height = column_height(BUFFER_COLUMN, cells)
    for step in range(SLIDE_STEPS + 1):
        bottom = tech.snap(floor + step * tech.GRID)
        if bottom + height > ceiling:
            raise ValueError("no slide of the buffer's column below the stages' top clears the left channel")
        buffer.placements = stack(buffer, cells, bottom)
        plan.left = column_stubs(buffer, centres, "left")
        if not conflicts(plan):
            break
    else:
        raise ValueError(f"no slide of the buffer's column up to {SLIDE_STEPS} grid steps clears the left channel")
    for column in (schmitt, buffer):
        for cell, trans in column.placements:
            insert(top, cell, trans)
    draw_stubs(top, plan.left + plan.right)

    # bring the supply strap under the Schmitt trigger to the VDD trunk
    box(top, "met1", centres["VDD"] - VIA2_REACH, stage.supply[0], -STAGE_GAP / 2, stage.supply[1])
    box(top, "via", centres["VDD"] - VIA1 / 2, supply_y - VIA1 / 2, centres["VDD"] + VIA1 / 2, supply_y + VIA1 / 2)
    return schmitt, buffer, plan


def draw_trunks(top, plan, centres, routes, outer, loop):
    """Draw the left trunks over every via of their net, and run the ports' trunks to pins on the top and the
    bottom edge."""
    spans = {}
    for stub in plan.left + plan.right:
        low, high = spans.get(stub.net, (stub.via.y, stub.via.y))
        spans[stub.net] = (min(low, stub.via.y), max(high, stub.via.y))
    for route in routes:
        if route.branch is not None:
            low, high = spans[route.net]
            spans[route.net] = (min(low, route.points[1][1]), high)
    for net, (low, high) in spans.items():
        width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK_WIDTH
        x = centres[net]
        upper = outer.top if net in PORTS else tech.snap(high + TRUNK_END)
        lower = outer.bottom if net in PORTS else tech.snap(low - TRUNK_END)
        box(top, "met3", x - width / 2, lower, x + width / 2, upper)

        # let every port leave at both edges, the block taking them at the bottom one
        if net in PORTS:
            top.pin("met3", net, tech.snap(x - width / 2), tech.snap(upper - PORT_DEPTH), tech.snap(x + width / 2),
                    upper)
            top.pin("met3", net, tech.snap(x - width / 2), lower, tech.snap(x + width / 2),
                    tech.snap(lower + PORT_DEPTH))

    # land the VSS trunk on the guard ring
    x, y = centres["VSS"], tech.snap(loop.top - METAL_WIDTH / 2)
    box(top, "met2", x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)
    via2(top, x, y)
    box(top, "via", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
