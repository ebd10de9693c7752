"""Ring VCO stage"""

from dataclasses import dataclass

import klayout.db as db

from latwick import technology as tech
from latwick.devices.mim import bottom_pad, mim_capacitor, outline, top_pad
from latwick.drawing import Canvas
from latwick.primitives.guard_rings import METAL_WIDTH
from latwick.primitives.transistor import transistor
from latwick.layout.ring_vco.dimensions import (
    BAR_WIDTH, CONTROL_WIDTH, RING_GAP, SPACE, STAGE_GAP, SUPPLY_WIDTH, TRACK_TOP, WELL_GAP, WIRE,
)
from latwick.layout.ring_vco.geometry import (
    box, buses, insert, met2_shapes, metal_box, ring_metal, snap_even, turned, via1,
)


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


def supply_strap():
    """Return the bottom and top of the stage's supply strap."""
    return tech.snap(TRACK_TOP - SUPPLY_WIDTH / 2), tech.snap(TRACK_TOP + SUPPLY_WIDTH / 2)


def draw_stage(layout, ring, least_top=0.0, name="ring_vco_stage"):
    """Draw one starved stage with its load and return it with the places that its wiring meets.

    The load's top reaches at least least_top, so that the column beside the stages fits under it.
    """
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

    # hang the load upside down over the switches, its ground pad clear of the control line, its top
    # plate pad clear of the switches' buses and its top at least at least_top
    x1, y1, x2, y2 = outline(load_w, load_l)
    pad = bottom_pad(load_w, load_l)
    plate = top_pad(load_w, load_l)
    drains = min(mn_buses["output"].bottom, mp_buses["output"].bottom)
    others = max(shape.top for cell, trans in ((pull_down, mn), (pull_up, mp)) for shape in met2_shapes(cell, trans)
                 if shape.top < drains)
    control_bottom = tech.snap(max((ms * metal_box(starving)).top + SPACE,
                                   others + plate[3] - pad[3] - CONTROL_WIDTH,
                                   least_top + y1 - pad[3] - SPACE - CONTROL_WIDTH))
    control = (control_bottom, tech.snap(control_bottom + CONTROL_WIDTH))
    origin_y = tech.snap(control[1] + SPACE + pad[3])
    insert(canvas, load, db.DCplxTrans(1.0, 0.0, True, tech.snap(-x1), origin_y))
    ground = (tech.snap(origin_y - pad[3]), tech.snap(origin_y - pad[1]))
    plate_box = db.DBox(-x1 + plate[0], origin_y - plate[3], -x1 + plate[2], origin_y - plate[1])
    load_box = db.DBox(0.0, tech.snap(origin_y - y2), tech.snap(x2 - x1), tech.snap(origin_y - y1))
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
    supply = supply_strap()
    box(canvas, "met1", left, supply[0], right, supply[1])
    mp_ring = ring_metal(pull_up, mp)
    tab = tech.snap(mp_ring.center().x)
    box(canvas, "met1", tab - BAR_WIDTH / 2, supply[0], tab + BAR_WIDTH / 2, mp_ring.bottom + METAL_WIDTH)
    parts = {"load": load_box, "starving": ms_box, "switches": mn_box + mp_box}
    return Stage(canvas.cell, pitch, input_x, output_x, control, ground, supply, bar, load_box.top, parts)
