"""Common-centroid check"""

import argparse
import gzip
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from latwick import technology as tech
from latwick.checks import LayoutCheckError, guarded

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"
GROUND_NAMES = {"VSS", "VGND", "GND"}
KINDS = ("pnp", "resistor", "nfet", "pfet")

# Conductors from diffusion and tap up to metal 3, each connected to the next by its cut
STACK = [
    ("licon", ["diff", "ptap", "ntap", "poly"], "li"),
    ("mcon", ["li"], "met1"),
    ("via", ["met1"], "met2"),
    ("via2", ["met2"], "met3"),
]
METALS = ["li", "met1", "met2", "met3"]


@dataclass
class Group:
    """Units of one device kind on one net."""

    kind: str
    net: str
    units: list = field(default_factory=list)
    dbu: float = tech.DBU
    family: object = None
    set: str = ""

    def centroid_dbu(self):
        """Return the mean of the unit centres in database units, exactly."""
        count = len(self.units)
        x = Fraction(sum(box.left + box.right for box in self.units), 2 * count)
        y = Fraction(sum(box.bottom + box.top for box in self.units), 2 * count)
        return x, y

    def centroid_um(self):
        x, y = self.centroid_dbu()
        return float(x) * self.dbu, float(y) * self.dbu

    def line(self):
        x, y = self.centroid_um()
        return (f"{self.kind:<9s} {self.net:<24s} {len(self.units):3d} units  centroid ({x:.5f}, {y:.5f}) um"
                f"  in {self.set}")


@dataclass
class CentroidResult:
    """Outcome of the check on one top cell."""

    path: Path
    top: str
    groups: list
    dummies: dict
    reasons: list
    sets: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.reasons


def find_sets(layout, cell):
    """Return the place of every matched set below and in a cell, as {set cell index: [transformation]}.

    A matched primitive marks its own top cell, so each instance of that cell,
    however deep, is one set, and the cell itself is one when it is the top.
    """
    index = layout.find_layer(*tech.LAYERS["text"])
    if index is None:
        return {}
    places = {}
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and shape.text_string == tech.MATCHED_SET_TEXT:
            places.setdefault(shapes.cell_index(), []).append(shapes.trans())
        shapes.next()
    return places


def holds_devices(layout, cell):
    """Tell whether a cell holds a PNP marker, a resistor body or a MOS channel anywhere below it."""
    channels = region(layout, cell, "diff") & region(layout, cell, "poly")
    bodies = region(layout, cell, "poly_resistor") & region(layout, cell, "xhigh_resistor_marker")
    return not (region(layout, cell, "pnp_marker").is_empty() and channels.is_empty() and bodies.is_empty())


def check_centroids(path, top=None):
    """Check that the matched groups of each device kind share one centroid within each matched set.

    Devices outside a matched set are not compared. Raises LayoutCheckError when
    the check cannot run on the layout.
    """
    path = Path(path)
    layout = read_gds(path)
    cell = top_cell(layout, path, top)
    grid_dbu(layout)

    # find the matched sets
    sets = find_sets(layout, cell)
    if not sets:
        if not holds_devices(layout, cell):
            raise LayoutCheckError(
                f"no PNP units (pnp marker {layer_name('pnp_marker')}), no resistor units "
                f"(poly_resistor {layer_name('poly_resistor')} with xhigh marker "
                f"{layer_name('xhigh_resistor_marker')}) and no MOS fingers (poly over diff) "
                f"in top cell {cell.name} of {path}"
            )
        return CentroidResult(path, cell.name, [], {}, [], {}, [
            f"no matched set is marked in {cell.name}, so there is nothing to match"])

    # check each set cell once, since every instance of it is the same drawing
    groups, reasons, notes = [], [], []
    dummies = {}
    for index in sorted(sets, key=lambda index: layout.cell(index).name):
        name = layout.cell(index).name
        notes.append(f"matched set {name} placed {len(sets[index])} time(s)")
        set_groups, set_dummies, set_reasons, set_notes = check_set(layout, index, path)
        groups.extend(set_groups)
        reasons.extend(set_reasons)
        notes.extend(set_notes)
        for kind, count in set_dummies.items():
            dummies[kind] = dummies.get(kind, 0) + count
    return CentroidResult(path, cell.name, groups, dummies, reasons,
                          {layout.cell(index).name: len(places) for index, places in sets.items()}, notes)


def check_set(layout, index, path):
    """Return the groups, dummy counts, reasons and notes of one matched set, read from its cell alone."""
    work = layout.dup()
    cell = work.cell(index)
    name = cell.name

    # flatten a copy so every unit lands in one circuit, named by the set's own ports
    drop_inner_labels(work, cell)
    cell.flatten(True)
    extraction, conductors, labels = extract(work, cell)

    # find units and their nets
    units = {
        "pnp": pnp_units(work, cell, extraction, conductors),
        "resistor": resistor_units(work, cell, extraction, conductors),
    }
    units.update(mos_units(work, cell, extraction, conductors))
    if not any(units.values()):
        raise LayoutCheckError(f"matched set {name} of {path} holds no PNP unit, resistor unit or MOS finger")

    # group units by net, leaving out dummies
    groups, notes = [], []
    dummies = {}
    for kind in KINDS:
        if not units[kind]:
            continue
        kind_groups, dummies[kind] = group_units(kind, units[kind], extraction, conductors, labels, work.dbu)
        if not kind_groups:
            raise LayoutCheckError(f"every {kind} unit of matched set {name} is a dummy, so the set is garbled")
        for group in kind_groups:
            group.set = name
        if len(kind_groups) == 1:
            notes.append(f"matched set {name}: its {kind} units form one group ({kind_groups[0].net}), "
                         f"so there is nothing to match")
        groups.extend(kind_groups)

    # compare centroids within each kind, and for MOS within each shared source
    reasons = []
    families = {}
    for group in groups:
        families.setdefault((group.kind, group.family), []).append(group)
    for members in families.values():
        reasons.extend(mismatches(members, work.dbu))
    return groups, dummies, reasons, notes


def read_gds(path):
    if not path.exists():
        raise LayoutCheckError(f"layout file {path} not found")
    if not path.is_file():
        raise LayoutCheckError(f"layout path {path} is not a file")

    # check the header first because KLayout also reads other formats
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
        if header[:2] == GZIP_MAGIC:
            with gzip.open(path, "rb") as stream:
                header = stream.read(4)
    except (OSError, EOFError) as error:
        raise LayoutCheckError(f"layout file {path} could not be read: {error}") from error
    if header != GDS_HEADER:
        raise LayoutCheckError(f"layout file {path} is not GDS (it does not start with a GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"layout file {path} is not readable GDS: {error}") from error
    return layout


def top_cell(layout, path, top):
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            tops = ", ".join(c.name for c in layout.top_cells()) or "none"
            raise LayoutCheckError(f"top cell {top} not found in {path} (its top cells are {tops})")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutCheckError(f"layout file {path} holds no cells")
    if len(tops) > 1:
        names = ", ".join(c.name for c in tops)
        raise LayoutCheckError(f"layout file {path} has several top cells ({names}), name the one to check")
    return tops[0]


def grid_dbu(layout):
    steps = tech.GRID / layout.dbu
    if abs(steps - round(steps)) > 1e-9 or round(steps) < 1:
        raise LayoutCheckError(
            f"database unit {layout.dbu} um does not divide the {tech.GRID} um grid into whole steps"
        )
    return round(steps)


def drop_inner_labels(layout, top):
    """Remove the labels of every cell below the top, whose ports alone name nets."""
    layers = [layout.layer(*tech.LAYERS[f"{metal}_{purpose}"]) for metal in METALS for purpose in ("label", "pin")]
    for index in top.called_cells():
        for layer in layers:
            shapes = layout.cell(index).shapes(layer)
            for text in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(text)


def layer_name(name):
    number, datatype = tech.LAYERS[name]
    return f"{number}/{datatype}"


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))


def extract(layout, cell):
    """Return the extracted nets, the conductor layers and the label layers by metal."""
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    conductors = {}

    # make the drawn conductors and cuts
    for name in ["licon", "li", "mcon", "met1", "via", "met2", "via2", "met3"]:
        conductors[name] = extraction.make_layer(layout.layer(*tech.LAYERS[name]), name)

    # cut the resistor bodies out of poly, so that the two heads of a unit are two nets
    poly = extraction.make_layer(layout.layer(*tech.LAYERS["poly"]), "poly_drawn")
    body = extraction.make_layer(layout.layer(*tech.LAYERS["poly_resistor"]), "poly_resistor")
    marker = extraction.make_layer(layout.layer(*tech.LAYERS["xhigh_resistor_marker"]), "xhigh_marker")
    conductors["poly"] = poly - (body & marker)
    extraction.register(conductors["poly"], "poly")

    # cut the channels out of diffusion, so that a finger's source and drain are two nets
    diff = extraction.make_layer(layout.layer(*tech.LAYERS["diff"]), "diff_drawn")
    conductors["diff"] = diff - poly
    extraction.register(conductors["diff"], "diff")

    # split tap into p-tap and n-tap by the p implant
    tap = extraction.make_layer(layout.layer(*tech.LAYERS["tap"]), "tap")
    psdm = extraction.make_layer(layout.layer(*tech.LAYERS["psdm"]), "psdm")
    conductors["ptap"] = tap & psdm
    conductors["ntap"] = tap - psdm
    extraction.register(conductors["ptap"], "ptap")
    extraction.register(conductors["ntap"], "ntap")

    # connect each cut to the conductors below and above
    for name in conductors:
        extraction.connect(conductors[name])
    for cut, lower, upper in STACK:
        for below in lower:
            extraction.connect(conductors[below], conductors[cut])
        extraction.connect(conductors[cut], conductors[upper])

    # attach labels from the label and pin layers of each metal
    labels = {}
    for metal in METALS:
        labels[metal] = []
        for purpose in ("label", "pin"):
            name = f"{metal}_{purpose}"
            texts = extraction.make_text_layer(layout.layer(*tech.LAYERS[name]), f"{name}_text")
            extraction.connect(conductors[metal], texts)
            labels[metal].append(texts)

    extraction.extract_netlist()
    return extraction, conductors, labels


def inner_point(polygon):
    """Return a point inside a polygon, taken from its largest trapezoid."""
    piece = max(polygon.decompose_trapezoids(), key=lambda trapezoid: trapezoid.area())
    points = list(piece.each_point())
    return db.Point(
        sum(point.x for point in points) // len(points),
        sum(point.y for point in points) // len(points),
    )


def microns(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def pnp_units(layout, cell, extraction, conductors):
    """Return (unit box, net) for each PNP marker island, the net being its emitter's."""
    islands = region(layout, cell, "pnp_marker").merged()
    emitters = region(layout, cell, "diff") & region(layout, cell, "psdm")
    units = []
    for island in islands.each():
        where = microns(island.bbox().center(), layout.dbu)
        inside = (emitters & db.Region(island)).merged()
        nets = {}
        for emitter in inside.each():
            net = extraction.probe_net(conductors["diff"], inner_point(emitter))
            if net is None:
                raise LayoutCheckError(f"PNP emitter in the unit at {where} has no net")
            nets[net.cluster_id] = net
        if not nets:
            raise LayoutCheckError(f"PNP unit at {where} has no emitter (diff with psdm) inside its marker")
        if len(nets) > 1:
            raise LayoutCheckError(f"PNP unit at {where} has emitters on {len(nets)} different nets")
        units.append((island.bbox(), next(iter(nets.values()))))
    return units


def end_nets(extraction, conductor, pieces, device, what, where):
    """Return the nets of the two pieces that touch a device, such as a resistor's heads or a finger's diffusion ends."""
    ends = pieces.interacting(db.Region(device))
    if ends.count() != 2:
        raise LayoutCheckError(f"the {what} at {where} has {ends.count()} ends, expected 2")
    nets = []
    for end in ends.each():
        net = extraction.probe_net(conductor, inner_point(end))
        if net is None:
            raise LayoutCheckError(f"an end of the {what} at {where} has no net")
        nets.append(net)
    return tuple(nets)


def resistor_units(layout, cell, extraction, conductors):
    """Return (unit box, (net, net)) for each resistor body, the nets being its two heads'."""
    bodies = (region(layout, cell, "poly_resistor") & region(layout, cell, "xhigh_resistor_marker")).merged()
    heads = (region(layout, cell, "poly") - bodies).merged()
    units = []
    for body in bodies.each():
        where = microns(body.bbox().center(), layout.dbu)
        units.append((body.bbox(), end_nets(extraction, conductors["poly"], heads, body, "resistor unit", where)))
    return units


def mos_units(layout, cell, extraction, conductors):
    """Return {"nfet": units, "pfet": units}, each unit (channel box, (gate net, net, net)), the last two its diffusion ends'."""
    diff = region(layout, cell, "diff")
    poly = region(layout, cell, "poly")
    nwell = region(layout, cell, "nwell")
    channels = (diff & poly).merged()
    ends = (diff - poly).merged()
    units = {"nfet": [], "pfet": []}
    for channel in channels.each():
        where = microns(channel.bbox().center(), layout.dbu)
        nets = end_nets(extraction, conductors["diff"], ends, channel, "MOS finger", where)
        gate = extraction.probe_net(conductors["poly"], inner_point(channel))
        if gate is None:
            raise LayoutCheckError(f"the gate of the MOS finger at {where} has no net")
        kind = "pfet" if nwell.covering(db.Region(channel)).count() else "nfet"
        units[kind].append((channel.bbox(), (gate, *nets)))
    return units


def mos_groups(kind, units, extraction, labels, dbu):
    """Return the drain groups of MOS fingers and the count of dummies.

    A dummy has its two diffusion ends on one net. Of each finger's two ends, the
    net that more fingers share is its source, and the fingers are grouped by
    drain net within each shared source, so a mirror's outputs and a pair's two
    sides are compared with each other.
    """
    active = []
    dummies = 0
    for box, (gate, first, second) in units:
        if first.cluster_id == second.cluster_id:
            dummies += 1
        else:
            active.append((box, first, second))
    shared = {}
    for _, first, second in active:
        for net in (first, second):
            shared[net.cluster_id] = shared.get(net.cluster_id, 0) + 1

    # group by drain under each source
    groups = {}
    unlabelled = []
    for box, first, second in active:
        source, drain = sorted((first, second), key=lambda net: (-shared[net.cluster_id], net.cluster_id))
        names = net_labels(extraction, drain, labels)
        if not names:
            unlabelled.append(microns(box.center(), dbu))
            continue
        key = (source.cluster_id, drain.cluster_id)
        groups.setdefault(key, Group(kind, ",".join(sorted(names)), dbu=dbu, family=source.cluster_id))
        groups[key].units.append(box)
    if unlabelled:
        raise unlabelled_error(kind, unlabelled)
    return sorted(groups.values(), key=lambda group: (group.net, group.centroid_dbu())), dummies


def net_labels(extraction, net, labels):
    names = set()
    for metal in METALS:
        for texts in labels[metal]:
            names.update(text.string for text in extraction.shapes_of_net(net, texts, True).each())
    return names


def is_ground(extraction, net, names, conductors):
    if {name.upper() for name in names} & GROUND_NAMES:
        return True
    return not extraction.shapes_of_net(net, conductors["ptap"], True).is_empty()


def unlabelled_error(kind, places):
    shown = ", ".join(places[:4]) + (" and more" if len(places) > 4 else "")
    return LayoutCheckError(
        f"{len(places)} {kind} unit(s) at {shown} sit on unlabelled nets "
        f"that need a label on li, met1, met2 or met3"
    )


def group_units(kind, units, extraction, conductors, labels, dbu):
    """Return the groups of one device kind and the count of its dummies."""
    if kind == "resistor":
        return resistor_groups(units, extraction, conductors, labels, dbu)
    if kind in ("nfet", "pfet"):
        return mos_groups(kind, units, extraction, labels, dbu)

    # a PNP group is every unit whose emitter is on one net
    groups = {}
    unlabelled = []
    for box, net in units:
        names = net_labels(extraction, net, labels)
        if not names:
            unlabelled.append(microns(box.center(), dbu))
            continue
        groups.setdefault(net.cluster_id, Group(kind, ",".join(sorted(names)), dbu=dbu)).units.append(box)
    if unlabelled:
        raise unlabelled_error(kind, unlabelled)
    return sorted(groups.values(), key=lambda group: (group.net, group.centroid_dbu())), 0


def resistor_groups(units, extraction, conductors, labels, dbu):
    """Return the series chains of resistor units and the count of dummies.

    A dummy has both heads on ground or its two heads joined. Units are chained
    through unlabelled nets that join exactly two heads and nothing else, so two
    chains that meet at a labelled node, or share a ground at one end, stay apart.
    """
    names = {}
    grounded = {}
    for _, ends in units:
        for net in ends:
            if net.cluster_id not in names:
                names[net.cluster_id] = net_labels(extraction, net, labels)
                grounded[net.cluster_id] = is_ground(extraction, net, names[net.cluster_id], conductors)

    # leave out the dummies
    active = []
    dummies = 0
    for box, ends in units:
        first, second = (net.cluster_id for net in ends)
        if first == second or (grounded[first] and grounded[second]):
            dummies += 1
        else:
            active.append((box, (first, second)))

    # chain units through their unlabelled two-head links
    heads = {}
    for index, (_, ends) in enumerate(active):
        for net in ends:
            heads.setdefault(net, []).append(index)
    parent = list(range(len(active)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for net, members in heads.items():
        if len(members) == 2 and not names[net] and not grounded[net]:
            parent[root(members[0])] = root(members[1])

    # name each chain by the labels of the nets at its ends
    chains = {}
    for index, (box, ends) in enumerate(active):
        chain = chains.setdefault(root(index), {"units": [], "ends": set()})
        chain["units"].append(box)
        for net in ends:
            if names[net] or grounded[net] or len(heads[net]) != 2:
                chain["ends"].add(net)
    groups, unlabelled = [], []
    for chain in chains.values():
        labelled = sorted(set().union(*(names[net] for net in chain["ends"])) if chain["ends"] else set())
        if not labelled:
            unlabelled.extend(microns(box.center(), dbu) for box in chain["units"])
            continue
        group = Group("resistor", ",".join(labelled), dbu=dbu)
        group.units.extend(chain["units"])
        groups.append(group)
    if unlabelled:
        raise unlabelled_error("resistor", unlabelled)
    return sorted(groups, key=lambda group: (group.net, group.centroid_dbu())), dummies


def mismatches(groups, dbu):
    """Return why the groups of one kind do not share one centroid, a line for each pair apart.

    The centroids are exact fractions of a database unit, and they must be equal,
    since one unit of a group of n moved by a grid step shifts its group's
    centroid by only 1/n of a step.
    """
    reasons = []
    for index, first in enumerate(groups):
        for second in groups[index + 1 :]:
            (x1, y1), (x2, y2) = first.centroid_dbu(), second.centroid_dbu()
            if (x1, y1) == (x2, y2):
                continue
            apart = math.sqrt((x1 - x2) ** 2 + (y1 - y2) ** 2) * dbu
            reasons.append(
                f"{first.kind} centroids of {first.net} ({len(first.units)} units) and {second.net} "
                f"({len(second.units)} units) lie {apart:.7f} um apart, where they must coincide exactly"
            )
    return reasons


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m latwick.checks.centroid",
        description="Check that the matched groups within each matched set share a common centroid.",
    )
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("top", nargs="?", help="top cell (default: the single top cell)")
    arguments = parser.parse_args(argv)

    # run the check, treating a crash as a check that could not run
    result, status = guarded("CENTROID", arguments.layout, lambda: check_centroids(arguments.layout, arguments.top))
    if status:
        return status

    # report each set, group and the verdict
    for note in result.notes:
        print(f"centroid  {note}")
    for group in result.groups:
        print(group.line())
    if result.passed:
        print("CENTROID PASS")
        return 0
    for reason in result.reasons:
        print(f"CENTROID FAIL: {reason}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
