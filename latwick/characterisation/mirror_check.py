"""Mirror ratio check on a flat netlist"""

import argparse
import sys
from pathlib import Path

from latwick.characterisation import print_verdict
from latwick.simulation import SimulationError, bench_body, model_header, read_printed, run_deck

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "mirror.sp"
CELLS = ("mirror_pfet_l16", "mirror_nfet_l2", "mirror_pfet_bandgap", "mirror_pfet_load")
OUTPUTS = ("pfet_d2", "pfet_d3", "nfet_d2", "bandgap_d2", "bandgap_d3", "bandgap_d4", "load_d2")

# A tenth of the mirror_ratio row's limit of 1 %
TOLERANCE_PCT = 0.1


def flat_deck(cells_directory, bench=BENCH, supply=1.8):
    """Return the mirror bench on the cells' schematics, kit devices with no wiring, at tt."""
    body = bench_body(bench)
    includes = []
    for cell in CELLS:
        path = Path(cells_directory) / f"{cell}.spice"
        if not path.is_file():
            raise SimulationError(f"schematic {path} not found")
        includes.append(f".include {path.resolve()}")
    head = [f"* mirror bench on flat schematics", model_header("tt").rstrip("\n"), f".param vdd={supply:g}"]
    return "\n".join(head + includes + body) + "\n"


def compare(extracted, flat):
    """Return failure lines where the extracted run leaves the flat one by more than the tolerance.

    Each ratio_error_pct must lie within the tolerance of the flat run's, in
    percentage points, and each output current within it, in percent.
    """
    failures = []
    first, second = extracted.get("ratio_error_pct", []), flat.get("ratio_error_pct", [])
    if len(first) != len(OUTPUTS) or len(second) != len(OUTPUTS):
        failures.append(f"expected {len(OUTPUTS)} ratio_error_pct values in each run, found {len(first)} and "
                        f"{len(second)}")
    else:
        for output, one, other in zip(OUTPUTS, first, second):
            print(f"ratio_error_pct of {output} {one:.5f} % extracted against {other:.5f} % flat")
            if abs(one - other) > TOLERANCE_PCT:
                failures.append(f"ratio_error_pct of {output} differs by {abs(one - other):.4f} points, "
                                f"more than {TOLERANCE_PCT:g}")
    for output in OUTPUTS:
        name = f"current_{output}_ua"
        if len(extracted.get(name, [])) != 1 or len(flat.get(name, [])) != 1:
            failures.append(f"expected one {name} in each run")
            continue
        first, second = extracted[name][0], flat[name][0]
        if second == 0:
            failures.append(f"{name} is zero in the flat run")
            continue
        difference = 100 * abs(first / second - 1)
        print(f"{name} {first:.5f} uA extracted against {second:.5f} uA flat: {difference:.4f} %")
        if difference > TOLERANCE_PCT:
            failures.append(f"{name} differs by {difference:.4f} %, more than {TOLERANCE_PCT:g} %")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the mirror bench with the same bench on flat schematics.")
    parser.add_argument("log", help="run.log of the mirror bench at the typical corner")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the mirror schematics")
    parser.add_argument("--directory", default="build/hand_check/mirror", help="run folder of the flat run")
    arguments = parser.parse_args(argv)

    # read the extracted run and simulate the flat one
    try:
        print(f"reading {arguments.log}")
        extracted = read_printed(arguments.log)
        print("simulating the mirrors on their flat schematics")
        flat = run_deck(flat_deck(arguments.cells), arguments.directory, "mirror_flat")
        failures = compare(extracted, flat)
    except SimulationError as error:
        print(f"MIRROR CHECK ERROR: {error}")
        return 2

    return print_verdict("MIRROR CHECK", failures)


if __name__ == "__main__":
    sys.exit(main())
