"""Guard ring check"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from latwick import ring_list
from latwick import technology as tech

from latwick.checks import LayoutCheckError
from latwick.checks.centroid import extract, find_sets, inner_point, microns, net_labels, read_gds, region, top_cell

# The ring that each device kind needs
NEEDS = {"nfet": "ptap", "pfet": "ntap", "pnp": "ptap", "resistor": "ptap"}
RING_NAMES = {"ptap": "p-tap", "ntap": "n-tap"}

# A ring's band along an opening is looked at this far out from the opening's edge, in um
SIDE_REACH = 1.0

# A tap shape that a gap of up to this many um would close into a loop is an open ring
BRIDGED_GAP = 2.0
IMPLANTS = {"ptap": "psdm", "ntap": "nsdm"}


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
class Mark:
    """One marked ring at one place, its opening and band in the top cell's database units."""

    name: str
    opening: db.Box
    band: int

    def where(self, dbu):
        return microns(self.opening.p1, dbu)


@dataclass
class RingResult:
    """Outcome of the ring part on one top cell."""

    path: Path
    top: str
    rings: list
    devices: dict
    reasons: list
    marks: list = field(default_factory=list)
    listed: list = field(default_factory=list)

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


def tap_outside(layout, cell, excluded):
    """Return the tap of a cell and everything below it but the cells excluded, flattened into the cell."""
    merged = db.Region()
    shapes = cell.begin_shapes_rec(layout.layer(*tech.LAYERS["tap"]))
    while not shapes.at_end():
        polygon = shapes.shape().polygon
        if shapes.cell_index() not in excluded and polygon is not None:
            merged.insert(polygon.transformed(shapes.trans()))
        shapes.next()
    return merged.merged()


def set_rings(layout, cell, sets):
    """Return the closed loops that may ring a matched set whole, as lists of their openings by kind.

    The tap drawn in the cells below a set's own cell, such as the collector ring
    of one PNP unit, belongs to a single device, so it is left out here.
    """
    excluded = set()
    for index in sets:
        excluded.update(layout.cell(index).called_cells())
    tap = tap_outside(layout, cell, excluded)
    implants = {"ptap": region(layout, cell, "psdm"), "ntap": region(layout, cell, "nsdm")}
    loops = {}
    for kind, implant in implants.items():
        loops[kind] = []
        for polygon in (tap & implant).merged().each():
            openings = [db.Region(db.Polygon(list(polygon.each_point_hole(hole)))) for hole in range(polygon.holes())]
            if openings:
                loops[kind].append(openings)
    return loops


def set_devices(layout, index, places):
    """Return each place of a matched set with its device boxes by kind, in the top cell's coordinates."""
    work = layout.dup()
    cell = work.cell(index)
    cell.flatten(True)
    devices = find_devices(work, cell)
    return [{kind: [box.transformed(trans) for box in boxes] for kind, boxes in devices.items() if boxes}
            for trans in places]


def ringed_whole(boxes, loops):
    """Tell whether one loop holds every box inside one or other of its openings."""
    for openings in loops:
        if all(any(not opening.covering(db.Region(box)).is_empty() for opening in openings) for box in boxes):
            return True
    return False


def check_sets(layout, cell):
    """Return the reasons against each matched set that no single loop of its kind rings whole."""
    sets = find_sets(layout, cell)
    if not sets:
        return []
    loops = set_rings(layout, cell, sets)
    reasons = []
    for index, places in sorted(sets.items(), key=lambda item: layout.cell(item[0]).name):
        name = layout.cell(index).name
        for place in set_devices(layout, index, places):
            for kind, boxes in place.items():
                needed = NEEDS[kind]
                if ringed_whole(boxes, loops[needed]):
                    continue
                where = microns(boxes[0].center(), layout.dbu)
                reasons.append(f"the {len(boxes)} {kind} device(s) of matched set {name} near {where} lie inside "
                               f"no one closed {RING_NAMES[needed]} ring drawn outside their unit cells")
    return reasons


def read_mark(text, trans, dbu):
    """Return the mark that a ring text names, placed in the top cell, or None with the reason it is garbled."""
    words = text.string.split(":")
    try:
        _, name, size, band = words
        width, height = (float(value) for value in size.split("x"))
        band = float(band)
    except ValueError:
        return None, f"ring mark {text.string!r} is garbled, expected {tech.RING_MARK}:NAME:WIDTHxHEIGHT:BAND"
    if not name or min(width, height, band) <= 0:
        return None, f"ring mark {text.string!r} gives no name or an empty opening or band"
    local = db.Box(text.x, text.y, text.x + round(width / dbu), text.y + round(height / dbu))
    return Mark(name, trans * local, round(band / dbu)), None


def find_marks(layout, cell):
    """Return every ring mark below and in a cell at each of its places, and the reasons against garbled ones."""
    index = layout.find_layer(*tech.LAYERS["text"])
    if index is None:
        return [], []
    marks, reasons = [], []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and shape.text_string.startswith(f"{tech.RING_MARK}:"):
            mark, reason = read_mark(shape.text, shapes.trans(), layout.dbu)
            if mark is not None:
                marks.append(mark)
            else:
                reasons.append(reason)
        shapes.next()
    return marks, reasons


def tap_regions(layout, cell):
    """Return the merged tap of each kind in a flat cell."""
    tap = region(layout, cell, "tap")
    return {kind: (tap & region(layout, cell, implant)).merged() for kind, implant in IMPLANTS.items()}


def open_shapes(taps, dbu):
    """Return the reasons against every tap shape that would close into a new loop if a short gap were bridged."""
    reach = round(BRIDGED_GAP / 2 / dbu) + 1
    reasons = []
    for kind, tap in taps.items():
        for polygon in tap.each():
            closed = db.Region(polygon).sized(reach).sized(-reach)
            if sum(piece.holes() for piece in closed.each()) > polygon.holes():
                reasons.append(f"{RING_NAMES[kind]} tap at {microns(polygon.bbox().center(), dbu)} is an open ring: "
                               f"a gap of up to {BRIDGED_GAP:g} um would close it")
    return reasons


def mark_kind(mark, taps):
    """Return the kind of tap that lies in a mark's band, or None where there is none or both."""
    band = db.Region(mark.opening.enlarged(mark.band, mark.band)) - db.Region(mark.opening)
    kinds = [kind for kind, tap in taps.items() if not (tap & band).is_empty()]
    return kinds[0] if len(kinds) == 1 else None


def judge_mark(mark, kind, taps, licon, extraction, conductors, labels, dbu, net=None):
    """Return the reasons against one marked ring: closed in its band, contacted on each side and on a net.

    With a listed net the ring must be joined to it, and with none to some labelled net.
    """
    label = f"ring {mark.name} at {mark.where(dbu)}"
    if kind is None:
        return [f"{label} has no tap of one kind in its band"]
    opening = db.Region(mark.opening)
    clipped = (taps[kind] & (db.Region(mark.opening.enlarged(mark.band, mark.band)) - opening)).merged()

    # close the band around the opening
    if clipped.is_empty() or not (opening - clipped.holes()).is_empty():
        return [f"{label} is no closed {RING_NAMES[kind]} loop around its opening"]
    reasons = []

    # contact each side of the opening
    for side, box in side_boxes(mark.opening, mark.band).items():
        if (licon & db.Region(box) & clipped).is_empty():
            reasons.append(f"{label} has no contact on the {side} side of its opening")

    # join a labelled net, the listed one where given
    found = extraction.probe_net(conductors[kind], inner_point(next(clipped.each())))
    names = net_labels(extraction, found, labels) if found is not None else set()
    if net is not None and net not in names:
        reasons.append(f"{label} is joined to {','.join(sorted(names)) or 'no labelled net'}, not to {net}")
    elif net is None and not names:
        reasons.append(f"{label} is joined to no labelled net")
    return reasons


def hold_devices(mark, ring, devices, dbu):
    """Return the reasons against a listed ring that holds fewer devices of a kind than its list gives."""
    opening = db.Region(mark.opening)
    reasons = []
    for kind, needed in ring.devices.items():
        inside = sum(1 for box in devices[kind] if not opening.covering(db.Region(box)).is_empty())
        if inside < needed:
            reasons.append(f"ring {mark.name} at {mark.where(dbu)} holds {inside} {kind} device(s), "
                           f"fewer than the {needed} listed")
    return reasons


def check_marked(layout, flat, marks, extraction, conductors, labels):
    """Return the reasons against the marked rings of a top cell that has no ring list."""
    taps = tap_regions(layout, flat)
    licon = region(layout, flat, "licon")
    reasons = []
    for mark in marks:
        reasons.extend(judge_mark(mark, mark_kind(mark, taps), taps, licon, extraction, conductors, labels,
                                  layout.dbu))
    return reasons


def check_listed(layout, flat, marks, rings, extraction, conductors, labels, devices):
    """Return the reasons against the listed and the marked rings of a top cell."""
    taps = tap_regions(layout, flat)
    licon = region(layout, flat, "licon")
    dbu = layout.dbu
    listed = {ring.name: ring for ring in rings}
    reasons = []

    # find each listed ring as often as it is placed
    for ring in rings:
        found = sum(1 for mark in marks if mark.name == ring.name)
        if found < ring.count:
            reasons.append(f"ring {ring.name} is listed {ring.count} time(s) and found {found} time(s)")
        elif found > ring.count:
            reasons.append(f"ring {ring.name} is found {found} time(s) and listed {ring.count} time(s)")

    # judge every marked ring
    for mark in marks:
        if mark.name not in listed:
            reasons.append(f"ring {mark.name} at {mark.where(dbu)} is marked but not listed")
            continue
        ring = listed[mark.name]
        found = judge_mark(mark, ring.kind, taps, licon, extraction, conductors, labels, dbu, ring.net)
        reasons.extend(found or hold_devices(mark, ring, devices, dbu))
    return reasons


def check_rings(path, top=None, rings_path=None):
    """Check that every device sits inside a closed, contacted, labelled ring of the kind it needs,
    that every matched set lies whole inside the openings of one such ring, and that no
    tap shape is a ring left open by a short gap.

    Every marked ring must be closed within its marked band, contacted on each side of
    its opening and joined to a labelled net. Given a ring list, every listed ring must
    also be found as a marked ring as often as it is placed, of its listed kind, joined
    to its listed net and around its listed devices, and every marked ring must be listed.

    Raises LayoutCheckError when the check cannot run on the layout or the list.
    """
    path = Path(path)
    layout = read_gds(path)
    cell = top_cell(layout, path, top)
    listed = None
    if rings_path is not None:
        try:
            listed_cell, listed = ring_list.read(rings_path)
        except ring_list.RingListError as error:
            raise LayoutCheckError(str(error)) from error
        if listed_cell != cell.name:
            raise LayoutCheckError(f"ring list {rings_path} is for {listed_cell}, not for {cell.name}")
    marks, mark_reasons = find_marks(layout, cell)
    set_reasons = check_sets(layout, cell)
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
    reasons.extend(set_reasons)

    # find rings left open by a short gap, marked or not
    reasons.extend(open_shapes(tap_regions(work, flat), work.dbu))

    # hold the marks against the list
    reasons.extend(mark_reasons)
    if listed is not None:
        # A PNP's base ring lies inside its n-well, so a ring holds a PNP when it holds the emitter
        cores = dict(devices)
        emitters = (region(work, flat, "diff") & region(work, flat, "pnp_marker")).merged()
        cores["pnp"] = [polygon.bbox() for polygon in emitters.each()]
        reasons.extend(check_listed(work, flat, marks, listed, extraction, conductors, labels, cores))
    else:
        reasons.extend(check_marked(work, flat, marks, extraction, conductors, labels))
    return RingResult(path, cell.name, rings, {kind: len(boxes) for kind, boxes in devices.items()}, reasons, marks,
                      listed or [])
