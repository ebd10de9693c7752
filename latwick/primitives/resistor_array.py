"""Common-centroid resistor array"""

import math
from dataclasses import dataclass

from latwick import technology as tech
from latwick.devices import resistor
from latwick.drawing import open_canvas
from latwick.primitives.guard_rings import draw_ptap_ring, ring_width
from latwick.ring_list import ring_around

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


def check_arguments(width, unit_length, units, groups, dummies, rows=1):
    """Raise ValueError on arguments no array can be drawn from."""
    resistor.device_name(width)
    if not groups:
        raise ValueError("an array needs at least one group")
    if rows not in (1, 2):
        raise ValueError(f"rows is {rows}, where an array has one row or two")
    for group, count in groups.items():
        if count < 1:
            raise ValueError(f"group {group} has {count} units")
        if count % rows:
            raise ValueError(f"group {group} of {count} units does not split evenly into {rows} rows")
    if units != sum(groups.values()):
        raise ValueError(f"units is {units} but the groups hold {sum(groups.values())} units")
    if dummies < 0:
        raise ValueError(f"dummies is {dummies}")
    if unit_length <= 2 * resistor.SLOT_BORDER or not tech.on_grid(unit_length):
        raise ValueError(f"unit length {unit_length:g} um is too short or off the grid")


def row_counts(groups, rows):
    """Return the count of each group in one row."""
    return {group: count // rows for group, count in groups.items()}


def snap_up(value):
    """Round a length in um up to the manufacturing grid."""
    return tech.snap(math.ceil(value / tech.GRID - 1e-6) * tech.GRID)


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


def chains(slots, groups, dummies, rows=1):
    """Return the two end nodes of every active slot of each row, chaining each group's units in series.

    Within a row a chain alternates between bottom and top heads, so every link
    joins two heads on the same side of the row. Each row is given in its own
    frame. The second row is drawn mirrored, so its top heads face the first
    row's top heads across the channel.

    A chain runs through the first row left to right and back through the second
    row right to left, so the link between the rows joins two heads of one column
    across the channel. In one row a chain enters at the bottom. In two rows it
    enters the first row on the side that makes it leave at the top.
    """
    ends = [{} for _ in range(rows)]
    for group, count in groups.items():
        members = [index for index, name in enumerate(slots) if name == group]

        # walk out along the first row and back along the second
        path = [(0, index) for index in members]
        entries = ["bottom"]
        if rows == 2:
            path += [(1, index) for index in reversed(members)]
            entries = ["bottom" if len(members) % 2 else "top", "top"]

        # name each unit's ends along the path
        for position, (row, index) in enumerate(path):
            first = f"{group}_A" if position == 0 else f"{group}_{position}"
            last = f"{group}_B" if position == count - 1 else f"{group}_{position + 1}"
            entry = entries[row]
            other = "top" if entry == "bottom" else "bottom"
            if (position - row * len(members)) % 2:
                first, last = last, first
            ends[row][index + dummies] = {entry: first, other: last}
    return ends


def side_heads(ends, side, columns):
    """Return the x of the heads that each net joins on one side of a row."""
    heads = {}
    for index, nodes in ends.items():
        heads.setdefault(nodes[side], []).append(columns[index])
    return heads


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


def plan_tracks(heads, ring_left, ring_right, centre):
    """Return the track span (net, left, right) of every net, the track each is given and the track count.

    heads maps each net to the x of the heads it joins. A port runs out to the
    nearer side of the ring.
    """
    spans = []
    for net, places in heads.items():
        left, right = tech.snap(min(places) - TRACK_END), tech.snap(max(places) + TRACK_END)
        if net.endswith(("_A", "_B")):
            left, right = (ring_left, right) if left + right < 2 * centre else (left, ring_right)
        spans.append((net, left, right))
    assigned, track_count = assign_tracks(spans)
    return spans, assigned, track_count


@dataclass(frozen=True)
class Frame:
    """Where a row drawn in its own frame lands in the cell, its y mapping to origin + sign * y."""

    origin: float = 0.0
    sign: int = 1

    def y(self, value):
        return tech.snap(self.origin + self.sign * value)


def resistor_array(width, unit_length, units, groups, dummies, rows=1, layout=None, name=None):
    """Return the top cell of a common-centroid res_xhigh_po array of one or two rows inside a p-tap guard ring.

    A second row is the mirror image of the first about the channel between the
    rows, so every group keeps one centroid in x and y.
    """
    check_arguments(width, unit_length, units, groups, dummies, rows)
    name = name or default_name(width)
    canvas = open_canvas(layout, name)
    canvas.mark_matched_set()
    layout = canvas.layout
    unit = resistor.resistor_segment(layout, width, unit_length, name=f"{name}_unit", implants=False)

    # lay out one row
    slots = arrangement(row_counts(groups, rows))
    ends = chains(slots, groups, dummies, rows)
    count = len(slots) + 2 * dummies
    pitch = tech.snap(width + UNIT_SPACE)
    columns = [tech.snap(index * pitch + width / 2) for index in range(count)]
    head = resistor.HEAD_LENGTH
    row_right = tech.snap((count - 1) * pitch + width)
    row_bottom, row_top = tech.snap(-head), tech.snap(unit_length + head)

    # frame the ring sides
    band = ring_width()
    ring_left = tech.snap(-RING_CLEARANCE - band)
    ring_right = tech.snap(row_right + RING_CLEARANCE + band)
    centre = row_right / 2

    # find the links that cross between the rows
    row_nets = [{net for nodes in row.values() for net in nodes.values()} for row in ends]
    crossings = set.intersection(*row_nets) if rows > 1 else set()

    # plan tracks on each side of each row
    plans = []
    for row in ends:
        plan = {}
        for side in ("bottom", "top"):
            heads = {net: places for net, places in side_heads(row, side, columns).items() if net not in crossings}
            plan[side] = plan_tracks(heads, ring_left, ring_right, centre)
        plans.append(plan)
    track_pitch = tech.snap(TRACK_WIDTH + TRACK_SPACE)

    def reach(plan):
        """Return the distance from a row's edge past the tracks of one side to the ring's outer edge."""
        depth = tech.snap(TRACK_GAP + plan[2] * track_pitch - TRACK_SPACE + TRACK_CLEARANCE)
        return tech.snap(max(RING_CLEARANCE, depth) + band)

    # mirror the second row about the channel, the crossings on the middle tracks
    frames = [Frame()]
    if rows == 2:
        heads = {net: places for net, places in side_heads(ends[0], "top", columns).items() if net in crossings}
        crossing_plan = plan_tracks(heads, ring_left, ring_right, centre)
        gap = tech.snap(TRACK_GAP + max(plan["top"][2] for plan in plans) * track_pitch)
        block = tech.snap(crossing_plan[2] * track_pitch - TRACK_SPACE)

        # Two rows of few units carry few tracks, so the URPM spacing can set the channel instead.
        implant_gap = tech.rule("urpm.space") + 2 * resistor.URPM_ENCLOSURE
        half = max(gap, snap_up((implant_gap - block) / 2))
        frames.append(Frame(tech.snap(2 * row_top + 2 * half + block), -1))

    # size the ring around the outer tracks
    ring_bottom = tech.snap(row_bottom - reach(plans[0]["bottom"]))
    if rows == 1:
        ring_top = tech.snap(row_top + reach(plans[0]["top"]))
    else:
        ring_top = frames[1].y(row_bottom - reach(plans[1]["bottom"]))
    draw_ptap_ring(canvas, ring_left, ring_bottom, ring_right, ring_top, net="VSS", pin=True)

    # draw each row in its frame
    via_enclosure = tech.rule("via.met_enclosure_one_direction")
    metal_inner = tech.snap(ring_left + band - tech.rule("implant.enclosure"))
    metal_outer = tech.snap(ring_right - band + tech.rule("implant.enclosure"))
    for frame, row, plan in zip(frames, ends, plans):

        # place units
        for index in range(count):
            canvas.place(unit, tech.snap(index * pitch), frame.y(0.0), mirror=frame.sign < 0)
        low, high = sorted((frame.y(row_bottom), frame.y(row_top)))
        resistor.draw_implants(canvas, 0.0, low, row_right, high)

        # route links and ports
        for side, (spans, assigned, _) in plan.items():
            sign = -1 if side == "bottom" else 1
            edge = row_bottom if side == "bottom" else row_top
            for net, left, right in spans:
                offset = TRACK_GAP + assigned[net] * track_pitch
                near = tech.snap(edge + sign * offset)
                far = tech.snap(edge + sign * (offset + TRACK_WIDTH))
                canvas.box("met2", left, frame.y(near), right, frame.y(far))
                middle = tech.snap((near + far) / 2)
                for index, nodes in row.items():
                    if nodes[side] != net:
                        continue
                    x = columns[index]
                    via_far = tech.snap(middle + sign * VIA_SIZE / 2)
                    canvas.box("met1", tech.snap(x - STUB_WIDTH / 2), frame.y(edge),
                               tech.snap(x + STUB_WIDTH / 2), frame.y(via_far + sign * via_enclosure))
                    canvas.box("via", tech.snap(x - VIA_SIZE / 2), frame.y(middle - VIA_SIZE / 2),
                               tech.snap(x + VIA_SIZE / 2), frame.y(middle + VIA_SIZE / 2))
                if net.endswith(("_A", "_B")):
                    if left == ring_left:
                        pin_left, pin_right = left, tech.snap(left + band)
                    else:
                        pin_left, pin_right = tech.snap(right - band), right
                    pin_bottom, pin_top = sorted((frame.y(near), frame.y(far)))
                    canvas.pin("met2", net, pin_left, pin_bottom, pin_right, pin_top)

        # tie dummies to the ring
        for index in list(range(dummies)) + list(range(count - dummies, count)):
            x1 = tech.snap(index * pitch)
            x2 = tech.snap(x1 + width)
            for y1, y2 in ((row_bottom, 0.0), (unit_length, row_top)):
                if index < dummies:
                    canvas.box("met1", metal_inner, frame.y(y1), x2, frame.y(y2))
                else:
                    canvas.box("met1", x1, frame.y(y1), metal_outer, frame.y(y2))

    # join the rows across the channel
    if rows == 2:
        spans, assigned, _ = crossing_plan
        for net, left, right in spans:
            near = tech.snap(row_top + half + assigned[net] * track_pitch)
            middle = tech.snap(near + TRACK_WIDTH / 2)
            canvas.box("met2", left, near, right, tech.snap(near + TRACK_WIDTH))
            for index, nodes in ends[0].items():
                if nodes["top"] != net:
                    continue
                x = columns[index]
                canvas.box("met1", tech.snap(x - STUB_WIDTH / 2), row_top,
                           tech.snap(x + STUB_WIDTH / 2), frames[1].y(row_top))
                canvas.box("via", tech.snap(x - VIA_SIZE / 2), tech.snap(middle - VIA_SIZE / 2),
                           tech.snap(x + VIA_SIZE / 2), tech.snap(middle + VIA_SIZE / 2))
    return canvas.cell


def resistor_array_netlist(name, width, unit_length, units, groups, dummies, rows=1):
    """Return the SPICE subcircuit of an array, one line per unit and dummy, row by row and left to right."""
    check_arguments(width, unit_length, units, groups, dummies, rows)
    device = resistor.device_name(width)
    length = f"{unit_length:g}"
    slots = arrangement(row_counts(groups, rows))
    ends = chains(slots, groups, dummies, rows)
    count = len(slots) + 2 * dummies
    ports = " ".join(f"{group}_{end}" for group in groups for end in ("A", "B"))
    lines = [
        f"* {name}: generated by latwick.primitives.resistor_array",
        f".subckt {name} {ports} VSS",
    ]
    for row, row_ends in enumerate(ends):
        for index in range(count):
            nodes = row_ends.get(index, {"bottom": "VSS", "top": "VSS"})
            lines.append(f"XR{row * count + index + 1} {nodes['bottom']} {nodes['top']} VSS {device} l={length}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def resistor_array_rings(name, width, unit_length, units, groups, dummies, rows=1):
    """Return the ring list of the array: one p-tap ring on VSS around every unit and dummy."""
    netlist = resistor_array_netlist(name, width, unit_length, units, groups, dummies, rows)
    return [ring_around(name, "ptap", "VSS", netlist, name)]
