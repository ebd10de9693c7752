"""Guard rings"""

from latwick import technology as tech
from latwick.drawing import open_canvas

TAP_WIDTH = 0.41
METAL_WIDTH = 0.41


def ring_width():
    """Return the drawn width of a p-tap ring including its implant."""
    return tech.snap(TAP_WIDTH + 2 * tech.rule("implant.enclosure"))


def draw_ptap_ring(canvas, x1, y1, x2, y2, net="VSS", pin=True):
    """Draw a closed, contacted p-tap ring whose implant has the given outer corners.

    The ring runs on tap, li and met1 all the way round, with licon and mcon cuts
    along every side, and returns the inner corners of its implant.
    """
    return draw_tap_ring(canvas, x1, y1, x2, y2, "psdm", net, pin)


def draw_ntap_ring(canvas, x1, y1, x2, y2, net="VDD", pin=True):
    """Draw a closed, contacted n-tap ring in an n-well that covers the ring and all inside it.

    The ring is drawn as the p-tap ring is, on nsdm, and returns the inner corners of its implant.
    """
    margin = tech.snap(tech.rule("nwell.enclosure_ntap") - tech.rule("implant.enclosure"))
    canvas.box("nwell", tech.snap(x1 - margin), tech.snap(y1 - margin), tech.snap(x2 + margin), tech.snap(y2 + margin))
    return draw_tap_ring(canvas, x1, y1, x2, y2, "nsdm", net, pin)


def draw_tap_ring(canvas, x1, y1, x2, y2, implant_layer, net, pin):
    """Draw a closed, contacted tap ring on one implant and return the inner corners of its implant."""
    implant = tech.rule("implant.enclosure")
    width = ring_width()
    canvas.ring(implant_layer, x1, y1, x2, y2, width)

    # draw tap, li and metal on the centre line
    tx1, ty1, tx2, ty2 = (tech.snap(v) for v in (x1 + implant, y1 + implant, x2 - implant, y2 - implant))
    canvas.ring("tap", tx1, ty1, tx2, ty2, TAP_WIDTH)
    canvas.ring("li", tx1, ty1, tx2, ty2, TAP_WIDTH)
    canvas.ring("met1", tx1, ty1, tx2, ty2, METAL_WIDTH)

    # contact each side
    end = tech.snap(TAP_WIDTH + tech.rule("licon.tap_enclosure_one_direction"))
    for layer in ("licon", "mcon"):
        canvas.ring_cuts(layer, tx1, ty1, tx2, ty2, TAP_WIDTH, tech.rule(f"{layer}.size"), tech.rule(f"{layer}.space"), end)

    if pin:
        canvas.pin("met1", net, tx1, ty1, tech.snap(tx1 + METAL_WIDTH), tech.snap(ty1 + METAL_WIDTH))
    return tech.snap(x1 + width), tech.snap(y1 + width), tech.snap(x2 - width), tech.snap(y2 - width)


def ptap_guard_ring(width, height, layout=None, name=None, net="VSS"):
    """Return a cell holding a p-tap guard ring around an opening of width x height um."""
    canvas = open_canvas(layout, name or f"ptap_guard_ring_{width:g}x{height:g}".replace(".", "p"))
    band = ring_width()
    draw_ptap_ring(canvas, 0.0, 0.0, tech.snap(width + 2 * band), tech.snap(height + 2 * band), net=net)
    return canvas.cell
