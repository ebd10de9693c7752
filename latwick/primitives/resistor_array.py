"""Common-centroid resistor array"""

import math

from latwick import technology as tech
from latwick.devices import resistor
from latwick.drawing import open_canvas
from latwick.primitives.guard_rings import draw_ptap_ring, ring_width

# Gap between the poly of neighbouring units, the kit's minimum (poly.2) under one shared URPM
UNIT_SPACE = 0.21

# Link tracks on met2 above and below the row, reached by met1 stubs from the heads
STUB_WIDTH = 0.26
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.3
TRACK_GAP = 0.3
TRACK_END = 0.2
VIA_SIZE = 0.15

# Clearance from the outermost poly or track to the inner edge of the guard ring
RING_CLEARANCE = 1.0
TRACK_CLEARANCE = 0.5


def default_name(width):
    """Return the cell name of an array of the given unit width."""
    return f"resistor_array_w{width:.2f}".replace(".", "p")


def check_arguments(width, unit_length, units, groups, dummies):
    """Raise ValueError on arguments no array can be drawn from."""
    resistor.device_name(width)
    if not groups:
        raise ValueError("an array needs at least one group")
    for group, count in groups.items():
        if count < 1:
            raise ValueError(f"group {group} has {count} units")
    if units != sum(groups.values()):
        raise ValueError(f"units is {units} but the groups hold {sum(groups.values())} units")
    if dummies < 0:
        raise ValueError(f"dummies is {dummies}")
    if unit_length <= 2 * resistor.SLOT_BORDER or not tech.on_grid(unit_length):
        raise ValueError(f"unit length {unit_length:g} um is too short or off the grid")


def mirrored_block(counts):
    """Return one palindromic block holding the given count of each group, spread evenly."""
    size = sum(counts.values())
    centre = (size - 1) / 2
    left, middle = [], []
    for order, (group, count) in enumerate(counts.items()):
        for index in range(count):
            ideal = (index + 0.5) * size / count - 0.5
            if abs(ideal - centre) < 1e-9:
                middle.append(group)
            elif ideal < centre:
                left.append((ideal, order, group))
    left.sort()
    half = [group for _, _, group in left]
    return half + middle + half[::-1]


def arrangement(groups):
    """Return the group of each active slot, left to right, with every group's centroid at the centre.

    The row is cut into as many equal blocks as the counts allow, each block a
    mirror image of itself, so that for two equal groups it reads ABBA ABBA.
    """
    total = sum(groups.values())
    common = 0
    for count in groups.values():
        common = math.gcd(common, count)
    for blocks in range(common, 0, -1):
        if common % blocks:
            continue
        counts = {group: count // blocks for group, count in groups.items()}
        odd = sum(count % 2 for count in counts.values())
        if odd <= (total // blocks) % 2:
            return mirrored_block(counts) * blocks
    raise ValueError(f"groups {groups} have no common-centroid arrangement in one row")


def chains(slots, groups, dummies):
    """Return the two end nodes of every active slot, chaining each group's units in series.

    A chain enters its first unit at the bottom head and alternates from there, so
    every link joins two heads on the same side of the row.
    """
    ends = {}
    for group, count in groups.items():
        members = [index for index, name in enumerate(slots) if name == group]
        for position, index in enumerate(members):
            first = f"{group}_A" if position == 0 else f"{group}_{position}"
            last = f"{group}_B" if position == count - 1 else f"{group}_{position + 1}"
            bottom, top = (first, last) if position % 2 == 0 else (last, first)
            ends[index + dummies] = {"bottom": bottom, "top": top}
    return ends


def assign_tracks(spans):
    """Give each net span (net, left, right) the innermost track it fits on and return net -> track."""
    tracks, assigned = [], {}
    for net, left, right in sorted(spans, key=lambda span: (span[1], span[2])):
        for index, end in enumerate(tracks):
            if end + TRACK_SPACE <= left:
                tracks[index] = right
                assigned[net] = index
                break
        else:
            assigned[net] = len(tracks)
            tracks.append(right)
    return assigned, len(tracks)


def resistor_array(width, unit_length, units, groups, dummies, layout=None, name=None):
    """Return the top cell of a one-row common-centroid res_xhigh_po array in a p-tap guard ring."""
    check_arguments(width, unit_length, units, groups, dummies)
    name = name or default_name(width)
    canvas = open_canvas(layout, name)
    canvas.mark_matched_set()
    layout = canvas.layout
    unit = resistor.resistor_segment(layout, width, unit_length, name=f"{name}_unit", implants=False)

    # place units
    slots = arrangement(groups)
    count = units + 2 * dummies
    pitch = tech.snap(width + UNIT_SPACE)
    head = resistor.HEAD_LENGTH
    for index in range(count):
        canvas.place(unit, tech.snap(index * pitch), 0.0)
    row_right = tech.snap((count - 1) * pitch + width)
    row_bottom, row_top = tech.snap(-head), tech.snap(unit_length + head)
    resistor.draw_implants(canvas, 0.0, row_bottom, row_right, row_top)

    # frame the ring
    band = ring_width()
    ring_left = tech.snap(-RING_CLEARANCE - band)
    ring_right = tech.snap(row_right + RING_CLEARANCE + band)
    ends = chains(slots, groups, dummies)
    centre = row_right / 2

    # plan tracks on each side
    plans = {}
    for side in ("bottom", "top"):
        spans = {}
        for index, nodes in ends.items():
            x = tech.snap(index * pitch + width / 2)
            net = nodes[side]
            left, right = spans.get(net, (x, x))[:2]
            spans[net] = (min(left, x), max(right, x))
        rows = []
        for net, (left, right) in spans.items():
            left, right = tech.snap(left - TRACK_END), tech.snap(right + TRACK_END)
            if net.endswith(("_A", "_B")):
                left, right = (ring_left, right) if left + right < 2 * centre else (left, ring_right)
            rows.append((net, left, right))
        assigned, track_count = assign_tracks(rows)
        plans[side] = (rows, assigned, track_count)

    # size the ring around the tracks
    track_pitch = tech.snap(TRACK_WIDTH + TRACK_SPACE)
    depth = {side: tech.snap(TRACK_GAP + plans[side][2] * track_pitch - TRACK_SPACE + TRACK_CLEARANCE)
             for side in plans}
    ring_bottom = tech.snap(row_bottom - max(RING_CLEARANCE, depth["bottom"]) - band)
    ring_top = tech.snap(row_top + max(RING_CLEARANCE, depth["top"]) + band)
    draw_ptap_ring(canvas, ring_left, ring_bottom, ring_right, ring_top, net="VSS", pin=True)

    # route links and ports
    via_enclosure = tech.rule("via.met_enclosure_one_direction")
    for side, (rows, assigned, _) in plans.items():
        sign = -1 if side == "bottom" else 1
        edge = row_bottom if side == "bottom" else row_top
        for net, left, right in rows:
            offset = TRACK_GAP + assigned[net] * track_pitch
            near = tech.snap(edge + sign * offset)
            far = tech.snap(edge + sign * (offset + TRACK_WIDTH))
            canvas.box("met2", left, near, right, far)
            middle = tech.snap((near + far) / 2)
            for index, nodes in ends.items():
                if nodes[side] != net:
                    continue
                x = tech.snap(index * pitch + width / 2)
                via_far = tech.snap(middle + sign * VIA_SIZE / 2)
                canvas.box("met1", tech.snap(x - STUB_WIDTH / 2), edge,
                           tech.snap(x + STUB_WIDTH / 2), tech.snap(via_far + sign * via_enclosure))
                canvas.box("via", tech.snap(x - VIA_SIZE / 2), tech.snap(middle - VIA_SIZE / 2),
                           tech.snap(x + VIA_SIZE / 2), tech.snap(middle + VIA_SIZE / 2))
            if net.endswith(("_A", "_B")):
                pin_left, pin_right = (left, tech.snap(left + band)) if left == ring_left else (tech.snap(right - band), right)
                canvas.pin("met2", net, pin_left, min(near, far), pin_right, max(near, far))

    # tie dummies to the ring
    metal_inner = tech.snap(ring_left + band - tech.rule("implant.enclosure"))
    metal_outer = tech.snap(ring_right - band + tech.rule("implant.enclosure"))
    for index in list(range(dummies)) + list(range(count - dummies, count)):
        x1 = tech.snap(index * pitch)
        x2 = tech.snap(x1 + width)
        for y1, y2 in ((row_bottom, 0.0), (unit_length, row_top)):
            if index < dummies:
                canvas.box("met1", metal_inner, y1, x2, y2)
            else:
                canvas.box("met1", x1, y1, metal_outer, y2)
    return canvas.cell


def resistor_array_netlist(name, width, unit_length, units, groups, dummies):
    """Return the SPICE subcircuit of an array, one line per unit and dummy, left to right."""
    check_arguments(width, unit_length, units, groups, dummies)
    device = resistor.device_name(width)
    length = f"{unit_length:g}"
    slots = arrangement(groups)
    ends = chains(slots, groups, dummies)
    ports = " ".join(f"{group}_{end}" for group in groups for end in ("A", "B"))
    lines = [
        f"* {name}: generated by latwick.primitives.resistor_array",
        f".subckt {name} {ports} VSS",
    ]
    for index in range(units + 2 * dummies):
        nodes = ends.get(index, {"bottom": "VSS", "top": "VSS"})
        lines.append(f"XR{index + 1} {nodes['bottom']} {nodes['top']} VSS {device} l={length}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
