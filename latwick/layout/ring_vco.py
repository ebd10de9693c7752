"""Ring VCO layout"""

import itertools
import sys
from dataclasses import dataclass, field

import klayout.db as db

from latwick import technology as tech
from latwick.catalog import BLOCK_SIZES
from latwick.design.netlists import FILTER_RESISTOR
from latwick.devices.mim import bottom_pad, mim_capacitor, outline, top_pad
from latwick.drawing import Canvas, new_layout
from latwick.layout import command_line, read_sizes, save
from latwick.layout.bandgap import Plan, Stub, conflicts, pin_boxes, stub_to
from latwick.primitives.guard_rings import METAL_WIDTH, draw_ptap_ring, ring_width
from latwick.primitives.mos_row import Slot, draw_rows
from latwick.primitives.resistor_array import resistor_array
from latwick.primitives.transistor import transistor

# Stage cell, the starving device standing under the load and the switches beside its foot.
# DRC takes a neighbouring MIM's bottom plate for unrelated met3, which keeps 1.34 um from capm.
STAGE_GAP = 1.0
RING_GAP = 0.4
WELL_GAP = 0.5
WIRE = 0.3
SPACE = 0.2
CONTROL_WIDTH = 0.4
SUPPLY_WIDTH = 0.6
BAR_WIDTH = 0.4
VIA1 = 0.15
VIA1_PAD = (0.26, 0.32)
VIA2 = 0.2
VIA2_REACH = 0.185
LANDING = 0.4

# Channel under the stages, met3 tracks along it and met2 stubs and legs across it
TRACK_TOP = -0.65
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
TRACK_END = 0.2
TRACK_SPACE = 0.4
LEG_CLEARANCE = 0.6

# Every stage wire carries a hairpin of at least this reach, so that each can be padded to the longest
HAIRPIN_MINIMUM = 1.5
PLAN_ROUNDS = 20

# Schmitt trigger and buffer, in two columns on either side of a channel of met3 trunks
COLUMN_GAP = 0.3
LEFT_GAP = 0.5
CLEARANCE = 0.6
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 0.8
SUPPLY_TRUNK = 0.8
SUPPLY_TRUNK_GAP = 0.4
TRUNK_END = 0.3
CORNER = 0.41
SLIDE_STEPS = 600
SUPPLIES = ("VSS", "VDD")
PORTS = ("VDD", "VSS", "CLK")

# Channel order, left to right. The buffer's nets sit left and the Schmitt trigger's
# right, so that few stubs from the two columns meet. The last ring node runs
# rightmost, where its track comes in from the stages without crossing a trunk.
TRUNKS = ["CLK", "buffer1", "restored", "VSS", "VDD", "schmitt_p", "schmitt_n", "ring"]

# Columns from the bottom up, PMOS and NMOS alternating so that no two n-wells meet
SCHMITT_COLUMN = ["ring_vco_schmitt_p", "ring_vco_schmitt_n", "ring_vco_feedback_p", "ring_vco_feedback_n"]
BUFFER_COLUMN = ["ring_vco_buffer_p1", "ring_vco_buffer_n1", "ring_vco_buffer_p2", "ring_vco_buffer_n2"]

# Filter, the two capacitors side by side and the resistor array on its side under them
FILTER_GAP = 1.0
RESISTOR_RISE = 4.0
RESISTOR_REACH = 5.0
VREF_DROP = 1.0
PORT_DEPTH = 1.0
GROUND_DROP = 1.0

# Unrelated met3 keeps 1.2 um from a MIM's bottom plate and 1.34 um from its capm (capm.2b, capm.11)
PLATE_CLEARANCE = 1.2

# Outer guard ring
RING_MARGIN = 0.5

# Parts of the ring VCO's sizes that the floorplan reads
PARTS = ("stages", "pull_up", "pull_down", "starving", "load", "filter_resistor", "filter_capacitor", "schmitt",
         "buffer")


@dataclass
class Stage:
    """One drawn stage cell and where it meets the wiring around it, in its own um."""

    cell: object
    pitch: float
    input_x: float
    output_x: float
    control: tuple
    ground: tuple
    supply: tuple
    bar: tuple
    top: float
    parts: dict


@dataclass
class Route:
    """One stage wire from a stage's output to the next stage's input, as a Manhattan centre line."""

    net: str
    points: list
    tracks: tuple
    branch: float = None

    @property
    def length(self):
        return wire_length(self.points)


@dataclass
class Column:
    """Cells stacked in one column beside the left channel."""

    names: list
    flipped: bool
    edge: float = 0.0
    placements: list = field(default_factory=list)


@dataclass
class Drawing:
    """The drawn ring VCO, its stage wires and the boxes that its area report counts."""

    layout: object
    cell: object
    routes: list
    outer: db.DBox
    parts: dict


def wire_length(points):
    """Return the drawn length of a Manhattan centre line given as (x, y) points in um."""
    if len(points) < 2:
        raise ValueError(f"a wire needs two points or more, not {len(points)}")
    total = 0.0
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"segment ({x1}, {y1}) to ({x2}, {y2}) is neither horizontal nor vertical")
        total += abs(x2 - x1) + abs(y2 - y1)
    return round(total, 6)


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
    if len(ring["buffer"]) != 2:
        raise ValueError("the floorplan holds a buffer of two inverters")
    return ring


def fold(stages):
    """Return the stage numbers left to right, folded so that no stage wire spans more than two pitches.

    The last stage stands first, beside the Schmitt trigger that it drives.
    """
    if not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise ValueError(f"a ring needs an odd number of stages, three or more, not {stages!r}")
    high = list(range(stages, stages // 2, -1))
    low = list(range(1, stages // 2 + 1))
    return [high[index // 2] if index % 2 == 0 else low[index // 2] for index in range(stages)]


def links(order):
    """Return (net, from position, to position) of every stage wire, stage k's output to stage k+1's input."""
    position = {number: index for index, number in enumerate(order)}
    count = len(order)
    return [(f"ring{number}", position[number], position[number % count + 1]) for number in range(1, count + 1)]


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


def draw_stage(layout, ring, name="ring_vco_stage"):
    """Draw one starved stage with its load and return it with the places that its wiring meets."""
    starving = transistor(ring["starving"]["w"], ring["starving"]["l"], "nfet", "VSS", "starved", "control",
                          layout=layout, name="ring_vco_starving")
    pull_down = transistor(ring["pull_down"]["w"], ring["pull_down"]["l"], "nfet", "starved", "output", "input",
                           layout=layout, name="ring_vco_pull_down", body="VSS")
    pull_up = transistor(ring["pull_up"]["w"], ring["pull_up"]["l"], "pfet", "VDD", "output", "input",
                         layout=layout, name="ring_vco_pull_up")
    load_w, load_l = ring["load"]["w"], ring["load"]["l"]
    load = mim_capacitor(layout, load_w, load_l, name="ring_vco_load")
    canvas = Canvas(layout, name)

    # stand the starving device up, its drain bus on the right
    ms = insert(canvas, starving, turned(starving, 90, 0.0, 0.0))
    ms_box = ms * starving.dbbox()
    ms_buses = buses(starving, ms)

    # turn the switches over, drains up towards the load and gates down towards the channel
    mn = insert(canvas, pull_down, turned(pull_down, 180, ms_box.right + RING_GAP, 0.0))
    mn_box = mn * pull_down.dbbox()
    mn_buses = buses(pull_down, mn)
    mp = turned(pull_up, 180, mn_box.right + WELL_GAP, 0.0)
    lift = tech.snap(mn_buses["output"].bottom - buses(pull_up, mp)["output"].bottom)
    mp = insert(canvas, pull_up, db.DCplxTrans(0.0, lift) * mp)
    mp_box = mp * pull_up.dbbox()
    mp_buses = buses(pull_up, mp)

    # drop the input and the output side by side past the pull-up's rail
    input_x = snap_even((mp * metal_box(pull_up)).right + SPACE + WIRE / 2 + tech.GRID)
    output_x = snap_even(input_x + 2 * WIRE)

    # hang the load upside down over the switches, its ground pad clear of the control line
    control_bottom = tech.snap((ms * metal_box(starving)).top + SPACE)
    control = (control_bottom, tech.snap(control_bottom + CONTROL_WIDTH))
    x1, y1, x2, y2 = outline(load_w, load_l)
    pad = bottom_pad(load_w, load_l)
    origin_y = tech.snap(control[1] + SPACE + pad[3])
    insert(canvas, load, db.DCplxTrans(1.0, 0.0, True, tech.snap(-x1), origin_y))
    ground = (tech.snap(origin_y - pad[3]), tech.snap(origin_y - pad[1]))
    plate = top_pad(load_w, load_l)
    plate_box = db.DBox(-x1 + plate[0], origin_y - plate[3], -x1 + plate[2], origin_y - plate[1])
    load_box = db.DBox(0.0, tech.snap(origin_y - y2), tech.snap(x2 - x1), tech.snap(origin_y - y1))
    drains = min(mn_buses["output"].bottom, mp_buses["output"].bottom)
    others = max(shape.top for cell, trans in ((pull_down, mn), (pull_up, mp)) for shape in met2_shapes(cell, trans)
                 if shape.top < drains)
    if plate_box.bottom < others + SPACE - 1e-6:
        raise ValueError("the load's top plate pad comes down onto the switches' buses")
    if not plate_box.left <= output_x - WIRE / 2 < output_x + WIRE / 2 <= plate_box.right:
        raise ValueError("the output does not rise under the load's top plate pad")
    pitch = snap_even(load_box.width() + STAGE_GAP)
    left, right = tech.snap(-STAGE_GAP / 2), tech.snap(load_box.right + STAGE_GAP / 2)

    # join the gates in the gap between the switches and run them to the input
    gate_down, gate_up = mn_buses["input"], mp_buses["input"]
    joiner = tech.snap((mn_box.right + mp_box.left) / 2)
    box(canvas, "met2", gate_down.left, gate_down.bottom, joiner + WIRE / 2, gate_down.top)
    box(canvas, "met2", joiner - WIRE / 2, gate_down.bottom, joiner + WIRE / 2, gate_up.top)
    box(canvas, "met2", joiner - WIRE / 2, gate_up.bottom, input_x + WIRE / 2, gate_up.top)
    box(canvas, "met2", input_x - WIRE / 2, 0.0, input_x + WIRE / 2, gate_up.top)

    # join the drains and run them to the output and up to the load's top plate
    drain_down, drain_up = mn_buses["output"], mp_buses["output"]
    box(canvas, "met2", drain_down.left, drain_down.bottom, output_x + WIRE / 2, drain_down.top)
    box(canvas, "met2", output_x - WIRE / 2, 0.0, output_x + WIRE / 2, plate_box.top)

    # join the pull-down's source to the starving drain
    source = mn_buses["starved"]
    box(canvas, "met2", ms_buses["starved"].left, source.bottom, source.left + WIRE, source.top)

    # run the control line across the stage and down to the starving gate
    gate = ms_buses["control"]
    box(canvas, "met2", left, control[0], right, control[1])
    box(canvas, "met2", gate.left, gate.top - WIRE, gate.right, control[1])

    # run the ground strap across the stage through the load's bottom plate pad
    box(canvas, "met2", left, ground[0], right, ground[1])

    # tie the starving ring up to the strap and across to the pull-down's ring on met1
    ms_ring, mn_ring = ring_metal(starving, ms), ring_metal(pull_down, mn)
    bar_x = tech.snap(ms_box.center().x)
    bar = (tech.snap(bar_x - BAR_WIDTH / 2), tech.snap(bar_x + BAR_WIDTH / 2))
    box(canvas, "met1", bar[0], ms_ring.top - METAL_WIDTH, bar[1], ground[1])
    via1(canvas, bar_x, tech.snap((ground[0] + ground[1]) / 2))
    box(canvas, "met1", ms_ring.right - METAL_WIDTH, ms_ring.bottom, mn_ring.left + METAL_WIDTH,
        ms_ring.bottom + METAL_WIDTH)

    # run the supply strap across the stage and tie the pull-up's ring down to it
    supply = (tech.snap(TRACK_TOP - SUPPLY_WIDTH / 2), tech.snap(TRACK_TOP + SUPPLY_WIDTH / 2))
    box(canvas, "met1", left, supply[0], right, supply[1])
    mp_ring = ring_metal(pull_up, mp)
    tab = tech.snap(mp_ring.center().x)
    box(canvas, "met1", tab - BAR_WIDTH / 2, supply[0], tab + BAR_WIDTH / 2, mp_ring.bottom + METAL_WIDTH)
    parts = {"load": load_box, "starving": ms_box, "switches": mn_box + mp_box}
    return Stage(canvas.cell, pitch, input_x, output_x, control, ground, supply, bar, load_box.top, parts)


def hairpin(start, end, reach, side):
    """Return the x of a hairpin's leg, past the end or before the start of a wire from start to end."""
    direction = 1 if end >= start else -1
    if side == "beyond":
        return tech.snap(end + direction * reach)
    if side == "before":
        return tech.snap(start - direction * reach)
    raise ValueError(f"a hairpin lies beyond or before, not {side!r}")


def clear_of(leg, places):
    """Tell whether a hairpin's leg keeps its clearance from every stage terminal and other leg."""
    return all(abs(leg - x) >= LEG_CLEARANCE - 1e-9 for x in places)


def longest(lengths):
    """Return the greatest of some wire lengths, failing on none."""
    if not lengths:
        raise ValueError("no wire lengths to compare")
    return max(lengths)


def best_plan(plans):
    """Return the plan with the fewest tracks, then the least wire on them, failing on none."""
    if not plans:
        raise ValueError("no choice of hairpins fits the stage wires in the row clear of the stage terminals")
    return min(plans, key=lambda plan: (plan["tracks"], plan["wire"], plan["order"]))


def assign_tracks(intervals):
    """Give each interval (key, left, right) the first track that it fits on and return key -> track index."""
    ends, assigned = [], {}
    for key, left, right in sorted(intervals, key=lambda item: (item[1], item[2], str(item[0]))):
        for index, end in enumerate(ends):
            if end + TRACK_SPACE + 2 * TRACK_END <= left + 1e-9:
                ends[index] = right
                assigned[key] = index
                break
        else:
            assigned[key] = len(ends)
            ends.append(right)
    return assigned


def track_y(index):
    return tech.snap(TRACK_TOP - index * TRACK_PITCH)


def settle(ends, spans, sides, tapped, branch_x):
    """Return the tracks and hairpin reaches that pad every stage wire to one length, or None.

    The reaches and the tracks depend on each other, so both are laid again until
    they agree. None means that they did not settle or that a reach fell off the grid.
    """
    widest = longest(list(spans.values()))
    reaches = {net: snap_even((widest - span) / 2 + HAIRPIN_MINIMUM) for net, span in spans.items()}
    for _ in range(PLAN_ROUNDS):
        intervals = []
        for net, (start, end) in ends.items():
            leg = hairpin(start, end, reaches[net], sides[net])
            a = [start, leg] + ([branch_x] if net == tapped and branch_x is not None else [])
            intervals.append(((net, "a"), min(a), max(a)))
            intervals.append(((net, "b"), min(leg, end), max(leg, end)))
        assigned = assign_tracks(intervals)
        raw = {net: round(2 * -min(track_y(assigned[net, "a"]), track_y(assigned[net, "b"])) + spans[net], 6)
               for net in ends}
        target = round(longest(list(raw.values())) + 2 * HAIRPIN_MINIMUM, 6)
        settled = {net: round((target - raw[net]) / 2, 6) for net in ends}
        if settled == reaches:
            if not all(tech.on_grid(reach) for reach in reaches.values()):
                return None
            wire = round(sum(right - left for _, left, right in intervals), 6)
            return {"sides": sides, "reaches": reaches, "assigned": assigned, "wire": wire,
                    "tracks": max(assigned.values()) + 1}
        reaches = settled
    return None


def plan_ring(stage, order, branch_x, row_left, row_right):
    """Return the stage wires, each padded by a hairpin so that all have the same drawn length.

    A wire runs from its stage's output down to track a, along it to the hairpin's
    leg, over to track b and back up into the next stage's input. Its length is
    twice the depth of its deeper track plus the span from output to input plus
    twice the hairpin's reach, so the reach takes up what the span and the tracks
    leave. Each hairpin lies past the input or before the output, and of all the
    choices that fit, the one with the fewest tracks and then the least wire is kept.
    The first track of the last ring node runs on to branch_x, the Schmitt trigger's input.
    """
    ends = {net: (tech.snap(source * stage.pitch + stage.output_x), tech.snap(target * stage.pitch + stage.input_x))
            for net, source, target in links(order)}
    spans = {net: round(abs(end - start), 6) for net, (start, end) in ends.items()}
    terminals = [tech.snap(position * stage.pitch + x) for position in range(len(order))
                 for x in (stage.input_x, stage.output_x)]
    tapped = f"ring{order[0]}"

    # try every choice of sides and keep the settled plans whose legs fit
    plans = []
    for number, sides in enumerate(itertools.product(("beyond", "before"), repeat=len(ends))):
        plan = settle(ends, spans, dict(zip(ends, sides)), tapped, branch_x)
        if plan is None:
            continue
        legs = [hairpin(*ends[net], reach, plan["sides"][net]) for net, reach in plan["reaches"].items()]
        if all(row_left <= leg <= row_right and clear_of(leg, terminals + legs[:index] + legs[index + 1:])
               for index, leg in enumerate(legs)):
            plans.append(dict(plan, order=number))
    plan = best_plan(plans)

    # lay each wire's centre line
    routes = []
    for net, (start, end) in ends.items():
        leg = hairpin(start, end, plan["reaches"][net], plan["sides"][net])
        a, b = plan["assigned"][net, "a"], plan["assigned"][net, "b"]
        points = [(start, 0.0), (start, track_y(a)), (leg, track_y(a)), (leg, track_y(b)), (end, track_y(b)),
                  (end, 0.0)]
        routes.append(Route(net, points, (a, b), branch_x if net == tapped else None))
    lengths = {route.net: route.length for route in routes}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"stage wires differ in length: {lengths}")
    return sorted(routes, key=lambda route: route.net)


def draw_route(canvas, route):
    """Draw a stage wire, met2 down and across, met3 along the tracks, with a via at every turn."""
    points = route.points
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 == x2:
            low, high = sorted((y1, y2))
            top = high + VIA2_REACH if high < 0 else high
            box(canvas, "met2", x1 - WIRE / 2, low - VIA2_REACH, x1 + WIRE / 2, top)
        else:
            left, right = sorted((x1, x2))
            if route.branch is not None and y1 == points[1][1]:
                left, right = min(left, route.branch), max(right, route.branch)
            box(canvas, "met3", left - TRACK_END, y1 - TRACK_WIDTH / 2, right + TRACK_END, y1 + TRACK_WIDTH / 2)
    for x, y in points[1:-1]:
        via2(canvas, x, y)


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


def place_left(top, cells, stage, centres, edges, floor, ceiling):
    """Stack the Schmitt trigger over the supply strap, slide the buffer until no stubs clash, and return the plan."""
    schmitt = Column(SCHMITT_COLUMN, False, edges[1])
    buffer = Column(BUFFER_COLUMN, True, edges[0])

    # stack the Schmitt trigger just clear of the supply strap
    bottom = tech.snap(stage.supply[1] + SPACE - tech.rule("implant.enclosure"))
    if bottom + column_height(SCHMITT_COLUMN, cells) > ceiling:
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


def draw_filter_cells(layout, ring):
    """Draw the filter's resistor array, with the arguments that type out its schematic, and its capacitor."""
    array = ring["filter_resistor"]
    capacitor = ring["filter_capacitor"]
    return {
        "resistor": resistor_array(array["width"], array["length"], array["units"], {"RF": array["units"]},
                                   array["dummies"], layout=layout, name=FILTER_RESISTOR),
        "capacitor": mim_capacitor(layout, capacitor["w"], capacitor["l"], name="ring_vco_filter_mim"),
    }


def place_filter(top, cells, ring, stage, left):
    """Place the filter's capacitors from left and the resistor array under them, and wire the control net.

    Returns the capacitors' outlines, the resistor array's transform and the end of the VREF wire.
    """
    w, l = ring["filter_capacitor"]["w"], ring["filter_capacitor"]["l"]
    x1, y1, x2, y2 = outline(w, l)
    plate = top_pad(w, l)
    ground = bottom_pad(w, l)

    # set the capacitors' top plate pads on the control line
    outlines = []
    for index in range(ring["filter_capacitor"]["units"]):
        origin = db.DPoint(tech.snap(left - x1 + index * (x2 - x1 + FILTER_GAP)),
                           tech.snap(stage.control[0] - plate[1]))
        insert(top, cells["capacitor"], db.DCplxTrans(origin.x, origin.y))
        outlines.append(db.DBox(origin.x + x1, origin.y + y1, origin.x + x2, origin.y + y2))
    last = outlines[-1]

    # run the control line on through both top plate pads
    box(top, "met2", left - STAGE_GAP / 2, stage.control[0], last.left - x1 + plate[2], stage.control[1])

    # turn the resistor array on its side under the capacitors, its ends under the last top plate pad
    resistors = cells["resistor"]
    ends = {net: [pin for metal, pin in entries][0] for net, entries in pin_boxes(resistors).items()}
    turn = db.DCplxTrans(1.0, 90.0, False, 0.0, 0.0)
    x = tech.snap(last.left - x1 + plate[0] + RESISTOR_REACH - (turn * ends["RF_A"]).center().x)
    y = tech.snap(last.bottom - y1 + ground[3] + RESISTOR_RISE - (turn * resistors.dbbox()).bottom)
    trans = insert(top, resistors, db.DCplxTrans(x, y) * turn)
    vref, control = trans * ends["RF_A"], trans * ends["RF_B"]
    if vref.center().y > control.center().y:
        raise ValueError("the resistor array turned the wrong way, its VREF end above its control end")

    # rise from the control end to the last top plate pad
    box(top, "met2", control.left, control.bottom, control.right, stage.control[1])

    # drop from the VREF end and run out past the capacitors
    vref_y = tech.snap(vref.bottom - VREF_DROP)
    if vref_y - WIRE / 2 < last.bottom - y1 + ground[3] + SPACE:
        raise ValueError("the VREF wire runs into the capacitors' bottom plate pads")
    port = tech.snap(last.right + PLATE_CLEARANCE)
    box(top, "met2", vref.left, vref_y - WIRE / 2, vref.right, vref.top)
    box(top, "met2", vref.left, vref_y - WIRE / 2, port, vref_y + WIRE / 2)
    return outlines, trans, db.DPoint(port, vref_y)


def tie_to_ring(top, stage, stages, outlines, ring, resistors, trans, loop):
    """Tie every stage's ground strap, the capacitors' bottom plates and the resistor array's ring to the guard ring.

    loop is the outer edge of the guard ring's met1.
    """
    for position in range(stages):
        x = tech.snap(position * stage.pitch)
        box(top, "met1", x + stage.bar[0], stage.ground[0], x + stage.bar[1], loop.top)
    w, l = ring["filter_capacitor"]["w"], ring["filter_capacitor"]["l"]
    x1, y1, _, _ = outline(w, l)
    ground = bottom_pad(w, l)
    for extent in outlines:
        pad = db.DBox(extent.left - x1 + ground[0], extent.bottom - y1 + ground[1], extent.left - x1 + ground[2],
                      extent.bottom - y1 + ground[3])
        for x in (tech.snap(pad.left + GROUND_DROP), tech.snap(pad.right - GROUND_DROP)):
            box(top, "met2", x - WIRE, loop.bottom, x + WIRE, pad.bottom + SPACE)
            via1(top, x, tech.snap(loop.bottom + METAL_WIDTH / 2))
    array = ring_metal(resistors, trans)
    x = tech.snap(array.left + GROUND_DROP)
    box(top, "met1", x - BAR_WIDTH / 2, loop.bottom, x + BAR_WIDTH / 2, array.bottom + METAL_WIDTH)


def draw_trunks(top, plan, centres, routes, outer, loop):
    """Draw the left trunks over every via of their net, run the ports' trunks up to their pins on the top edge,
    and the supplies' down to pins on the bottom edge as well."""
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
        lower = outer.bottom if net in SUPPLIES else tech.snap(low - TRUNK_END)
        box(top, "met3", x - width / 2, lower, x + width / 2, upper)
        if net in PORTS:
            top.pin("met3", net, tech.snap(x - width / 2), tech.snap(upper - PORT_DEPTH), tech.snap(x + width / 2),
                    upper)

        # let the supplies leave at the bottom edge too, where the block meets the bandgap
        if net in SUPPLIES:
            top.pin("met3", net, tech.snap(x - width / 2), lower, tech.snap(x + width / 2),
                    tech.snap(lower + PORT_DEPTH))

    # land the VSS trunk on the guard ring
    x, y = centres["VSS"], tech.snap(loop.top - METAL_WIDTH / 2)
    box(top, "met2", x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)
    via2(top, x, y)
    box(top, "via", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)


def draw(sizes, layout=None, name="ring_vco"):
    """Draw the ring VCO from the block's sizes and return the drawing with its stage wires and parts."""
    ring = check_sizes(sizes)
    layout = layout or new_layout()
    stage = draw_stage(layout, ring)
    left_cells = draw_left_cells(layout, ring)
    filter_cells = draw_filter_cells(layout, ring)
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

    # place the filter beyond the last stage
    outlines, trans, vref = place_filter(top, filter_cells, ring, stage, tech.snap(row_right + STAGE_GAP / 2))

    # draw the outer guard ring
    band = ring_width()
    inner = db.DBox(min(column_box(buffer).left, channel_left), min(deepest, column_box(buffer).bottom,
                                                                    outlines[0].bottom),
                    vref.x + PORT_DEPTH, max(stage.top, column_box(schmitt).top, outlines[0].top))
    inner = inner.enlarged(RING_MARGIN, RING_MARGIN)
    outer = db.DBox(*(tech.snap(value) for value in (inner.left - band, inner.bottom - band, inner.right + band,
                                                     inner.top + band)))
    draw_ptap_ring(top, outer.left, outer.bottom, outer.right, outer.top, net="VSS", pin=True)
    loop = outer.enlarged(-tech.rule("implant.enclosure"), -tech.rule("implant.enclosure"))

    # tie the grounds to the ring
    tie_to_ring(top, stage, len(order), outlines, ring, filter_cells["resistor"], trans, loop)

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
        "filter resistor array": [trans * filter_cells["resistor"].dbbox()],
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


if __name__ == "__main__":
    sys.exit(main())
