"""Bandgap layout"""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from latwick import technology as tech
from latwick.build import draw_cell
from latwick.catalog import BLOCK_SIZES, PRIMITIVE_CELLS, bandgap_cells
from latwick.devices.mim import mim_capacitor, outline
from latwick.drawing import Canvas, new_layout
from latwick.layout import command_line, read_sizes, save
from latwick.primitives.transistor import transistor

# Channel between the two columns, met3 trunks running up and met2 stubs across
CLEARANCE = 1.0
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 0.8
SUPPLY_WIDTH = 2.0
SUPPLY_GAP = 0.5
VIA2 = 0.2
VIA2_SPACE = 0.2
VIA2_REACH = 0.185
VIA1 = 0.15
CORNER = 0.41
STUB_SPACE = 0.14
TRUNK_END = 0.3

# Strip below and gap above the row of PNPs and capacitors, one met2 track a net
LEVEL_PITCH = 0.8
LEVEL_WIDTH = 0.4
LEVEL_OFFSET = 0.8
DROP_WIDTH = 0.6
DROP_GAP = 1.0
CAPACITOR_GAP = 2.0
CELL_GAP = 2.0

# A resistor array pin further than this from the array's channel side is at its far end
FAR_END = 5.0

# The right column may slide up by whole grid steps until no two stubs of different nets touch
SLIDE_STEPS = 400

# Channel order, left to right. Nets that only the left column uses sit left and
# those that only the right column uses mostly sit right, so that the stubs of the
# two sides meet on few nets. At 10 kHz the gate line follows the supply through C1,
# and every fF from it to a net that does not, such as bias or VSS, unbalances the
# amplifier, so the gate trunk runs between the load node and VDD, which both follow
# the supply. VREF keeps VSS and the quiet bias line beside it, away from VDD.
TRUNKS = ["r1_bottom", "emitter3", "emitter1", "r1_top", "VSS", "VREF", "bias", "tail", "startup", "load", "gate",
          "VDD"]
SUPPLIES = ("VSS", "VDD")
PORTS = ("VDD", "VREF", "VSS")

# Each cell's pins and the bandgap nets that they carry
PIN_NETS = {
    "resistor_array_bandgap": {"R1_A": "r1_top", "R1_B": "r1_bottom", "R2_A": "VREF", "R2_B": "emitter3",
                               "R3_A": "VREF", "R3_B": "VSS", "VSS": "VSS"},
    "pnp_array_bandgap": {"EO": "r1_bottom", "VSS": "VSS"},
    "mirror_pfet_bandgap": {"G": "gate", "D1": "emitter1", "D2": "r1_top", "D3": "VREF", "D4": "bias", "VDD": "VDD"},
    "mirror_pfet_load": {"G": "load", "D1": "load", "D2": "gate", "VDD": "VDD"},
    "pair_w10_l3": {"DA": "load", "DB": "gate", "GA": "r1_top", "GB": "emitter1", "S": "tail", "VSS": "VSS"},
    "mirror_nfet_l2": {"G": "bias", "D1": "bias", "D2": "tail", "VSS": "VSS"},
    "bandgap_m5": {"startup": "startup", "VREF": "VREF", "VDD": "VDD"},
    "bandgap_m6": {"gate": "gate", "startup": "startup", "VSS": "VSS"},
    "bandgap_m7": {"startup": "startup", "bias": "bias", "VSS": "VSS"},
}

# The right column from the bottom up, M6 among the cells on the gate line to keep its trunk short
RIGHT_COLUMN = ["bandgap_m7", "mirror_nfet_l2", "pair_w10_l3", "bandgap_m6", "mirror_pfet_load",
                "mirror_pfet_bandgap", "bandgap_m5"]

# Capacitors in the row beside the PNP array, nearest first: top net, bottom net
CAPACITORS = [("C1", "gate", "VDD"), ("C2_1", "VREF", "VSS"), ("C2_2", "VREF", "VSS")]


@dataclass
class Stub:
    """One met2 wire from a pin to its net's trunk, or to a riser off the channel, with the via that lands it."""

    net: str
    box: db.DBox
    via: db.DPoint
    on_trunk: bool = True


@dataclass
class Plan:
    """Every wire of the channel, by side."""

    left: list = field(default_factory=list)
    right: list = field(default_factory=list)


def pin_boxes(cell):
    """Return {label: [(metal, box)]} of the pins drawn in a cell's own top level, in its coordinates.

    A label with no pin shape under it names a net and is no port, so it is left out.
    """
    layout = cell.layout()
    found = {}
    for metal in ("met1", "met2", "met3"):
        labels = cell.shapes(layout.layer(*tech.LAYERS[f"{metal}_label"]))
        boxes = [shape.dbox for shape in cell.shapes(layout.layer(*tech.LAYERS[f"{metal}_pin"])).each()]
        for shape in labels.each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            inside = [box for box in boxes if box.contains(point)]
            if not inside:
                continue
            if len(inside) > 1:
                raise RuntimeError(f"label {shape.dtext.string} of {cell.name} sits on {len(inside)} pin shapes")
            found.setdefault(shape.dtext.string, []).append((metal, inside[0]))
    return found


def place(top, cell, edge, bottom, flipped):
    """Place a cell with its left edge, or its right edge when flipped, at edge and its bottom at bottom."""
    box = cell.dbbox()
    if flipped:
        trans = db.DCplxTrans(1.0, 180.0, True, tech.snap(edge + box.left), tech.snap(bottom - box.bottom))
    else:
        trans = db.DCplxTrans(1.0, 0.0, False, tech.snap(edge - box.left), tech.snap(bottom - box.bottom))
    top.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def snapped(box):
    return db.DBox(tech.snap(box.left), tech.snap(box.bottom), tech.snap(box.right), tech.snap(box.top))


def trunk_positions(left):
    """Return the centre x of every trunk and the channel's right edge, from the channel's left edge."""
    x = tech.snap(left + CLEARANCE)
    centres = {}
    for net in TRUNKS:
        width = SUPPLY_WIDTH if net in SUPPLIES else TRUNK_WIDTH
        gap = SUPPLY_GAP if net in SUPPLIES else TRUNK_PITCH - TRUNK_WIDTH
        centres[net] = tech.snap(x + width / 2)
        x = tech.snap(x + width + gap)
    return centres, tech.snap(x - (TRUNK_PITCH - TRUNK_WIDTH) + CLEARANCE)


def stub_to(net, box, centres, side):
    """Return the stub that runs from a pin box across the channel to its net's trunk."""
    x = centres[net]
    middle = tech.snap((box.bottom + box.top) / 2)
    if side == "left":
        span = db.DBox(box.left, box.bottom, tech.snap(x + VIA2_REACH), box.top)
    else:
        span = db.DBox(tech.snap(x - VIA2_REACH), box.bottom, box.right, box.top)
    return Stub(net, snapped(span), db.DPoint(x, middle))


def corner_stub(net, box, centres, side):
    """Return the stub from a ring's corner, lifted from met1 to met2 at the corner's centre."""
    return stub_to(net, box, centres, side)


def conflicts(plan):
    """Return the pairs of stubs that lie closer than the met2 spacing without joining.

    Stubs of one net may overlap and merge, but DRC knows no nets, so two stubs
    that come close without touching clash even on one net, as do two of their
    vias on one trunk.
    """
    clashes = []
    stubs = plan.left + plan.right
    space = STUB_SPACE - 1e-6
    for index, first in enumerate(stubs):
        grown = first.box.enlarged(space, space)
        for second in stubs[index + 1:]:
            if not grown.overlaps(second.box):
                continue
            if first.net != second.net or not first.box.overlaps(second.box):
                clashes.append((first, second))
            elif first.via != second.via and first.via.distance(second.via) < VIA2 + VIA2_SPACE - 1e-6:
                clashes.append((first, second))
    return clashes


def via(canvas, layer, point, size):
    half = tech.snap(size / 2)
    canvas.box(layer, tech.snap(point.x - half), tech.snap(point.y - half), tech.snap(point.x + half),
               tech.snap(point.y + half))


def draw_cells(layout, sizes):
    """Draw every cell that the bandgap places and return them by name."""
    startup = sizes["bandgap"]["startup"]
    entries = {**PRIMITIVE_CELLS, **bandgap_cells(sizes)}
    cells = {name: draw_cell(name, layout, entries) for name in
             ("resistor_array_bandgap", "pnp_array_bandgap", "mirror_pfet_bandgap", "mirror_pfet_load",
              "pair_w10_l3", "mirror_nfet_l2")}
    cells["bandgap_m5"] = transistor(startup["pull_up"]["w"], startup["pull_up"]["l"], "pfet", "VDD", "startup",
                                     "VREF", layout=layout, name="bandgap_m5")
    cells["bandgap_m6"] = transistor(startup["switch"]["w"], startup["switch"]["l"], "nfet", "VSS", "gate",
                                     "startup", layout=layout, name="bandgap_m6")
    cells["bandgap_m7"] = transistor(startup["release"]["w"], startup["release"]["l"], "nfet", "VSS", "startup",
                                     "bias", layout=layout, name="bandgap_m7")
    return cells


def check_capacitors(sizes):
    """Return the one capacitor size that C1 and C2 share."""
    core = sizes["bandgap"]
    sizes_used = {(core[part]["w"], core[part]["l"]) for part in ("compensation", "decoupling")}
    if len(sizes_used) != 1:
        raise ValueError(f"C1 and C2 units differ in size ({sorted(sizes_used)}), which this floorplan does not hold")
    if core["compensation"]["units"] != 1 or core["decoupling"]["units"] != len(CAPACITORS) - 1:
        raise ValueError("the floorplan holds one C1 unit and two C2 units")
    return sizes_used.pop()


def bandgap(sizes, layout=None, name="bandgap"):
    """Return the bandgap's top cell, drawn from the block's sizes."""
    layout = layout or new_layout()
    w, l = check_capacitors(sizes)
    cells = draw_cells(layout, sizes)
    capacitor = mim_capacitor(layout, w, l, name="bandgap_mim")
    top = Canvas(layout, name)
    centres, channel_right = trunk_positions(0.0)
    plan = Plan()
    risers = []

    # lay out the left row, the PNP array against the channel and the capacitors beyond it
    pnp = cells["pnp_array_bandgap"]
    x1, y1, x2, y2 = outline(w, l)
    strip = tech.snap(LEVEL_OFFSET + 3 * LEVEL_PITCH)
    row_bottom = strip
    row_top = tech.snap(row_bottom + max(pnp.dbbox().height(), y2 - y1))
    pnp_trans = place(top, pnp, 0.0, row_bottom, flipped=True)
    pnp_left = tech.snap(-pnp.dbbox().width())
    emitter_drop = tech.snap(pnp_left - DROP_GAP)
    capacitor_right = tech.snap(emitter_drop - CAPACITOR_GAP)
    capacitor_places = []
    for label, top_net, bottom_net in CAPACITORS:
        origin = db.DPoint(tech.snap(capacitor_right - x2), tech.snap(row_bottom - y1))
        top.cell.insert(db.DCellInstArray(capacitor.cell_index(), db.DCplxTrans(origin.x, origin.y)))
        capacitor_places.append((origin, top_net, bottom_net))
        capacitor_right = tech.snap(origin.x + x1 - CAPACITOR_GAP)

    # find the resistor array's pins at its far end, which a straight stub would carry over the near ones
    resistors = cells["resistor_array_bandgap"]
    outline_left = resistors.dbbox().left
    far_pins = [(PIN_NETS["resistor_array_bandgap"][label], box)
                for label, entries in pin_boxes(resistors).items() for metal, box in entries
                if box.left > outline_left + FAR_END]
    far_pins.sort(key=lambda pin: pin[1].bottom)

    # pick a met2 level in the strip below and the gap above the row for each net
    below = {"emitter1": 0, "VDD": 1, "VSS": 2}
    above = {"VREF": 0, "emitter3": 1, "gate": 2}
    for net, _ in far_pins:
        above.setdefault(net, len(above))

    def strip_level(net):
        return tech.snap(row_bottom - LEVEL_OFFSET - below[net] * LEVEL_PITCH)

    def gap_level(net):
        return tech.snap(row_top + LEVEL_OFFSET + above[net] * LEVEL_PITCH)

    def level_track(net, x, y):
        half = tech.snap(LEVEL_WIDTH / 2)
        plan.left.append(stub_to(net, db.DBox(tech.snap(x - VIA2_REACH), y - half, x, y + half), centres, "left"))
        risers.append(db.DPoint(x, y))

    # bring the capacitor plates down and up to their levels on met3
    for origin, top_net, bottom_net in capacitor_places:
        middle = tech.snap(origin.x + w / 2)
        low = strip_level(bottom_net)
        top.box("met3", tech.snap(middle - DROP_WIDTH / 2), tech.snap(low - DROP_WIDTH / 2),
                tech.snap(middle + DROP_WIDTH / 2), tech.snap(origin.y + y1))
        level_track(bottom_net, middle, low)
        high = gap_level(top_net)
        top.box("met3", tech.snap(middle - DROP_WIDTH / 2), tech.snap(origin.y + y2),
                tech.snap(middle + DROP_WIDTH / 2), tech.snap(high + DROP_WIDTH / 2))
        level_track(top_net, middle, high)

    # bring EC down beside the array and E3 up above it
    pins = {label: [(metal, pnp_trans * box) for metal, box in entries] for label, entries in pin_boxes(pnp).items()}
    (_, ec), = pins["EC"]
    ec_middle = tech.snap((ec.bottom + ec.top) / 2)
    half = tech.snap(ec.height() / 2)
    top.box("met2", tech.snap(emitter_drop - VIA2_REACH), tech.snap(ec_middle - half), tech.snap(ec.right),
            tech.snap(ec_middle + half))
    via(top, "via2", db.DPoint(emitter_drop, ec_middle), VIA2)
    low = strip_level("emitter1")
    top.box("met3", tech.snap(emitter_drop - TRUNK_WIDTH / 2), tech.snap(low - TRUNK_WIDTH / 2),
            tech.snap(emitter_drop + TRUNK_WIDTH / 2), tech.snap(ec_middle + TRUNK_WIDTH / 2))
    level_track("emitter1", emitter_drop, low)
    (_, e3), = pins["E3"]
    e3_middle = tech.snap((e3.left + e3.right) / 2)
    e3_point = db.DPoint(e3_middle, tech.snap((e3.bottom + e3.top) / 2))
    via(top, "via2", e3_point, VIA2)
    high = gap_level("emitter3")
    top.box("met3", tech.snap(e3_middle - TRUNK_WIDTH / 2), tech.snap(e3_point.y - TRUNK_WIDTH / 2),
            tech.snap(e3_middle + TRUNK_WIDTH / 2), tech.snap(high + TRUNK_WIDTH / 2))
    level_track("emitter3", e3_middle, high)

    # stub the array's EO and ring across the channel
    for label in ("EO", "VSS"):
        for metal, box in pins[label]:
            plan.left.append(stub_to(PIN_NETS["pnp_array_bandgap"][label], box, centres, "left"))

    # lay the resistor array above the gap, its pins facing the channel
    resistor_bottom = tech.snap(max(gap_level(net) for net in above) + LEVEL_OFFSET)
    trans = place(top, resistors, 0.0, resistor_bottom, flipped=True)
    left_top = tech.snap(resistor_bottom + resistors.dbbox().height())
    for label, entries in pin_boxes(resistors).items():
        for metal, box in entries:
            if box.left <= outline_left + FAR_END:
                plan.left.append(stub_to(PIN_NETS["resistor_array_bandgap"][label], trans * box, centres, "left"))

    # A single-row array has pins at both ends. Each far pin steps out past the array's
    # end to a riser of its own, which drops on met3 to its net's level in the gap.
    for order, (net, box) in enumerate(far_pins):
        pin = trans * box
        x = tech.snap(pin.left - (order + 1) * LEVEL_PITCH)
        middle = tech.snap((pin.bottom + pin.top) / 2)
        plan.left.append(Stub(net, snapped(db.DBox(tech.snap(x - VIA2_REACH), pin.bottom, pin.right, pin.top)),
                              db.DPoint(x, middle), on_trunk=False))
        level = gap_level(net)
        top.box("met3", tech.snap(x - TRUNK_WIDTH / 2), tech.snap(level - TRUNK_WIDTH / 2),
                tech.snap(x + TRUNK_WIDTH / 2), tech.snap(middle + TRUNK_WIDTH / 2))
        level_track(net, x, level)

    # stack the right column, sliding it up until no stub of one net touches another's
    right_edge = tech.snap(channel_right)
    for step in range(SLIDE_STEPS + 1):
        plan.right = []
        y = tech.snap(step * tech.GRID)
        placements = []
        for cell_name in RIGHT_COLUMN:
            cell = cells[cell_name]
            box = cell.dbbox()
            trans = db.DCplxTrans(1.0, 0.0, False, tech.snap(right_edge - box.left), tech.snap(y - box.bottom))
            placements.append((cell, trans))
            for label, entries in pin_boxes(cell).items():
                for metal, pin in entries:
                    plan.right.append(stub_to(PIN_NETS[cell_name][label], trans * pin, centres, "right"))
            y = tech.snap(y + box.height() + CELL_GAP)
        if not conflicts(plan):
            break
    else:
        raise RuntimeError(f"no slide of the right column up to {SLIDE_STEPS} grid steps clears the channel")
    for cell, trans in placements:
        top.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
    right_top = y

    # draw the stubs, lifting a ring corner from met1 to met2
    for stub in plan.left + plan.right:
        top.box("met2", stub.box.left, stub.box.bottom, stub.box.right, stub.box.top)
        via(top, "via2", stub.via, VIA2)
    for point in risers:
        via(top, "via2", point, VIA2)
    for stub in plan.left + plan.right:
        if stub.net in SUPPLIES and abs(stub.box.height() - CORNER) < 1e-6:
            if abs(stub.box.left - stub.via.x) > abs(stub.box.right - stub.via.x):
                inner = tech.snap(stub.box.left + CORNER / 2)
            else:
                inner = tech.snap(stub.box.right - CORNER / 2)
            via(top, "via", db.DPoint(inner, tech.snap((stub.box.bottom + stub.box.top) / 2)), VIA1)

    # draw the trunks over every via of their net
    spans = {}
    for stub in plan.left + plan.right:
        if not stub.on_trunk:
            continue
        low, high = spans.get(stub.net, (stub.via.y, stub.via.y))
        spans[stub.net] = (min(low, stub.via.y), max(high, stub.via.y))
    top_edge = tech.snap(max(left_top, right_top))
    for net, (low, high) in spans.items():
        width = SUPPLY_WIDTH if net in SUPPLIES else TRUNK_WIDTH
        x = centres[net]
        upper = top_edge if net in PORTS else tech.snap(high + TRUNK_END)
        top.box("met3", tech.snap(x - width / 2), tech.snap(low - TRUNK_END), tech.snap(x + width / 2), upper)
        if net in PORTS:
            top.pin("met3", net, tech.snap(x - width / 2), tech.snap(upper - 1.0), tech.snap(x + width / 2), upper)
    return top.cell


def write(directory, sizes_path=BLOCK_SIZES):
    """Draw the bandgap from a sizes file into directory/bandgap.gds and return the path."""
    layout = new_layout()
    bandgap(read_sizes(sizes_path), layout)
    return save(layout, "bandgap", directory)


def main(argv=None):
    options = command_line("Draw the bandgap's layout from the block's sizes.", argv)
    print(f"wrote {write(options.directory, options.sizes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
