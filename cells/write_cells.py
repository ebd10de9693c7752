"""Primitive schematic writer"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from latwick.build import cell_names, netlist_text, rings_text  # noqa: E402
from latwick.ring_list import path_for  # noqa: E402

GENERATOR = "cells/write_cells.py"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the SPICE schematic and the ring list of every catalogued primitive cell.")
    parser.add_argument("directory", nargs="?", default=str(Path(__file__).resolve().parent))
    arguments = parser.parse_args(argv)

    # write the schematic and the ring list of each cell
    directory = Path(arguments.directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name in cell_names():
        path = directory / f"{name}.spice"
        path.write_text(netlist_text(name, GENERATOR))
        print(f"wrote {path}")
        rings = path_for(directory, name)
        rings.write_text(rings_text(name, GENERATOR))
        print(f"wrote {rings}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
