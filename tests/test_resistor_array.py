"""Resistor array tests"""

import klayout.db as db
import pytest

from geometry import flat_region
from latwick import technology as tech
from latwick.catalog import PRIMITIVE_CELLS
from latwick.devices.resistor import WIDTHS
from latwick.primitives.resistor_array import arrangement, resistor_array, resistor_array_netlist

CELLS = {name: entry["arguments"] for name, entry in PRIMITIVE_CELLS.items() if entry["primitive"] == "resistor_array"}


def label_point(cell, name, text):
    layer = cell.layout().layer(*tech.LAYERS[name])
    for shape in cell.shapes(layer).each():
        if shape.is_text() and shape.text.string == text:
            return shape.text.trans.disp
    raise AssertionError(f"no {text} label on {name}")


@pytest.mark.parametrize("name", sorted(CELLS))
def test_units_and_dummies(name):
    arguments = CELLS[name]
    print(f"drawing {name}")
    cell = resistor_array(**arguments)
    assert cell.name == name
    bodies = flat_region(cell, "poly_resistor")
    expected = arguments["units"] + 2 * arguments["dummies"]
    print(f"  {bodies.count()} bodies on poly_resistor, {expected} expected")
    assert bodies.count() == expected

    # find the dummies by their heads on the VSS metal
    point = label_point(cell, "met1_label", "VSS")
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    ground = flat_region(cell, "met1").interacting(probe)
    tied = flat_region(cell, "poly").interacting(ground)
    print(f"  {tied.count()} units tied to VSS")
    assert tied.count() == 2 * arguments["dummies"]

    # check the ports
    for group in arguments["groups"]:
        for end in ("A", "B"):
            label_point(cell, "met2_label", f"{group}_{end}")


@pytest.mark.parametrize("name", sorted(CELLS))
def test_common_centroid(name):
    groups = CELLS[name]["groups"]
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
    assert len(units) == arguments["units"] + 2 * arguments["dummies"]
    assert sum(1 for unit in units if unit[1:4] == ["VSS"] * 3) == 2 * arguments["dummies"]
    assert all(unit[4] == WIDTHS[arguments["width"]] and unit[5] == f"l={arguments['unit_length']:g}" for unit in units)
    assert "m=" not in text
