"""MIM capacitor"""

from latwick import technology as tech
from latwick.drawing import Canvas

DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# The bottom plate's met3 surrounds capm by this much, more than the kit's 0.14 um
PLATE_SURROUND = 0.5

# Tabs that bring each plate down to met2, below and above the capacitor
TAB_DEPTH = 1.2
VIA_PAD = 0.6

# Unrelated met3, such as the top plate's landing pad, keeps 1.34 um from capm
ISLAND_GAP = 1.5

VIA2 = 0.2
VIA2_SPACE = 0.2
VIA3 = 0.2
VIA3_SPACE = 0.2
CAPM_VIA3_ENCLOSURE = 0.2
MAXIMUM_SIDE = 30.0


def check_size(w, l):
    """Fail on a capacitor the kit's rules can not hold."""
    for value in (w, l):
        if not tech.on_grid(value) or value < 1.0 or value > MAXIMUM_SIDE:
            raise ValueError(f"MIM side {value:g} um is off the grid or outside 1 to {MAXIMUM_SIDE:g} um")


def via_row(canvas, layer, x1, y1, x2, y2, size, space):
    """Fill a box with a grid of square vias."""
    return canvas.cuts(layer, x1, y1, x2, y2, size, space)


def mim_capacitor(layout, w, l, name=None):
    """Return a cell of one MIM capacitor of w x l um of capm, with both plates brought down to met2.

    The bottom plate is met3 and lands on a met2 pad labelled by the caller
    below the capacitor, at the box that `bottom_pad` returns. The top plate is
    met4 over capm, stitched by via3, and lands through a met3 island on a met2
    pad above it, at the box that `top_pad` returns.
    """
    check_size(w, l)
    canvas = Canvas(layout, name or f"mim_w{w:g}_l{l:g}".replace(".", "p"))

    # draw the dielectric and the bottom plate with its tab
    canvas.box("capm", 0.0, 0.0, w, l)
    canvas.box("met3", -PLATE_SURROUND, tech.snap(-PLATE_SURROUND - TAB_DEPTH), tech.snap(w + PLATE_SURROUND),
               tech.snap(l + PLATE_SURROUND))

    # stitch the top plate to met4
    inset = CAPM_VIA3_ENCLOSURE
    via_row(canvas, "via3", inset, inset, tech.snap(w - inset), tech.snap(l - inset), VIA3, VIA3_SPACE)
    island_bottom = tech.snap(l + ISLAND_GAP)
    island_top = tech.snap(island_bottom + TAB_DEPTH)
    canvas.box("met4", 0.0, 0.0, w, island_top)

    # land the top plate on a met3 island and bring it down to met2
    x1, y1, x2, y2 = top_pad(w, l)
    canvas.box("met3", 0.0, island_bottom, w, island_top)
    via_row(canvas, "via3", 0.1, tech.snap(island_bottom + 0.1), tech.snap(w / 2 - 0.1), tech.snap(island_top - 0.1),
            VIA3, VIA3_SPACE)
    canvas.box("met2", x1, y1, x2, y2)
    via_row(canvas, "via2", tech.snap(x1 + 0.1), tech.snap(y1 + 0.1), tech.snap(x2 - 0.1), tech.snap(y2 - 0.1),
            VIA2, VIA2_SPACE)

    # bring the bottom plate down to met2 in its tab
    x1, y1, x2, y2 = bottom_pad(w, l)
    canvas.box("met2", x1, y1, x2, y2)
    via_row(canvas, "via2", tech.snap(x1 + 0.1), tech.snap(y1 + 0.1), tech.snap(x2 - 0.1), tech.snap(y2 - 0.1),
            VIA2, VIA2_SPACE)
    return canvas.cell


def bottom_pad(w, l):
    """Return the met2 pad of the bottom plate, in the tab below the capacitor."""
    top = tech.snap(-PLATE_SURROUND - TAB_DEPTH + 0.1 + VIA_PAD)
    return 0.0, tech.snap(top - VIA_PAD), w, top


def top_pad(w, l):
    """Return the met2 pad of the top plate, on the right half of the island above the capacitor."""
    island_bottom = tech.snap(l + ISLAND_GAP)
    bottom = tech.snap(island_bottom + 0.3)
    return tech.snap(w / 2 + 0.1), bottom, w, tech.snap(bottom + VIA_PAD)


def outline(w, l):
    """Return the capacitor cell's extent (x1, y1, x2, y2) in um."""
    return (-PLATE_SURROUND, tech.snap(-PLATE_SURROUND - TAB_DEPTH), tech.snap(w + PLATE_SURROUND),
            tech.snap(l + ISLAND_GAP + TAB_DEPTH))
