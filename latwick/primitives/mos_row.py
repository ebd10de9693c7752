"""Rows of MOS fingers wired to metal buses"""

from dataclasses import dataclass, field

from latwick import technology as tech
from latwick.devices.mosfet import draw_finger
from latwick.primitives.guard_rings import TAP_WIDTH, draw_ntap_ring, draw_ptap_ring, ring_width

# Buses run on met2, the source and drain buses below a row and the gate buses above it
BUS_WIDTH = 0.3
BUS_PITCH = 0.6
BUS_GAP = 0.45
FINGER_SPACE = 0.27
COLUMN_WIDTH = 0.23
PAD_WIDTH = 0.26
PAD_HEIGHT = 0.32
VIA = 0.15

# Straps on met3 join the buses of one net in different rows
STRAP_WIDTH = 0.4
STRAP_PITCH = 0.7
STRAP_END = 0.1
VIA2 = 0.2
RAIL_END = 0.2
IMPLANT_ENCLOSURE = 0.125
RING_MARGIN = 0.6


@dataclass
class Slot:
    """One finger of a row: its source, drain and gate nets, the gate None for a dummy tied to its source."""

    source: str
    drain: str
    gate: str = None


@dataclass
class RowLayout:
    """What a drawn set of rows exposes to the cell around it."""

    fingers: list = field(default_factory=list)
    buses: dict = field(default_factory=dict)
    left: float = 0.0
    right: float = 0.0
    bottom: float = 0.0
    top: float = 0.0


def via_pad(canvas, x, y):
    """Draw a via from met1 to met2 centred at a point, with its met1 pad."""
    canvas.box("met1", tech.snap(x - PAD_WIDTH / 2), tech.snap(y - PAD_HEIGHT / 2), tech.snap(x + PAD_WIDTH / 2),
               tech.snap(y + PAD_HEIGHT / 2))
    canvas.box("via", tech.snap(x - VIA / 2), tech.snap(y - VIA / 2), tech.snap(x + VIA / 2), tech.snap(y + VIA / 2))


def column(canvas, x, y1, y2):
    """Draw a met1 column centred on x between two heights."""
    canvas.box("met1", tech.snap(x - COLUMN_WIDTH / 2), min(y1, y2), tech.snap(x + COLUMN_WIDTH / 2), max(y1, y2))


def draw_row(canvas, y, w, l, slots, below, above, result):
    """Draw one row of fingers at height y with its buses, and record them in result."""
    x = 0.0
    heads = None
    row_fingers = []
    for slot in slots:
        finger = draw_finger(canvas, x, y, w, l)
        row_fingers.append((finger, slot))
        heads = finger.head
        x = tech.snap(finger.right + FINGER_SPACE)
    right = row_fingers[-1][0].right

    # place the buses
    bus_y = {}
    for index, net in enumerate(below):
        top = tech.snap(y - BUS_GAP - index * BUS_PITCH)
        bus_y[net, "below"] = (tech.snap(top - BUS_WIDTH), top)
    for index, net in enumerate(above):
        bottom = tech.snap(heads[3] + BUS_GAP + index * BUS_PITCH)
        bus_y[net, "above"] = (bottom, tech.snap(bottom + BUS_WIDTH))

    # run each source and drain column down to its bus
    for finger, slot in row_fingers:
        for net, left in ((slot.source, finger.source_x), (slot.drain, finger.drain_x)):
            centre = tech.snap(left + 0.085)
            low, high = bus_y[net, "below"]
            middle = tech.snap((low + high) / 2)
            column(canvas, centre, middle, finger.column_bottom)
            via_pad(canvas, centre, middle)

        # run the gate up to its bus, or tie a dummy's gate to its source on li
        if slot.gate is None:
            head_left, head_bottom, head_right, head_top = finger.head
            canvas.box("li", finger.source_x, finger.column_top, tech.snap(finger.source_x + 0.17), head_bottom)
            canvas.box("li", finger.source_x, head_bottom, head_right, head_top)
        else:
            low, high = bus_y[slot.gate, "above"]
            middle = tech.snap((low + high) / 2)
            column(canvas, finger.gate_centre, finger.head[3], middle)
            via_pad(canvas, finger.gate_centre, middle)
        result.fingers.append((finger, slot))

    for (net, side), span in bus_y.items():
        result.buses.setdefault(net, []).append(span)
    bottom = min(low for low, _ in bus_y.values()) if bus_y else tech.snap(y - 0.2)
    top = max(high for _, high in bus_y.values()) if bus_y else heads[3]
    return right, bottom, top


def draw_rows(canvas, w, l, rows, kind, rail, pins):
    """Draw rows of fingers, one above the other, inside the guard ring of their kind, and return them.

    rows is a list of (slots, below, above). Each bus runs from the ring on the
    left to the straps on the right, a net with buses in more than one row gets a
    met3 strap, and the rail's buses reach the ring on both sides.
    """
    result = RowLayout()
    y = 0.0
    spans = []
    for slots, below, above in rows:
        row_bottom_shift = BUS_GAP + len(below) * BUS_PITCH
        row_y = tech.snap(y + row_bottom_shift)
        right, bottom, top = draw_row(canvas, row_y, w, l, slots, below, above, result)
        spans.append((row_y, right))
        y = tech.snap(top + BUS_GAP)
    right = max(right for _, right in spans)
    nets = sorted(net for net, bus in result.buses.items() if len(bus) > 1)

    # join the buses of each net in several rows by a met3 strap
    strap_x = {}
    for index, net in enumerate(nets):
        strap_x[net] = tech.snap(right + RING_MARGIN + index * STRAP_PITCH)
        low = min(bus[0] for bus in result.buses[net])
        high = max(bus[1] for bus in result.buses[net])
        canvas.box("met3", strap_x[net], tech.snap(low - STRAP_END), tech.snap(strap_x[net] + STRAP_WIDTH),
                   tech.snap(high + STRAP_END))
        for bus_low, bus_high in result.buses[net]:
            middle = tech.snap((bus_low + bus_high) / 2)
            left = tech.snap(strap_x[net] + (STRAP_WIDTH - VIA2) / 2)
            canvas.box("via2", left, tech.snap(middle - VIA2 / 2), tech.snap(left + VIA2), tech.snap(middle + VIA2 / 2))
    inner_right = tech.snap(right + RING_MARGIN + len(nets) * STRAP_PITCH) if nets else tech.snap(right + RING_MARGIN)

    # draw one implant window over each row
    implant = "nsdm" if kind == "nfet" else "psdm"
    for row_y, row_right in spans:
        canvas.box(implant, -IMPLANT_ENCLOSURE, tech.snap(row_y - IMPLANT_ENCLOSURE),
                   tech.snap(row_right + IMPLANT_ENCLOSURE), tech.snap(row_y + w + IMPLANT_ENCLOSURE))

    # draw the guard ring around rows, buses and straps
    all_bottom = min(bus[0] for buses in result.buses.values() for bus in buses)
    all_top = max(bus[1] for buses in result.buses.values() for bus in buses)
    band = ring_width()
    x1 = tech.snap(-RING_MARGIN - band)
    y1 = tech.snap(all_bottom - RING_MARGIN - band)
    x2 = tech.snap(inner_right + band)
    y2 = tech.snap(all_top + RING_MARGIN + band)
    if kind == "nfet":
        draw_ptap_ring(canvas, x1, y1, x2, y2, net=rail, pin=True)
    else:
        draw_ntap_ring(canvas, x1, y1, x2, y2, net=rail, pin=True)

    # run every bus from the ring's left side to its strap, the rail's to the right side too
    ring_left = tech.snap(x1 + IMPLANT_ENCLOSURE + TAP_WIDTH / 2)
    ring_right = tech.snap(x2 - IMPLANT_ENCLOSURE - TAP_WIDTH / 2)
    for net, buses in result.buses.items():
        for low, high in buses:
            start = tech.snap(ring_left - RAIL_END) if net == rail else tech.snap(-0.3)
            if net == rail:
                end = tech.snap(ring_right + RAIL_END)
            elif net in strap_x:
                end = tech.snap(strap_x[net] + STRAP_WIDTH)
            else:
                end = tech.snap(right + 0.3)
            canvas.box("met2", start, low, end, high)
            if net == rail:
                middle = tech.snap((low + high) / 2)
                via_pad(canvas, ring_left, middle)
                via_pad(canvas, ring_right, middle)
    result.left, result.bottom, result.right, result.top = x1, y1, x2, y2

    # label one bus of each port
    for net in pins:
        if net == rail or net not in result.buses:
            continue
        low, high = result.buses[net][0]
        canvas.pin("met2", net, tech.snap(-0.3), low, tech.snap(-0.3 + BUS_WIDTH), high)
    return result
