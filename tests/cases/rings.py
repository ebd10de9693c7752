"""Layouts for the guard ring check tests"""

# The tests write these layouts into their temporary directory. Each holds one
# nfet finger or one resistor unit and a tap ring around it, drawn whole or with
# one planted flaw, and they are not meant to be DRC clean.

from cases import layouts
from latwick import technology as tech
from latwick.devices.mosfet import draw_finger
from latwick.devices.resistor import draw_segment
from latwick.drawing import Canvas, new_layout

GENERATOR = "tests/cases/rings.py"
TAP = 0.41
IMPLANT = 0.125


def save(layout, path):
    return layouts.save(layout, path, GENERATOR)


def tap_ring(canvas, x1, y1, x2, y2, kind="ptap", gap=False, bare_side=None, label="VSS", gap_width=1.0,
             gap_sides=("right",)):
    """Draw a tap ring with li and met1, contacted on each side but bare_side, and when gap cut open by
    gap_width um in the middle of each of gap_sides."""
    implant = "psdm" if kind == "ptap" else "nsdm"
    if kind == "ntap":
        canvas.ring("nwell", tech.snap(x1 - 0.3), tech.snap(y1 - 0.3), tech.snap(x2 + 0.3), tech.snap(y2 + 0.3),
                    tech.snap(TAP + 0.6))
    sides = {
        "bottom": (x1, y1, x2, y1 + TAP),
        "top": (x1, y2 - TAP, x2, y2),
        "left": (x1, y1 + TAP, x1 + TAP, y2 - TAP),
        "right": (x2 - TAP, y1 + TAP, x2, y2 - TAP),
    }
    for side, (sx1, sy1, sx2, sy2) in sides.items():
        pieces = [(sy1, sy2)]
        if gap and side in gap_sides:
            middle = tech.snap((sy1 + sy2) / 2)
            half = gap_width / 2
            pieces = [(sy1, tech.snap(middle - half)), (tech.snap(middle + half), sy2)]
        for py1, py2 in pieces:
            box = tuple(tech.snap(value) for value in (sx1, py1, sx2, py2))
            for layer in ("tap", "li", "met1"):
                canvas.box(layer, *box)
            canvas.box(implant, tech.snap(box[0] - IMPLANT), tech.snap(box[1] - IMPLANT),
                       tech.snap(box[2] + IMPLANT), tech.snap(box[3] + IMPLANT))
        if side != bare_side:
            cx, cy = tech.snap((sx1 + sx2) / 2), tech.snap((sy1 + sy2) / 2)
            for layer in ("licon", "mcon"):
                canvas.box(layer, tech.snap(cx - 0.085), tech.snap(cy - 0.085), tech.snap(cx + 0.085),
                           tech.snap(cy + 0.085))
    if label:
        canvas.label("met1_label", label, tech.snap(x1 + TAP / 2), tech.snap(y1 + TAP / 2))


def labelled_finger(canvas):
    """Draw one nfet finger at the origin with its implant and a drain label."""
    finger = draw_finger(canvas, 0.0, 0.0, 1.0, 1.0)
    canvas.box("nsdm", -0.125, -0.125, tech.snap(finger.right + 0.125), 1.125)
    canvas.label("met1_label", "D", tech.snap(finger.drain_x + 0.085), 0.5)


def nfet_in_ring(path, **ring):
    """Write one labelled nfet finger inside a tap ring."""
    layout = new_layout()
    canvas = Canvas(layout, "ring_case")
    labelled_finger(canvas)
    tap_ring(canvas, -2.0, -2.0, 4.0, 4.0, **ring)
    return save(layout, path)


def resistor_in_ring(path, **ring):
    """Write one resistor unit inside a tap ring."""
    layout = new_layout()
    canvas = Canvas(layout, "ring_case")
    draw_segment(canvas, 0.0, 0.0, 0.69, 4.0)
    tap_ring(canvas, -2.0, -4.5, 3.0, 8.5, **ring)
    return save(layout, path)


def empty_ring_beside_nfet(path, **ring):
    """Write a tap ring around nothing beside one labelled nfet finger in a whole ring of its own."""
    layout = new_layout()
    canvas = Canvas(layout, "ring_case")
    labelled_finger(canvas)
    tap_ring(canvas, -2.0, -2.0, 4.0, 4.0)
    tap_ring(canvas, 8.0, -2.0, 14.0, 4.0, **ring)
    return save(layout, path)


def nfet_alone(path):
    """Write one nfet finger with no ring."""
    layout = new_layout()
    canvas = Canvas(layout, "ring_case")
    draw_finger(canvas, 0.0, 0.0, 1.0, 1.0)
    return save(layout, path)


def nothing(path):
    """Write a top cell holding one met1 box and no device or ring."""
    layout = new_layout()
    Canvas(layout, "ring_case").box("met1", 0.0, 0.0, 1.0, 1.0)
    return save(layout, path)


CASES = {
    "nfet_ringed": lambda path: nfet_in_ring(path),
    "resistor_ringed": lambda path: resistor_in_ring(path),
    "nfet_no_ring": nfet_alone,
    "nfet_ring_gap": lambda path: nfet_in_ring(path, gap=True),
    "nfet_ring_bare_left": lambda path: nfet_in_ring(path, bare_side="left"),
    "nfet_ring_bare_top": lambda path: nfet_in_ring(path, bare_side="top"),
    "nfet_in_ntap_ring": lambda path: nfet_in_ring(path, kind="ntap", label="VDD"),
    "resistor_in_ntap_ring": lambda path: resistor_in_ring(path, kind="ntap", label="VDD"),
    "nfet_ring_unlabelled": lambda path: nfet_in_ring(path, label=None),
    "nothing": nothing,
}


def write(name, directory):
    """Write one case into a directory and return its path."""
    return CASES[name](directory / f"{name}.gds")
