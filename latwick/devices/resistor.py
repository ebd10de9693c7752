"""Extra-high poly resistor segment"""

import math

from latwick import technology as tech
from latwick.drawing import open_canvas

# The kit's res_xhigh_po body widths and the device that each one extracts as
WIDTHS = {
    0.35: "sky130_fd_pr__res_xhigh_po_0p35",
    0.69: "sky130_fd_pr__res_xhigh_po_0p69",
    1.41: "sky130_fd_pr__res_xhigh_po_1p41",
    2.85: "sky130_fd_pr__res_xhigh_po_2p85",
    5.73: "sky130_fd_pr__res_xhigh_po_5p73",
}

# Head contacts are slots across the body, like the ones Magic writes for a
# precision resistor contact: 0.19 um wide, 2.0 um long, 0.52 um apart and
# 0.08 um inside the poly.
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
SLOT_SPACE = 0.52
SLOT_BORDER = 0.08
HEAD_LENGTH = tech.snap(SLOT_LENGTH + SLOT_BORDER)

# Implant margins around the poly
URPM_ENCLOSURE = 0.2
NPC_ENCLOSURE = 0.1
PSDM_ENCLOSURE = 0.11


def device_name(width):
    """Return the kit device of a body width, failing on a width the kit has no device for."""
    for value, name in WIDTHS.items():
        if abs(value - width) < 1e-6:
            return name
    known = ", ".join(f"{value:g}" for value in WIDTHS)
    raise ValueError(f"res_xhigh_po has no {width:g} um wide device; widths are {known} um")


def head_span(width):
    """Return the x extent of the head slots of a body starting at x = 0."""
    count = max(1, int(math.floor((width - 2 * SLOT_BORDER + SLOT_SPACE) / (SLOT_WIDTH + SLOT_SPACE) + 1e-9)))
    span = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
    start = tech.snap((width - span) / 2)
    return count, start


def draw_segment(canvas, x, y, width, length, implants=True):
    """Draw one segment with its body from (x, y) to (x + width, y + length) and heads on met1.

    The poly_resistor marker covers the body between the inner edges of the head
    slots, which is the length Magic reports. Without implants the caller draws
    one URPM, NPC and PSDM window over many segments.
    """
    device_name(width)
    if length <= 2 * SLOT_BORDER:
        raise ValueError(f"segment length {length:g} um is too short")
    width = tech.snap(width)
    x1, x2 = tech.snap(x), tech.snap(x + width)
    y1, y2 = tech.snap(y), tech.snap(y + length)
    bottom, top = tech.snap(y1 - HEAD_LENGTH), tech.snap(y2 + HEAD_LENGTH)

    # draw body and heads
    canvas.box("poly", x1, bottom, x2, top)
    canvas.box("poly_resistor", x1, y1, x2, y2)

    # contact each head
    count, start = head_span(width)
    for head_bottom, head_top in ((bottom, y1), (y2, top)):
        canvas.box("li", x1, head_bottom, x2, head_top)
        canvas.box("met1", x1, head_bottom, x2, head_top)
        slot_bottom = tech.snap(head_bottom + SLOT_BORDER) if head_bottom == bottom else head_bottom
        for index in range(count):
            left = tech.snap(x1 + start + index * (SLOT_WIDTH + SLOT_SPACE))
            canvas.box("licon", left, slot_bottom, tech.snap(left + SLOT_WIDTH), tech.snap(slot_bottom + SLOT_LENGTH))
        inset = tech.rule("met1.mcon_enclosure_one_direction")
        canvas.cuts("mcon", tech.snap(x1 + inset), tech.snap(head_bottom + inset),
                    tech.snap(x2 - inset), tech.snap(head_top - inset),
                    tech.rule("mcon.size"), tech.rule("mcon.space"))

    if implants:
        draw_implants(canvas, x1, bottom, x2, top)
    return bottom, top


def draw_implants(canvas, x1, y1, x2, y2):
    """Draw URPM, NPC and PSDM over the poly of one or more segments spanning the given corners."""
    minimum = tech.rule("urpm.width")
    side = max(URPM_ENCLOSURE, tech.snap(math.ceil(((minimum - (x2 - x1)) / 2) / tech.GRID) * tech.GRID))
    canvas.box("xhigh_resistor_marker", tech.snap(x1 - side), tech.snap(y1 - URPM_ENCLOSURE),
               tech.snap(x2 + side), tech.snap(y2 + URPM_ENCLOSURE))
    canvas.box("npc", tech.snap(x1 - NPC_ENCLOSURE), tech.snap(y1 - NPC_ENCLOSURE),
               tech.snap(x2 + NPC_ENCLOSURE), tech.snap(y2 + NPC_ENCLOSURE))
    canvas.box("psdm", tech.snap(x1 - PSDM_ENCLOSURE), tech.snap(y1 - PSDM_ENCLOSURE),
               tech.snap(x2 + PSDM_ENCLOSURE), tech.snap(y2 + PSDM_ENCLOSURE))


def resistor_segment(layout, width, length, name=None, implants=True):
    """Return a cell of one res_xhigh_po segment of body length `length` um with contacted heads.

    The body runs up from the origin and the heads lie below and above it on li and met1.
    """
    default = f"res_xhigh_po_w{width:.2f}_l{length:g}".replace(".", "p")
    canvas = open_canvas(layout, name or default)
    draw_segment(canvas, 0.0, 0.0, width, length, implants=implants)
    return canvas.cell
