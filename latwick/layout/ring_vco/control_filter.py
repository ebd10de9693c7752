"""Control filter of the ring VCO"""

from dataclasses import dataclass

import klayout.db as db

from latwick import technology as tech
from latwick.design.netlists import FILTER_RESISTOR
from latwick.drawing import Canvas
from latwick.devices.mim import bottom_pad, mim_capacitor, outline, top_pad
from latwick.layout.bandgap import pin_boxes
from latwick.primitives.resistor_array import resistor_array
from latwick.layout.ring_vco.dimensions import (
    CONTROL_WIDTH, FILTER_GAP, PLATE_CLEARANCE, RESISTOR_REACH, RESISTOR_RISE, SPACE, VREF_DROP, WIRE,
)
from latwick.layout.ring_vco.geometry import box, insert


def draw_filter_cells(layout, ring):
    """Draw the filter's resistor array, with the arguments that type out its schematic, and its capacitor."""
    array = ring["filter_resistor"]
    capacitor = ring["filter_capacitor"]
    return {
        "resistor": resistor_array(array["width"], array["length"], array["units"], {"RF": array["units"]},
                                   array["dummies"], layout=layout, name=FILTER_RESISTOR),
        "capacitor": mim_capacitor(layout, capacitor["w"], capacitor["l"], name="ring_vco_filter_mim"),
    }


@dataclass
class Filter:
    """The control filter drawn as a cell of its own, in that cell's um.

    The control line runs along y = 0 to CONTROL_WIDTH, and the capacitors hang
    below it from their top plate pads, over the resistor array. A capacitor on
    the filter's VREF end has its top plate pad cut from the control line.
    """

    cell: object
    outlines: list
    grounds: list
    resistors: object
    resistor_trans: object
    vref: db.DPoint
    control_right: float


def draw_filter(layout, ring, name="ring_vco_filter"):
    """Draw the filter's capacitors and the resistor array under them, wire the control net, and return them.

    The VREF wire leaves the resistor array's VREF end and runs out past the capacitors. It also
    runs back under them and up past the first capacitor to its top plate pad, when that
    capacitor stands on the VREF end.
    """
    cells = draw_filter_cells(layout, ring)
    canvas = Canvas(layout, name)
    w, l = ring["filter_capacitor"]["w"], ring["filter_capacitor"]["l"]
    x1, y1, x2, y2 = outline(w, l)
    plate = top_pad(w, l)
    ground = bottom_pad(w, l)

    # hang the capacitors from their top plate pads on the control line
    outlines, grounds = [], []
    for index in range(ring["filter_capacitor"]["units"]):
        origin = db.DPoint(tech.snap(-x1 + index * (x2 - x1 + FILTER_GAP)), tech.snap(-plate[1]))
        insert(canvas, cells["capacitor"], db.DCplxTrans(origin.x, origin.y))
        outlines.append(db.DBox(origin.x + x1, origin.y + y1, origin.x + x2, origin.y + y2))
        grounds.append(db.DBox(origin.x + ground[0], origin.y + ground[1], origin.x + ground[2], origin.y + ground[3]))
    last = outlines[-1]

    # run the control line through the top plate pads of the control end's capacitors
    inputs = ring["filter_capacitor"]["input_units"]
    control_left = tech.snap(outlines[inputs].left - x1 + plate[0])
    control_right = tech.snap(last.left - x1 + plate[2])
    box(canvas, "met2", control_left, 0.0, control_right, CONTROL_WIDTH)

    # turn the resistor array on its side under the capacitors, its ends under the last top plate pad
    resistors = cells["resistor"]
    ends = {net: [pin for metal, pin in entries][0] for net, entries in pin_boxes(resistors).items()}
    turn = db.DCplxTrans(1.0, 90.0, False, 0.0, 0.0)
    x = tech.snap(last.left - x1 + plate[0] + RESISTOR_REACH - (turn * ends["RF_A"]).center().x)
    y = tech.snap(last.bottom - y1 + ground[3] + RESISTOR_RISE - (turn * resistors.dbbox()).bottom)
    trans = insert(canvas, resistors, db.DCplxTrans(x, y) * turn)
    vref, control = trans * ends["RF_A"], trans * ends["RF_B"]
    if vref.center().y > control.center().y:
        raise ValueError("the resistor array turned the wrong way, its VREF end above its control end")

    # rise from the control end to the last top plate pad
    box(canvas, "met2", control.left, control.bottom, control.right, CONTROL_WIDTH)

    # drop from the VREF end and run out past the capacitors
    vref_y = tech.snap(vref.bottom - VREF_DROP)
    if vref_y - WIRE / 2 < last.bottom - y1 + ground[3] + SPACE:
        raise ValueError("the VREF wire runs into the capacitors' bottom plate pads")
    port = tech.snap(last.right + PLATE_CLEARANCE)
    box(canvas, "met2", vref.left, vref_y - WIRE / 2, vref.right, vref.top)
    box(canvas, "met2", vref.left, vref_y - WIRE / 2, port, vref_y + WIRE / 2)

    # run back under the capacitors and up past the first to its top plate pad
    if inputs:
        first = outlines[0]
        riser = tech.snap(first.left - SPACE - WIRE)
        pad_right = tech.snap(first.left - x1 + plate[2])
        box(canvas, "met2", riser, vref_y - WIRE / 2, vref.right, vref_y + WIRE / 2)
        box(canvas, "met2", riser, vref_y - WIRE / 2, tech.snap(riser + WIRE), CONTROL_WIDTH)
        box(canvas, "met2", riser, 0.0, pad_right, CONTROL_WIDTH)
    return Filter(canvas.cell, outlines, grounds, resistors, trans, db.DPoint(port, vref_y), control_right)
