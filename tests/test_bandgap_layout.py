"""Bandgap layout tests"""

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from latwick import technology as tech
from latwick.catalog import BLOCK_SIZES
from latwick.checks import layout as layout_check
from latwick.devices import mim
from latwick.drawing import new_layout
from latwick.layout import bandgap
from latwick.primitives import transistor

ROOT = Path(__file__).resolve().parents[1]


def sizes():
    return json.loads(BLOCK_SIZES.read_text())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    directory = tmp_path_factory.mktemp("bandgap")
    print("drawing the bandgap from the committed sizes")
    return bandgap.write(directory)


def test_layout_check_passes(drawn, capsys):
    print("running the layout check on the bandgap")
    assert layout_check.main([str(drawn), "bandgap", "--rings", str(ROOT / "cells" / "bandgap.rings.toml")]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1] == "LAYOUT CHECK PASS"
    sets = sorted(line.split()[3] for line in lines if line.startswith("centroid  matched set"))
    print(f"  matched sets {sets}")
    assert sets == ["mirror_nfet_l2", "mirror_pfet_bandgap", "mirror_pfet_load", "pair_w10_l3",
                    "pnp_array_bandgap_matched", "resistor_array_bandgap"]


def test_ports_are_labelled_on_metal_in_the_top_cell(drawn):
    print("reading the top cell's labels")
    layout = db.Layout()
    layout.read(str(drawn))
    top = layout.cell("bandgap")
    labels = {shape.text.string for shape in top.shapes(layout.layer(*tech.LAYERS["met3_label"])).each()
              if shape.is_text()}
    assert labels == {"VDD", "VREF", "VSS"}


def stub(net, x1, y1, x2, y2):
    return bandgap.Stub(net, db.DBox(x1, y1, x2, y2), db.DPoint(x2, (y1 + y2) / 2))


@pytest.mark.parametrize("order", ["left first", "right first"])
def test_stubs_of_two_nets_just_inside_the_spacing_clash(order):
    print(f"two nets' stubs 0.135 um apart, {order}")
    first, second = stub("gate", 0.0, 0.0, 2.0, 0.3), stub("VREF", 1.0, 0.435, 3.0, 0.735)
    stubs = [first, second] if order == "left first" else [second, first]
    assert len(bandgap.conflicts(bandgap.Plan(left=stubs[:1], right=stubs[1:]))) == 1


def test_stubs_of_two_nets_at_the_spacing_pass():
    print("two nets' stubs 0.14 um apart")
    plan = bandgap.Plan(left=[stub("gate", 0.0, 0.0, 2.0, 0.3)], right=[stub("VREF", 1.0, 0.44, 3.0, 0.74)])
    assert bandgap.conflicts(plan) == []


def test_stubs_of_one_net_merge_when_they_touch_and_clash_when_they_do_not():
    print("one net's stubs overlapping, then 0.1 um apart")
    touching = bandgap.Plan(left=[stub("VSS", 0.0, 0.0, 2.0, 0.3)], right=[stub("VSS", 1.0, 0.2, 3.0, 0.5)])
    apart = bandgap.Plan(left=[stub("VSS", 0.0, 0.0, 2.0, 0.3)], right=[stub("VSS", 1.0, 0.4, 3.0, 0.7)])
    assert bandgap.conflicts(touching) == []
    assert len(bandgap.conflicts(apart)) == 1


def test_capacitors_of_two_sizes_are_refused():
    print("C1 and C2 units of different sizes")
    changed = sizes()
    changed["bandgap"]["compensation"]["w"] = 10.0
    with pytest.raises(ValueError, match="differ in size"):
        bandgap.check_capacitors(changed)


def test_mim_sides_outside_the_rules_are_refused():
    for side in (0.5, 30.5, 10.001):
        print(f"a MIM side of {side} um")
        with pytest.raises(ValueError):
            mim.mim_capacitor(new_layout(), side, 10.0)


def test_lone_transistor_refuses_a_source_off_the_rail():
    print("an nfet whose source is not VSS")
    with pytest.raises(ValueError, match="source"):
        transistor.transistor_netlist("lone", 1.0, 1.0, "nfet", "VDD", "out", "in")


def test_benches_equal_a_fresh_write(tmp_path):
    print("typing out the bandgap-alone benches again")
    subprocess.run([sys.executable, str(ROOT / "benches" / "write_bandgap_benches.py"), str(tmp_path)], check=True)
    for path in sorted(tmp_path.glob("*.sp")):
        print(f"  comparing {path.name}")
        assert path.read_text() == (ROOT / "benches" / path.name).read_text()


def test_two_vias_of_one_net_closer_than_their_spacing_clash():
    print("one net's stubs overlapping, their vias 0.395 um apart and then 0.4 um apart")
    close = bandgap.Plan(left=[stub("VSS", 0.0, 0.0, 2.0, 0.3)], right=[stub("VSS", 1.0, 0.24, 2.0, 0.85)])
    spaced = bandgap.Plan(left=[stub("VSS", 0.0, 0.0, 2.0, 0.3)], right=[stub("VSS", 1.0, 0.25, 2.0, 0.85)])
    assert len(bandgap.conflicts(close)) == 1
    assert bandgap.conflicts(spaced) == []


def test_single_row_resistor_array_steps_its_far_pins_out(tmp_path, capsys):
    print("drawing the bandgap with R2 at 11 units, where the resistor array falls back to one row")
    halved = sizes()
    halved["bandgap"]["resistors"]["R2"] = 11
    path = tmp_path / "halved.json"
    path.write_text(json.dumps(halved))
    gds = bandgap.write(tmp_path, path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("bandgap")
    array = next(instance for instance in top.each_inst() if instance.cell.name == "resistor_array_bandgap")
    print(f"  array from {array.dbbox().left:.2f} um, bandgap from {top.dbbox().left:.2f} um")
    assert top.dbbox().left < array.dbbox().left

    # check the risers and the sets
    assert layout_check.main([str(gds), "bandgap"]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "LAYOUT CHECK PASS"
