"""Vertical PNP unit"""

from latwick import technology as tech
from latwick.drawing import Canvas

# Distances from the unit's outer edge to each feature, in um. The emitter
# sits at EMITTER_INSET, so a unit is the emitter side plus twice that.
COLLECTOR_TAP_INSET = 0.15
COLLECTOR_TAP_WIDTH = 0.48
MARKER_INSET = 0.135
NWELL_INSET = 0.765
BASE_TAP_INSET = 0.945
BASE_TAP_WIDTH = 0.36
NSDM_INNER_INSET = 1.435
EMITTER_PSDM_INSET = 1.52
EMITTER_INSET = 1.65

UNITS = {
    "W0p68L0p68": {"emitter": 0.68, "size": 3.98},
    "W3p40L3p40": {"emitter": 3.40, "size": 6.70},
}

DEVICE = {unit: f"sky130_fd_pr__pnp_05v5_{unit}" for unit in UNITS}


def check_unit(unit):
    """Return a unit's dimensions, failing on a name the kit does not offer."""
    if unit not in UNITS:
        raise ValueError(f"unknown PNP unit {unit!r}, expected one of {sorted(UNITS)}")
    return UNITS[unit]


def ring_name(cell, ring):
    """Return the mark of a unit's collector or base ring."""
    return f"{cell}.{ring}"


def mark(canvas, ring, outer, width):
    """Mark one of the unit's rings from its tap's outer corners and width."""
    x1, y1, x2, y2 = outer
    canvas.mark_ring(ring_name(canvas.cell.name, ring), tech.snap(x1 + width), tech.snap(y1 + width),
                     tech.snap(x2 - width), tech.snap(y2 - width), width)


def pnp_unit(layout, unit, name=None):
    """Return a cell of one vertical PNP unit with its base and collector rings.

    The emitter is p+ diffusion in an n-well island, the base an n-tap ring
    inside that well on li and met1, and the collector a p-tap ring on li
    round the unit. The emitter is brought up to a met2 pad at its centre.
    Both rings are marked, as NAME.collector and NAME.base.
    """
    dimensions = check_unit(unit)
    side = dimensions["size"]
    emitter = dimensions["emitter"]
    if abs(side - (emitter + 2 * EMITTER_INSET)) > 1e-6:
        raise ValueError(f"unit {unit} size {side} does not fit its emitter {emitter}")
    canvas = Canvas(layout, name or f"pnp_unit_{unit.lower()}")
    licon = tech.rule("licon.size")
    mcon = tech.rule("mcon.size")
    via = tech.rule("via.size")

    def inner(inset):
        return tech.snap(inset), tech.snap(inset), tech.snap(side - inset), tech.snap(side - inset)

    # draw the collector ring
    canvas.ring("psdm", 0.0, 0.0, side, side, NWELL_INSET)
    cx1, cy1, cx2, cy2 = inner(COLLECTOR_TAP_INSET)
    canvas.ring("tap", cx1, cy1, cx2, cy2, COLLECTOR_TAP_WIDTH)
    canvas.ring("li", cx1, cy1, cx2, cy2, COLLECTOR_TAP_WIDTH)
    end = tech.snap(COLLECTOR_TAP_WIDTH + tech.rule("licon.tap_enclosure_one_direction"))
    canvas.ring_cuts("licon", cx1, cy1, cx2, cy2, COLLECTOR_TAP_WIDTH, licon, tech.rule("licon.space"), end)
    mark(canvas, "collector", (cx1, cy1, cx2, cy2), COLLECTOR_TAP_WIDTH)

    # draw the well and the marker
    canvas.box("nwell", *inner(NWELL_INSET))
    canvas.box("pnp_marker", *inner(MARKER_INSET))

    # draw the base ring
    canvas.ring("nsdm", *inner(NWELL_INSET), tech.snap(NSDM_INNER_INSET - NWELL_INSET))
    bx1, by1, bx2, by2 = inner(BASE_TAP_INSET)
    for layer in ("tap", "li", "met1"):
        canvas.ring(layer, bx1, by1, bx2, by2, BASE_TAP_WIDTH)
    end = tech.snap(BASE_TAP_WIDTH + tech.rule("licon.tap_enclosure_one_direction"))
    canvas.ring_cuts("licon", bx1, by1, bx2, by2, BASE_TAP_WIDTH, licon, tech.rule("licon.space"), end)
    canvas.ring_cuts("mcon", bx1, by1, bx2, by2, BASE_TAP_WIDTH, mcon, tech.rule("mcon.space"), end)
    mark(canvas, "base", (bx1, by1, bx2, by2), BASE_TAP_WIDTH)

    # draw the emitter
    ex1, ey1, ex2, ey2 = inner(EMITTER_INSET)
    canvas.box("psdm", *inner(EMITTER_PSDM_INSET))
    for layer in ("diff", "li", "met1", "met2"):
        canvas.box(layer, ex1, ey1, ex2, ey2)

    # contact the emitter up to met2
    steps = [
        ("licon", licon, tech.rule("licon.space"), tech.rule("licon.diff_enclosure_one_direction")),
        ("mcon", mcon, tech.rule("mcon.space"), tech.rule("met1.mcon_enclosure_one_direction")),
        ("via", via, tech.rule("via.space"), tech.rule("via.met_enclosure_one_direction")),
    ]
    for layer, size, space, margin in steps:
        canvas.cuts(layer, tech.snap(ex1 + margin), tech.snap(ey1 + margin),
                    tech.snap(ex2 - margin), tech.snap(ey2 - margin), size, space)
    return canvas.cell

