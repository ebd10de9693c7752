"""MOS finger with contacted source, drain and gate head"""

from dataclasses import dataclass

from latwick import technology as tech

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# Source and drain regions hold one licon column, 0.06 um from the diffusion edge
# and 0.055 um from the gate, which also meets the 0.25 um diffusion extension.
CONTACT_EDGE = 0.06
CONTACT_GATE = 0.055
SOURCE_DRAIN = tech.snap(CONTACT_EDGE + 0.17 + CONTACT_GATE)
ENDCAP = 0.13
LI_END = 0.08
METAL_SIDE = 0.03
METAL_END = 0.06

# The gate head sits one li space above the source and drain li columns
HEAD_GAP = 0.17
HEAD_HEIGHT = 0.33
HEAD_MINIMUM = 0.33
MINIMUM_WIDTH = 0.42
MINIMUM_LENGTH = 0.15


@dataclass
class Finger:
    """Where one drawn finger's terminals can be reached, in um."""

    x: float
    y: float
    w: float
    l: float

    @property
    def right(self):
        return tech.snap(self.x + 2 * SOURCE_DRAIN + self.l)

    @property
    def source_x(self):
        """Return the left edge of the source contact column."""
        return tech.snap(self.x + CONTACT_EDGE)

    @property
    def drain_x(self):
        """Return the left edge of the drain contact column."""
        return tech.snap(self.x + SOURCE_DRAIN + self.l + CONTACT_GATE)

    @property
    def gate_centre(self):
        return tech.snap(self.x + SOURCE_DRAIN + self.l / 2)

    @property
    def column_bottom(self):
        return tech.snap(self.y - 0.04)

    @property
    def column_top(self):
        return tech.snap(self.y + self.w + 0.04)

    @property
    def head(self):
        """Return the corners of the gate head's poly and li pad."""
        width = max(self.l, HEAD_MINIMUM)
        bottom = tech.snap(self.column_top + HEAD_GAP)
        return (tech.snap(self.gate_centre - width / 2), bottom,
                tech.snap(self.gate_centre + width / 2), tech.snap(bottom + HEAD_HEIGHT))


def check_size(w, l):
    if w < MINIMUM_WIDTH or l < MINIMUM_LENGTH:
        raise ValueError(f"a {w:g}/{l:g} finger is under the {MINIMUM_WIDTH:g}/{MINIMUM_LENGTH:g} minimum")
    if not (tech.on_grid(w) and tech.on_grid(l)):
        raise ValueError(f"a {w:g}/{l:g} finger is off the {tech.GRID} um grid")


def draw_finger(canvas, x, y, w, l):
    """Draw one finger with its diffusion from (x, y), contacted on li and met1, and its gate head.

    The source is on the left and the drain on the right. Implants and wells are
    the caller's, since one window covers a whole row.
    """
    check_size(w, l)
    finger = Finger(tech.snap(x), tech.snap(y), w, l)
    top = tech.snap(finger.y + w)

    # draw the diffusion and the gate up to its head
    canvas.box("diff", finger.x, finger.y, finger.right, top)
    gate_left = tech.snap(finger.x + SOURCE_DRAIN)
    canvas.box("poly", gate_left, tech.snap(finger.y - ENDCAP), tech.snap(gate_left + l), finger.head[1])

    # contact the source and drain columns up to met1
    for column in (finger.source_x, finger.drain_x):
        right = tech.snap(column + 0.17)
        canvas.cuts("licon", column, tech.snap(finger.y + 0.04), right, tech.snap(top - 0.04), 0.17, 0.17)
        canvas.box("li", column, finger.column_bottom, right, finger.column_top)
        canvas.cuts("mcon", column, tech.snap(finger.column_bottom + METAL_END), right,
                    tech.snap(finger.column_top - METAL_END), 0.17, 0.19)
        canvas.box("met1", tech.snap(column - METAL_SIDE), finger.column_bottom, tech.snap(right + METAL_SIDE),
                   finger.column_top)

    # contact the gate head up to met1
    left, bottom, right, head_top = finger.head
    for layer in ("poly", "li", "met1"):
        canvas.box(layer, left, bottom, right, head_top)
    canvas.cuts("licon", tech.snap(left + 0.05), tech.snap(bottom + LI_END), tech.snap(right - 0.05),
                tech.snap(head_top - LI_END), 0.17, 0.17)
    canvas.box("npc", tech.snap(left - 0.1), tech.snap(bottom - 0.1), tech.snap(right + 0.1), tech.snap(head_top + 0.1))
    canvas.cuts("mcon", tech.snap(left + METAL_END), tech.snap(bottom + LI_END), tech.snap(right - METAL_END),
                tech.snap(head_top - LI_END), 0.17, 0.19)
    return finger
