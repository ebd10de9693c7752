"""Block layouts"""

import argparse
import json
from pathlib import Path

from latwick.catalog import BLOCK_SIZES


def read_sizes(sizes_path):
    """Return the block's sizes from a JSON file."""
    return json.loads(Path(sizes_path).read_text())


def save(layout, name, directory):
    """Write a layout to directory/NAME.gds and return the path."""
    path = Path(directory) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def command_line(description, argv=None):
    """Return the output folder and the sizes file named on a block layout's command line."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("directory", nargs="?", default="build/gds")
    parser.add_argument("--sizes", default=str(BLOCK_SIZES))
    return parser.parse_args(argv)
