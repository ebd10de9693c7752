"""Centroid check on the built cells and on moved units"""

import klayout.db as db
import pytest

from latwick import build
from latwick import technology as tech
from latwick.catalog import PRIMITIVE_CELLS
from latwick.checks.centroid import check_centroids

# The twelve one-unit moves that passed a tolerance of one grid step, each given
# by its cell, the lower-left corner of the moved instance in um, and the move
MOVES = [
    ("pnp_array_w0p68", (3.98, 7.96), "x", 3),
    ("pnp_array_w0p68", (7.96, 3.98), "x", 1),
    ("pnp_array_w0p68", (7.96, 7.96), "y", 5),
    ("pnp_array_w3p40", (6.70, 13.40), "y", 1),
    ("resistor_array_w0p69", (0.90, 0.0), "x", 1),
    ("resistor_array_w0p69", (1.80, 0.0), "y", 1),
    ("resistor_array_w0p69", (12.60, 0.0), "x", 1),
    ("resistor_array_w0p69", (13.50, 0.0), "y", 3),
    ("resistor_array_w1p41", (19.44, 0.0), "x", 10),
    ("resistor_array_w1p41", (22.68, 0.0), "x", 5),
    ("resistor_array_w1p41", (24.30, 0.0), "x", 3),
    ("resistor_array_w1p41", (30.78, 0.0), "x", 10),
]


# One finger of each MOS cell, counted left to right and bottom to top over its
# diffusions, the first one past the dummy at the left end of the first row
FINGER_MOVES = [
    ("mirror_pfet_l16", 1),
    ("mirror_nfet_l2", 1),
    ("pair_w10_l3", 1),
    ("pair_w4_l1", 1),
]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    directory = tmp_path_factory.mktemp("gds")
    for name in build.cell_names():
        print(f"drawing {name}")
        build.write_layout(name, directory)
    return directory


# A guard ring cell holds no device, so only the layout check's ring part reads it
MATCHED_CELLS = [name for name in build.cell_names()
                 if PRIMITIVE_CELLS[name]["primitive"] not in ("ptap_guard_ring", "nwell_guard_ring")]


@pytest.mark.parametrize("name", MATCHED_CELLS)
def test_built_cell_passes(name, built):
    print(f"checking {name}")
    result = check_centroids(built / f"{name}.gds", name)
    for group in result.groups:
        print("  " + group.line())
    assert result.passed, result.reasons


def move_instance(source, target, name, corner, axis, steps):
    """Move the unit instance placed at a corner by whole grid steps, in a copy of a built cell."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(name)
    x, y = (round(value / layout.dbu) for value in corner)
    found = [instance for instance in top.each_inst() if (instance.trans.disp.x, instance.trans.disp.y) == (x, y)]
    assert len(found) == 1, f"{len(found)} instances of {name} sit at {corner}"
    step = round(tech.GRID / layout.dbu) * steps
    shift = db.Vector(step, 0) if axis == "x" else db.Vector(0, step)
    found[0].transform(db.Trans(shift))
    layout.write(str(target))
    return target


@pytest.mark.parametrize("name, corner, axis, steps", MOVES)
def test_moved_unit_fails(name, corner, axis, steps, built, tmp_path):
    print(f"moving the unit of {name} at {corner} um by {steps} grid steps in {axis}")
    moved = move_instance(built / f"{name}.gds", tmp_path / f"{name}.gds", name, corner, axis, steps)
    result = check_centroids(moved, name)
    for group in result.groups:
        print("  " + group.line())
    print(f"  reasons: {result.reasons}")
    assert not result.passed


def move_finger(source, target, name, index, steps=1):
    """Move one finger's diffusion and gate by whole grid steps in x, in a copy of a built cell."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(name)
    diff = layout.layer(*tech.LAYERS["diff"])
    poly = layout.layer(*tech.LAYERS["poly"])
    shapes = sorted(top.shapes(diff).each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
    chosen = shapes[index]
    step = db.Trans(db.Vector(round(tech.GRID / layout.dbu) * steps, 0))
    gates = [shape for shape in top.shapes(poly).each()
             if shape.bbox().overlaps(chosen.bbox()) and shape.bbox().top > chosen.bbox().top]
    assert len(gates) == 1, f"{len(gates)} gate stripes cross the chosen finger of {name}"
    for shape in [chosen, gates[0]]:
        shape.transform(step)
    layout.write(str(target))
    return target


@pytest.mark.parametrize("name, index", FINGER_MOVES)
def test_moved_finger_fails(name, index, built, tmp_path):
    print(f"moving finger {index} of {name} by one grid step in x")
    moved = move_finger(built / f"{name}.gds", tmp_path / f"{name}.gds", name, index)
    result = check_centroids(moved, name)
    for group in result.groups:
        print("  " + group.line())
    print(f"  reasons: {result.reasons}")
    assert not result.passed
