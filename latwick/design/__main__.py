"""Block sizing command"""

import argparse
import json
import sys
from pathlib import Path

from latwick.waveforms import WaveformError
from latwick.design.sizing import size_block
from latwick.simulation import SimulationError, read_corners

GENERATOR = "python3 -m latwick.design"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the bandgap and ring VCO and write build/design/sizes.json.")
    parser.add_argument("--limits", default="signoff/bandgap_vco.limits.toml", help="limits file naming the corners")
    parser.add_argument("--output", default="build/design/sizes.json")
    parser.add_argument("--runs", default="build/design/runs", help="run folder of the sizing simulations")
    arguments = parser.parse_args(argv)

    # size the block from its device figures
    try:
        corners = read_corners(arguments.limits)
        sizes = size_block(corners, arguments.runs, log=lambda line: print(f"design: {line}", flush=True))
    except (SimulationError, WaveformError, ValueError) as error:
        print(f"design: ERROR {error}")
        return 2

    # write the sizes
    sizes["generator"] = GENERATOR
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(sizes, indent=2, sort_keys=True) + "\n")
    print(f"design: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
