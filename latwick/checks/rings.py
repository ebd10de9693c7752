"""Guard ring check"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from latwick.checks import LayoutCheckError
from latwick.checks.centroid import extract, inner_point, microns, net_labels, read_gds, region, top_cell

# The ring that each device kind needs
NEEDS = {"nfet": "ptap", "pfet": "ntap", "pnp": "ptap", "resistor": "ptap"}
RING_NAMES = {"ptap": "p-tap", "ntap": "n-tap"}

# A ring's band along an opening is looked at this far out from the opening's edge, in um
SIDE_REACH = 1.0


@dataclass
class Ring:
    """One closed loop of tap, with the opening that it encloses."""

    kind: str
    polygon: object
    opening: object
    net: str

    def line(self, dbu):
        box = self.opening.bbox()
        return (f"ring      {RING_NAMES[self.kind]:<6s} {self.net:<18s} "
                f"opening from {microns(box.p1, dbu)} to {microns(box.p2, dbu)}")


@dataclass
class RingResult:
    """Outcome of the ring part on one top cell."""

    path: Path
    top: str
    rings: list
    devices: dict
    reasons: list

    @property
    def passed(self):
        return not self.reasons


def find_devices(layout, cell):
    """Return the boxes of every device that needs a ring, by kind, as the GDS shows them."""
    nwell = region(layout, cell, "nwell")
    channels = (region(layout, cell, "diff") & region(layout, cell, "poly")).merged()
    bodies = (region(layout, cell, "poly_resistor") & region(layout, cell, "xhigh_resistor_marker")).merged()
    return {
        "nfet": [polygon.bbox() for polygon in channels.outside(nwell).each()],
        "pfet": [polygon.bbox() for polygon in channels.inside(nwell).each()],
        "pnp": [polygon.bbox() for polygon in (region(layout, cell, "pnp_marker") & nwell).merged().each()],
        "resistor": [polygon.bbox() for polygon in bodies.each()],
    }


def side_boxes(opening, reach):
    """Return the four bands of a ring along the edges of one opening, each reach wide."""
    inner = opening.bbox()
    return {
        "left": db.Box(inner.left - reach, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, inner.right + reach, inner.top),
        "bottom": db.Box(inner.left, inner.bottom - reach, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, inner.top + reach),
    }


def find_rings(layout, cell, extraction, conductors, labels):
    """Return the closed tap rings and the reasons against any that is open, uncontacted or unlabelled."""
    tap = region(layout, cell, "tap")
    implants = {"ptap": region(layout, cell, "psdm"), "ntap": region(layout, cell, "nsdm")}
    licon = region(layout, cell, "licon")
    reach = round(SIDE_REACH / layout.dbu)
    rings, reasons = [], []
    for kind, implant in implants.items():
        for polygon in (tap & implant).merged().each():
            where = microns(polygon.bbox().center(), layout.dbu)

            # a tap with a gap encloses nothing, so it is no ring
            if polygon.holes() == 0:
                continue

            # join the ring to a labelled net
            net = extraction.probe_net(conductors[kind], inner_point(polygon))
            names = net_labels(extraction, net, labels) if net is not None else set()
            if not names:
                reasons.append(f"{RING_NAMES[kind]} ring at {where} is joined to no labelled net")

            # contact every side of every opening
            for hole in range(polygon.holes()):
                opening = db.Polygon(list(polygon.each_point_hole(hole)))
                for side, box in side_boxes(opening, reach).items():
                    if (licon & db.Region(box) & db.Region(polygon)).is_empty():
                        reasons.append(f"{RING_NAMES[kind]} ring at {where} has no contact on the {side} side "
                                       f"of its opening at {microns(opening.bbox().center(), layout.dbu)}")
                rings.append(Ring(kind, polygon, opening, ",".join(sorted(names)) or "unlabelled"))
    return rings, reasons


def enclosed(box, ring):
    """Tell whether a device box lies within a ring's opening."""
    return not db.Region(ring.opening).covering(db.Region(box)).is_empty()


def check_rings(path, top=None):
    """Check that every device sits inside a closed, contacted, labelled ring of the kind it needs.

    Raises LayoutCheckError when the check cannot run on the layout.
    """
    path = Path(path)
    layout = read_gds(path)
    cell = top_cell(layout, path, top)
    work = layout.dup()
    flat = work.cell(cell.name)
    flat.flatten(True)
    extraction, conductors, labels = extract(work, flat)

    # find the devices and rings the GDS holds
    devices = find_devices(work, flat)
    rings, reasons = find_rings(work, flat, extraction, conductors, labels)
    if not any(devices.values()) and not rings:
        raise LayoutCheckError(f"top cell {cell.name} of {path} holds no devices and no tap rings")

    # place every device in a ring of its kind
    for kind, boxes in devices.items():
        needed = NEEDS[kind]
        for box in boxes:
            where = microns(box.center(), work.dbu)
            inside = [ring for ring in rings if enclosed(box, ring)]
            if any(ring.kind == needed for ring in inside):
                continue
            if inside:
                reasons.append(f"{kind} at {where} sits inside a {RING_NAMES[inside[0].kind]} ring, "
                               f"the wrong kind, and inside no closed {RING_NAMES[needed]} ring")
            else:
                reasons.append(f"{kind} at {where} sits inside no closed {RING_NAMES[needed]} ring")
    return RingResult(path, cell.name, rings, {kind: len(boxes) for kind, boxes in devices.items()}, reasons)
