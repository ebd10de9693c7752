"""Common-centroid PNP array"""

from latwick import technology as tech
from latwick.devices.pnp import (
    BASE_TAP_INSET,
    BASE_TAP_WIDTH,
    COLLECTOR_TAP_INSET,
    COLLECTOR_TAP_WIDTH,
    DEVICE,
    check_unit,
    pnp_unit,
    ring_name,
)
from latwick.drawing import open_canvas
from latwick.primitives.guard_rings import draw_ptap_ring, ring_width
from latwick.ring_list import ring_around

BASES = ("B", "VSS")
COLUMNS = 3
CENTRE = (1, 1)
BASE_STRAP_WIDTH = 0.5
EMITTER_STRAP_WIDTH = 0.5
PIN_LENGTH = 0.5


def default_name(unit):
    """Return the array's cell name for a unit, such as pnp_array_w0p68."""
    return f"pnp_array_{unit[:5].lower()}"


def positions():
    """Return the array's unit places as (column, row), the centre first."""
    places = [CENTRE]
    places += [(column, row) for row in range(COLUMNS) for column in range(COLUMNS) if (column, row) != CENTRE]
    return places


def check_arguments(unit, lone, base):
    """Return a unit's dimensions, failing on arguments no array can be drawn from."""
    dimensions = check_unit(unit)
    if lone < 0:
        raise ValueError(f"lone is {lone}, expected 0 or more units")
    if base not in BASES:
        raise ValueError(f"base {base!r} is neither of {', '.join(BASES)}")
    return dimensions


def draw_mesh(canvas, x, y, columns, rows, side):
    """Draw a p-tap guard ring around a block of units and merge it with their collector rings.

    The block's lower left unit sits at (x, y). Tap and li lines run along every
    unit edge, so the ring and the collector rings become one mesh.
    """
    band = ring_width()
    width, height = tech.snap(columns * side), tech.snap(rows * side)
    draw_ptap_ring(canvas, tech.snap(x - band), tech.snap(y - band), tech.snap(x + width + band),
                   tech.snap(y + height + band), net="VSS", pin=True)
    guard_tap = tech.snap(band - tech.rule("implant.enclosure"))
    inset = COLLECTOR_TAP_INSET
    for index in range(columns + 1):
        line = tech.snap(x + index * side)
        low = tech.snap(x - guard_tap) if index == 0 else tech.snap(line - inset)
        high = tech.snap(x + width + guard_tap) if index == columns else tech.snap(line + inset)
        for layer in ("tap", "li"):
            canvas.box(layer, low, tech.snap(y - guard_tap), high, tech.snap(y + height + guard_tap))
    for index in range(rows + 1):
        line = tech.snap(y + index * side)
        low = tech.snap(y - guard_tap) if index == 0 else tech.snap(line - inset)
        high = tech.snap(y + height + guard_tap) if index == rows else tech.snap(line + inset)
        for layer in ("tap", "li"):
            canvas.box(layer, tech.snap(x - guard_tap), low, tech.snap(x + width + guard_tap), high)


def tie_base(canvas, x, y, side, reach=None):
    """Join the base ring of the unit at (x, y) on met1 to the guard ring that lies reach um to its left."""
    band = ring_width()
    reach = band if reach is None else reach
    middle = tech.snap(y + side / 2)
    half = tech.snap(BASE_STRAP_WIDTH / 2)
    canvas.box("met1", tech.snap(x - reach + tech.rule("implant.enclosure")), middle - half,
               tech.snap(x + BASE_TAP_INSET + BASE_TAP_WIDTH), middle + half)


def pnp_array(unit, layout=None, name=None, lone=0, base="B"):
    """Return the top cell of a 3x3 common-centroid array of PNP units.

    The centre emitter is EC, the eight outer emitters are EO in parallel, every
    base is B or VSS, and every collector ring, the substrate and the outer p-tap
    guard ring are VSS. With lone units, the array is a matched set of its own
    below the top cell, and the lone units sit above it in a ring of their own
    with their emitters on E3.
    """
    side = check_arguments(unit, lone, base)["size"]
    name = name or default_name(unit)
    if not lone:
        return draw_array(layout, unit, name, base)

    # place the matched array below a top cell of its own, with its ports labelled again on top
    canvas = open_canvas(layout, name)
    layout = canvas.layout
    canvas.place(draw_array(layout, unit, f"{name}_matched", base))
    unit_cell = layout.cell(f"pnp_unit_{unit.lower()}")
    for port, box in array_pins(side).items():
        canvas.pin("met2", port, *box)

    # ring the lone units on their own, the ring sharing the array's upper side and width so that their cuts coincide
    span = tech.snap(COLUMNS * side)
    band = ring_width()
    width = tech.snap(lone * side)
    x = tech.snap((span - width) / 2)
    y = tech.snap(span + band)
    for index in range(lone):
        canvas.place(unit_cell, tech.snap(x + index * side), y)
    draw_ptap_ring(canvas, -band, span, tech.snap(span + band), tech.snap(y + side + band), net="VSS", pin=True)

    # bridge each collector ring to the ring's lower side on li
    guard_tap = tech.snap(band - tech.rule("implant.enclosure"))
    canvas.box("li", x, tech.snap(y - guard_tap), tech.snap(x + width),
               tech.snap(y + COLLECTOR_TAP_INSET + COLLECTOR_TAP_WIDTH))
    if base == "VSS":
        for index in range(lone):
            tie_base(canvas, tech.snap(x + index * side), y, side, tech.snap(x + index * side + band))

    # join the lone emitters on met2 and bring them out at the top
    half = tech.snap(EMITTER_STRAP_WIDTH / 2)
    middle = tech.snap(y + side / 2)
    first, last = tech.snap(x + side / 2), tech.snap(x + width - side / 2)
    top = tech.snap(y + side + band + PIN_LENGTH + 0.1)
    canvas.box("met2", first - half, middle - half, last + half, middle + half)
    centre = tech.snap(span / 2)
    canvas.box("met2", centre - half, middle - half, centre + half, top)
    canvas.pin("met2", "E3", centre - half, tech.snap(top - PIN_LENGTH), centre + half, top)
    return canvas.cell


def array_pins(side):
    """Return the met2 pin boxes of EO and EC on the array's left and right sides."""
    band = ring_width()
    span = tech.snap(COLUMNS * side)
    half = tech.snap(EMITTER_STRAP_WIDTH / 2)
    first = tech.snap(side / 2)
    outside = tech.snap(band + PIN_LENGTH + 0.1)
    return {
        "EO": (-outside, first - half, tech.snap(-outside + PIN_LENGTH), first + half),
        "EC": (tech.snap(span + outside - PIN_LENGTH), tech.snap(side - half), tech.snap(span + outside),
               tech.snap(side + half)),
    }


def draw_array(layout, unit, name, base):
    """Return a cell holding the 3x3 array in its mesh, marked as one matched set."""
    side = check_unit(unit)["size"]
    canvas = open_canvas(layout, name)
    canvas.mark_matched_set()
    layout = canvas.layout

    # draw or reuse the unit
    unit_name = f"pnp_unit_{unit.lower()}"
    unit_cell = layout.cell(unit_name) or pnp_unit(layout, unit, unit_name)
    span = tech.snap(COLUMNS * side)

    def centre(index):
        return tech.snap(index * side + side / 2)

    # place the units
    for column in range(COLUMNS):
        for row in range(COLUMNS):
            canvas.place(unit_cell, tech.snap(column * side), tech.snap(row * side))

    # draw the guard ring merged with the collector rings
    band = ring_width()
    draw_mesh(canvas, 0.0, 0.0, COLUMNS, COLUMNS, side)

    # join the bases on met1 across the collector rings
    reach = tech.snap(BASE_TAP_INSET + BASE_TAP_WIDTH)
    half = tech.snap(BASE_STRAP_WIDTH / 2)
    for index in range(1, COLUMNS):
        line = tech.snap(index * side)
        for other in range(COLUMNS):
            middle = centre(other)
            canvas.box("met1", tech.snap(line - reach), middle - half, tech.snap(line + reach), middle + half)
            canvas.box("met1", middle - half, tech.snap(line - reach), middle + half, tech.snap(line + reach))
    if base == "B":
        pin_x = tech.snap(side - PIN_LENGTH / 2)
        canvas.pin("met1", "B", pin_x, centre(0) - half, tech.snap(pin_x + PIN_LENGTH), centre(0) + half)
    else:
        for row in range(COLUMNS):
            tie_base(canvas, 0.0, tech.snap(row * side), side)

    # join the outer emitters on met2, leaving a gap on the right for EC
    half = tech.snap(EMITTER_STRAP_WIDTH / 2)
    first, middle, last = (centre(index) for index in range(COLUMNS))
    outside = tech.snap(band + PIN_LENGTH + 0.1)
    canvas.box("met2", -outside, first - half, last + half, first + half)
    canvas.box("met2", first - half, last - half, last + half, last + half)
    canvas.box("met2", first - half, first - half, first + half, last + half)
    canvas.box("met2", last - half, middle - half, last + half, last + half)
    canvas.pin("met2", "EO", *array_pins(side)["EO"])

    # bring the centre emitter out between the lower two rows
    canvas.box("met2", middle - half, tech.snap(side - half), middle + half, middle + half)
    canvas.box("met2", middle - half, tech.snap(side - half), tech.snap(span + outside), tech.snap(side + half))
    canvas.pin("met2", "EC", *array_pins(side)["EC"])
    return canvas.cell


def ports(lone=0, base="B"):
    """Return the array's ports in subcircuit order."""
    return ["EC", "EO"] + (["B"] if base == "B" else []) + (["E3"] if lone else []) + ["VSS"]


def pnp_array_netlist(name, unit, lone=0, base="B"):
    """Return the SPICE subcircuit the array is drawn to, one instance per unit."""
    check_arguments(unit, lone, base)
    device = DEVICE[unit]
    lines = [
        f"* {name}: generated by latwick.primitives.pnp_array",
        f".subckt {name} {' '.join(ports(lone, base))}",
    ]
    for index, place in enumerate(positions()):
        emitter = "EC" if place == CENTRE else "EO"
        lines.append(f"XQ{index} VSS {base} {emitter} {device}")
    for index in range(lone):
        lines.append(f"XQ{len(positions()) + index} VSS {base} E3 {device}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def unit_cell_name(unit):
    """Return the cell name of the array's unit, such as pnp_unit_w3p40l3p40."""
    return f"pnp_unit_{unit.lower()}"


def pnp_array_rings(name, unit, lone=0, base="B"):
    """Return the ring list of the array.

    Every unit holds its collector ring and its base ring, the 3x3 array lies in
    its guard ring and mesh, drawn in the matched cell, and the lone units lie in
    a ring of their own in the top cell.
    """
    netlist = pnp_array_netlist(name, unit, lone, base)
    count = len(positions())
    array = [f"XQ{index}" for index in range(count)]
    units = count + lone
    rings = [
        ring_around(ring_name(unit_cell_name(unit), "collector"), "ptap", "VSS", netlist, name, count=units),
        ring_around(ring_name(unit_cell_name(unit), "base"), "ntap", base, netlist, name, count=units),
        ring_around(f"{name}_matched" if lone else name, "ptap", "VSS", netlist, name, array),
    ]
    if lone:
        rings.append(ring_around(name, "ptap", "VSS", netlist, name, [f"XQ{count + index}" for index in range(lone)]))
    return rings
