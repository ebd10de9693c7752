"""Resistor array tests"""

import klayout.db as db
import pytest

from geometry import flat_region
from latwick import technology as tech
from latwick.catalog import PRIMITIVE_CELLS
from latwick.devices.resistor import WIDTHS
from latwick.checks.centroid import check_centroids
from latwick.drawing import new_layout
from latwick.primitives.resistor_array import arrangement, resistor_array, resistor_array_netlist, row_counts

CELLS = {name: entry["arguments"] for name, entry in PRIMITIVE_CELLS.items() if entry["primitive"] == "resistor_array"}
BANDGAP = "resistor_array_bandgap"

# Two mirrored rows of 4, 20 and 96 units of 18.4 um, as the bandgap's earlier sizing drew them.
# The bandgap's array now fits in one row, and this case keeps the two-row drawing tested.
TWO_ROWS = "resistor_array_two_rows"
TWO_ROW_ARGUMENTS = {"width": 1.41, "unit_length": 18.4, "units": 120, "groups": {"R1": 4, "R2": 20, "R3": 96},
                     "dummies": 1, "rows": 2}

# Layers that only name nets or mark the cell, left out when comparing shapes
NAMING_LAYERS = {"text"} | {name for name in tech.LAYERS if name.endswith(("_label", "_pin"))}


def label_point(cell, name, text):
    layer = cell.layout().layer(*tech.LAYERS[name])
    for shape in cell.shapes(layer).each():
        if shape.is_text() and shape.text.string == text:
            return shape.text.trans.disp
    raise AssertionError(f"no {text} label on {name}")


def netlist_units(name, arguments):
    """Return the (name, first node, second node) of every resistor line of a cell's netlist."""
    lines = resistor_array_netlist(name, **arguments).splitlines()
    return [tuple(line.split()[:3]) for line in lines if line.startswith("XR")]


def chain_length(units, start, end):
    """Walk a series chain from one port to the other and return how many units it passes."""
    joined = {}
    for unit, first, second in units:
        joined.setdefault(first, []).append(unit)
        joined.setdefault(second, []).append(unit)
    nodes = {unit: (first, second) for unit, first, second in units}
    assert len(joined[start]) == 1, f"{start} joins {len(joined[start])} units"
    node, unit = start, joined[start][0]
    for length in range(1, len(units) + 1):
        first, second = nodes[unit]
        node = second if node == first else first
        if node == end:
            return length
        assert len(joined[node]) == 2, f"inner node {node} joins {len(joined[node])} units"
        unit = next(other for other in joined[node] if other != unit)
    raise AssertionError(f"the chain from {start} never reaches {end}")


@pytest.mark.parametrize("name", sorted(CELLS))
def test_units_and_dummies(name):
    arguments = CELLS[name]
    print(f"drawing {name}")
    cell = resistor_array(**arguments, name=name)
    assert cell.name == name
    bodies = flat_region(cell, "poly_resistor")
    rows = arguments.get("rows", 1)
    expected = arguments["units"] + 2 * arguments["dummies"] * rows
    print(f"  {bodies.count()} bodies on poly_resistor, {expected} expected")
    assert bodies.count() == expected

    # find the dummies by their heads on the VSS metal
    point = label_point(cell, "met1_label", "VSS")
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    ground = flat_region(cell, "met1").interacting(probe)
    tied = flat_region(cell, "poly").interacting(ground)
    print(f"  {tied.count()} units tied to VSS")
    assert tied.count() == 2 * arguments["dummies"] * rows

    # check the ports
    for group in arguments["groups"]:
        for end in ("A", "B"):
            label_point(cell, "met2_label", f"{group}_{end}")


@pytest.mark.parametrize("name", sorted(CELLS))
def test_common_centroid(name):
    arguments = CELLS[name]
    groups = row_counts(arguments["groups"], arguments.get("rows", 1))
    slots = arrangement(groups)
    centroids = {group: sum(i for i, g in enumerate(slots) if g == group) / count for group, count in groups.items()}
    print(f"{name}: {''.join(group[-1] for group in slots)}, centroids {centroids}")
    assert len(slots) == sum(groups.values())
    assert all(abs(value - (len(slots) - 1) / 2) < 1e-9 for value in centroids.values())


def test_group_mismatch_raises():
    print("drawing 24 units for groups of 25")
    with pytest.raises(ValueError):
        resistor_array(1.41, 18.4, 24, {"R1": 4, "R2": 21}, 1)
    with pytest.raises(ValueError):
        resistor_array_netlist("mismatch", 1.41, 18.4, 24, {"R1": 4, "R2": 21}, 1)


def test_unknown_width_raises():
    print(f"drawing a 0.5 um wide unit, widths are {sorted(WIDTHS)}")
    with pytest.raises(ValueError):
        resistor_array(0.5, 8.0, 16, {"RA": 8, "RB": 8}, 1)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_netlist_lines_and_pins(name):
    arguments = CELLS[name]
    print(f"writing the {name} netlist")
    text = resistor_array_netlist(name, **arguments)
    lines = text.splitlines()
    ports = [f"{group}_{end}" for group in arguments["groups"] for end in ("A", "B")]
    assert lines[1].split() == [".subckt", name, *ports, "VSS"]
    assert lines[-1] == ".ends"
    units = [line.split() for line in lines if line.startswith("XR")]
    print(f"  {len(units)} resistor lines")
    rows = arguments.get("rows", 1)
    assert len(units) == arguments["units"] + 2 * arguments["dummies"] * rows
    assert sum(1 for unit in units if unit[1:4] == ["VSS"] * 3) == 2 * arguments["dummies"] * rows
    assert all(unit[4] == WIDTHS[arguments["width"]] and unit[5] == f"l={arguments['unit_length']:g}" for unit in units)
    assert "m=" not in text


@pytest.mark.parametrize("name", sorted(CELLS))
def test_each_group_is_one_chain(name):
    arguments = CELLS[name]
    units = netlist_units(name, arguments)
    for group, count in arguments["groups"].items():
        length = chain_length(units, f"{group}_A", f"{group}_B")
        print(f"{name}: {group}_A to {group}_B through {length} units, {count} expected")
        assert length == count
        members = [unit for unit in units if any(node.startswith(f"{group}_") for node in unit[1:])]
        assert len(members) == count


def row_length(arguments):
    """Return the bodies of one row of a two-row array, its half of the units and a dummy at each end."""
    return sum(arguments["groups"].values()) // 2 + 2 * arguments["dummies"]


def test_two_rows_hold_units_and_dummies():
    arguments = TWO_ROW_ARGUMENTS
    print(f"drawing {TWO_ROWS} in {arguments['rows']} rows")
    cell = resistor_array(**arguments)

    # count the bodies of each row by their height
    rows = {}
    for body in flat_region(cell, "poly_resistor").each():
        rows.setdefault(body.bbox().center().y, []).append(body)
    sizes = sorted(len(bodies) for bodies in rows.values())
    row = row_length(arguments)
    print(f"  bodies in each row {sizes}, {row} expected")
    assert sizes == [row, row]

    # count the dummies of each row in the netlist
    units = netlist_units(TWO_ROWS, arguments)
    halves = [units[:row], units[row:]]
    dummies = [sum(1 for _, first, second in half if first == second == "VSS") for half in halves]
    print(f"  dummies in each row {dummies}")
    assert dummies == [2, 2]
    assert [half[0][1:] for half in halves] == [("VSS", "VSS")] * 2
    assert [half[-1][1:] for half in halves] == [("VSS", "VSS")] * 2


def test_two_rows_are_mirror_images():
    arguments = TWO_ROW_ARGUMENTS
    print(f"drawing {TWO_ROWS}")
    cell = resistor_array(**arguments)
    box = flat_region(cell, "poly_resistor").bbox()
    mirror = db.Trans(db.Trans.M0, db.Vector(0, box.bottom + box.top))

    # compare the shapes of every drawn layer with their mirror image about the channel
    for name in sorted(set(tech.LAYERS) - NAMING_LAYERS):
        shapes = flat_region(cell, name)
        if shapes.is_empty():
            continue
        print(f"  {name}: {shapes.count()} polygons")
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), f"{name} is not mirrored about the channel"

    # check that each pair of mirrored units belongs to one group
    units = netlist_units(TWO_ROWS, arguments)
    groups = [{node.rsplit("_", 1)[0] for node in unit[1:]} for unit in units]
    row = row_length(arguments)
    print(f"  {sum(1 for first, second in zip(groups[:row], groups[row:]) if first == second)} of {row} pairs in one group")
    assert groups[:row] == groups[row:]


def test_bandgap_groups_share_one_centroid(tmp_path):
    arguments = CELLS[BANDGAP]
    print(f"drawing {BANDGAP} and running the centroid check")
    layout = new_layout()
    resistor_array(**arguments, layout=layout, name=BANDGAP)
    path = tmp_path / f"{BANDGAP}.gds"
    layout.write(str(path))
    result = check_centroids(path)
    for group in result.groups:
        print(f"  {group.line()}")
    assert result.passed
    assert {group.net: len(group.units) for group in result.groups} == {
        f"{group}_A,{group}_B": count for group, count in arguments["groups"].items()}


def test_rows_that_split_a_group_raise():
    print("drawing groups of 4 and 21 units in two rows")
    with pytest.raises(ValueError):
        resistor_array(1.41, 18.4, 25, {"R1": 4, "R2": 21}, 1, rows=2)
    with pytest.raises(ValueError):
        resistor_array_netlist("split", 1.41, 18.4, 25, {"R1": 4, "R2": 21}, 1, rows=2)
    print("drawing groups of 6 and 12 units in three rows")
    with pytest.raises(ValueError):
        resistor_array(1.41, 18.4, 18, {"R1": 6, "R2": 12}, 1, rows=3)
