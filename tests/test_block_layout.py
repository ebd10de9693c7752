"""Whole block layout tests"""

from pathlib import Path

import klayout.db as db
import pytest

from latwick import technology as tech
from latwick.checks import layout as layout_check
from latwick.layout import bandgap_vco

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    directory = tmp_path_factory.mktemp("block")
    print("drawing the whole block from the committed sizes")
    return bandgap_vco.write(directory)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("bandgap_vco")


def test_layout_check_passes(drawn, capsys):
    print("running the layout check on the whole block")
    assert layout_check.main([str(drawn), "bandgap_vco", "--rings", str(ROOT / "cells" / "bandgap_vco.rings.toml")]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "LAYOUT CHECK PASS"


def port_labels(layout, top):
    """Return {port: label point} of the labels on every metal's label layer of the top cell."""
    found = {}
    for metal in ("met2", "met3", "met4"):
        for shape in top.shapes(layout.layer(*tech.LAYERS[f"{metal}_label"])).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(shape.dtext)
    return found


def test_ports_are_labelled_in_the_top_cell(drawn):
    print("reading the top cell's labels")
    layout, top = read(drawn)
    labels = port_labels(layout, top)
    print(f"  {sorted(labels)}")
    assert set(labels) == {"VDD", "VSS", "VREF", "CLK"}
    assert all(len(points) == 1 for points in labels.values())


def test_clock_and_vref_leave_at_opposite_edges(drawn):
    print("comparing the CLK and VREF pins with the block's edges")
    layout, top = read(drawn)
    labels = port_labels(layout, top)
    (clock,), (vref,) = labels["CLK"], labels["VREF"]
    extent = top.dbbox()
    print(f"  CLK at {clock.y:.2f} um, VREF at {vref.y:.2f} um, block from {extent.bottom:.2f} to {extent.top:.2f} um")
    assert abs(clock.y - extent.bottom) < 1.5
    assert abs(vref.y - extent.top) < 1.5


def test_ring_stands_inside_the_bandgaps_corner(drawn):
    print("comparing the ring's box with the bandgap's")
    layout, top = read(drawn)
    boxes = {instance.cell.name: instance.dbbox() for instance in top.each_inst()}
    ring, core = boxes["ring_vco"], boxes["bandgap"]
    print(f"  ring {ring}, bandgap {core}")
    assert ring.bottom >= core.bottom and ring.top <= core.top
    assert ring.left > core.left
