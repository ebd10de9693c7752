"""Schematic and layout writer tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from latwick import build
from latwick.catalog import PRIMITIVE_CELLS, PRIMITIVES

ROOT = Path(__file__).resolve().parent.parent


def test_committed_schematics_match_a_fresh_write(tmp_path):
    print("writing every schematic and ring list afresh")
    subprocess.run([sys.executable, str(ROOT / "cells" / "write_cells.py"), str(tmp_path)], check=True)
    for name in build.cell_names():
        for suffix in (".spice", ".rings.toml"):
            print(f"comparing {name}{suffix}")
            committed = ROOT / "cells" / f"{name}{suffix}"
            assert committed.is_file(), f"{committed} is not committed"
            assert (tmp_path / f"{name}{suffix}").read_text() == committed.read_text(), \
                f"{name}{suffix} differs from a fresh write"


def test_schematics_carry_no_multiplier():
    for name in build.cell_names():
        print(f"reading {name}")
        text = (ROOT / "cells" / f"{name}.spice").read_text().lower()
        assert " m=" not in text


def test_unknown_cell_is_refused(tmp_path, capsys):
    print("asking for an unknown cell")
    assert build.main([str(tmp_path), "--cell", "nokit_cell"]) == 2
    assert "not a catalogued cell" in capsys.readouterr().err


def test_unknown_primitive_is_refused():
    print("asking for an unknown primitive")
    with pytest.raises(KeyError):
        build._primitive("nokit_primitive")


def test_every_catalogued_primitive_names_its_functions():
    for kind in PRIMITIVES:
        print(f"resolving {kind}")
        draw, netlist = build._primitive(kind)
        assert callable(draw) and callable(netlist)
        assert callable(build._function(PRIMITIVES[kind]["rings"]))


def test_every_cell_names_a_catalogued_primitive():
    for name, entry in PRIMITIVE_CELLS.items():
        print(f"reading {name}")
        assert entry["primitive"] in PRIMITIVES
