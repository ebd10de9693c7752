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


def test_ports_are_labelled_in_the_top_cell(drawn):
    print("reading the top cell's labels")
    layout, top = read(drawn)
    labels = {shape.text.string for shape in top.shapes(layout.layer(*tech.LAYERS["met3_label"])).each()
              if shape.is_text()}
    assert labels == {"VDD", "VSS", "VREF", "CLK"}


def test_clock_leaves_on_the_side_away_from_the_bandgap(drawn):
    print("comparing the CLK pin with the bandgap's top edge")
    layout, top = read(drawn)
    core = next(instance for instance in top.each_inst() if instance.cell.name == "bandgap")
    clock = [shape.dtext for shape in top.shapes(layout.layer(*tech.LAYERS["met3_label"])).each()
             if shape.is_text() and shape.text.string == "CLK"]
    assert len(clock) == 1
    assert clock[0].y > core.dbbox().top
    assert abs(clock[0].y - top.dbbox().top) < 1.5
