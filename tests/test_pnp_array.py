"""PNP array tests"""

import klayout.db as db
import pytest

from geometry import flat_region
from latwick import technology as tech
from latwick.devices.pnp import DEVICE, UNITS
from latwick.primitives.pnp_array import pnp_array, pnp_array_netlist


def label_points(cell, name):
    layout = cell.layout()
    layer = layout.layer(*tech.LAYERS[name])
    return {shape.text.string: shape.text.trans.disp for shape in cell.shapes(layer).each() if shape.is_text()}


@pytest.mark.parametrize("unit", sorted(UNITS))
def test_marker_islands_and_centre_emitter(unit):
    print(f"drawing the {unit} array")
    cell = pnp_array(unit)
    markers = flat_region(cell, "pnp_marker")
    print(f"  {markers.count()} marker islands")
    assert markers.count() == 9

    # find the emitter nets by their met2 labels
    labels = label_points(cell, "met2_label")
    assert set(labels) == {"EC", "EO"}
    met2 = flat_region(cell, "met2")
    nets = {}
    for port, point in labels.items():
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        nets[port] = met2.interacting(probe)
        assert nets[port].count() == 1, f"{port} label is not on one met2 shape"

    # follow each emitter net down its vias into the marker islands
    vias = flat_region(cell, "via")
    centre = markers.interacting(vias.interacting(nets["EC"]))
    outer = markers.interacting(vias.interacting(nets["EO"]))
    middle = cell.dbbox().center()
    print(f"  EC reaches {centre.count()} island, EO reaches {outer.count()}")
    assert centre.count() == 1
    assert centre.bbox().to_dtype(cell.layout().dbu).contains(middle)
    assert outer.count() == 8
    assert (outer & centre).is_empty()


@pytest.mark.parametrize("unit", sorted(UNITS))
def test_netlist_instances(unit):
    print(f"writing the {unit} netlist")
    text = pnp_array_netlist("pnp_array_test", unit)
    lines = [line.split() for line in text.splitlines() if line.startswith("XQ")]
    assert text.splitlines()[1].split() == [".subckt", "pnp_array_test", "EC", "EO", "B", "VSS"]
    assert text.rstrip().endswith(".ends")
    assert "m=" not in text
    assert len(lines) == 9
    assert lines[0][1:] == ["VSS", "B", "EC", DEVICE[unit]]
    for line in lines[1:]:
        assert line[1:] == ["VSS", "B", "EO", DEVICE[unit]]
    print("  nine instances, centre on EC")


def test_unknown_unit():
    print("asking for unit W9p99")
    with pytest.raises(ValueError):
        pnp_array("W9p99")
    with pytest.raises(ValueError):
        pnp_array_netlist("pnp_array_test", "W9p99")


def test_bandgap_netlist_has_b3_and_bases_on_vss():
    print("writing the bandgap array's netlist, one unit beside the array and every base on VSS")
    text = pnp_array_netlist("pnp_array_test", "W3p40L3p40", lone=1, base="VSS")
    lines = [line.split() for line in text.splitlines() if line.startswith("XQ")]
    assert text.splitlines()[1].split() == [".subckt", "pnp_array_test", "EC", "EO", "E3", "VSS"]
    assert len(lines) == 10
    assert all(line[2] == "VSS" for line in lines)
    assert [line[3] for line in lines].count("E3") == 1


def test_bandgap_array_draws_the_lone_unit_outside_the_matched_set():
    print("drawing the bandgap array")
    cell = pnp_array("W3p40L3p40", lone=1, base="VSS", name="pnp_array_test")
    layout = cell.layout()
    assert flat_region(cell, "pnp_marker").count() == 10
    assert set(label_points(cell, "met2_label")) == {"EC", "EO", "E3"}
    assert "B" not in label_points(cell, "met1_label")

    # find the marked set below the top cell, holding nine units
    children = [layout.cell(index) for index in cell.each_child_cell()]
    marked = [child for child in children if child.name == "pnp_array_test_matched"]
    assert len(marked) == 1
    assert flat_region(marked[0], "pnp_marker").count() == 9
    texts = [shape.text.string for shape in marked[0].shapes(layout.layer(*tech.LAYERS["text"])).each()]
    assert sorted(texts) == [tech.MATCHED_SET_TEXT, f"{tech.RING_MARK}:pnp_array_test_matched:20.350x20.350:0.410"]
    top_texts = [shape.text.string for shape in cell.shapes(layout.layer(*tech.LAYERS["text"])).each()]
    assert [text.split(":")[:2] for text in top_texts] == [[tech.RING_MARK, "pnp_array_test"]]
    print("  nine units in the marked set, the tenth beside it")


@pytest.mark.parametrize("arguments, message", [({"lone": -1}, "lone"), ({"base": "nokit"}, "base")])
def test_bad_arguments(arguments, message):
    print(f"asking for {arguments}")
    with pytest.raises(ValueError, match=message):
        pnp_array_netlist("pnp_array_test", "W3p40L3p40", **arguments)
