"""Ring VCO stage wires"""

import itertools
from dataclasses import dataclass


from latwick import technology as tech
from latwick.layout.ring_vco.dimensions import (
    HAIRPIN_MINIMUM, LEG_CLEARANCE, PLAN_ROUNDS, TRACK_END, TRACK_PITCH, TRACK_SPACE, TRACK_TOP, TRACK_WIDTH,
    VIA2_REACH, WIRE,
)
from latwick.layout.ring_vco.geometry import box, snap_even, via2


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
