"""Ring frequency against extracted capacitance"""

import argparse
import json
import re
import sys
from pathlib import Path

from latwick.characterisation import print_verdict
from latwick.simulation import SimulationError, read_printed

SIZES = Path(__file__).resolve().parents[2] / "cells" / "bandgap_vco.sizes.json"

# The measured frequency shift must lie within this share of the hand estimate's shift
TOLERANCE = 0.3

FIGURE = "freq_27_khz"
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fFpP]?)\s*$")
SCALE = {"": 1e15, "f": 1.0, "p": 1e3}


def node_capacitance(netlist, nodes):
    """Return the wire capacitance in fF on each named node of an extracted netlist, counting every piece NET__*."""
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"extracted netlist {path} not found")
    totals = {node: 0.0 for node in nodes}
    seen = 0
    for line in path.read_text().splitlines():
        match = CAPACITOR.match(line.strip())
        if not match or not match.group(1).startswith("Cw"):
            continue
        seen += 1
        value = float(match.group(4)) * SCALE[match.group(5).lower()]
        for end in (match.group(2), match.group(3)):
            net = end.split("__")[0]
            if net in totals:
                totals[net] += value
    if not seen:
        raise SimulationError(f"{path} holds no wire capacitor, so it was not extracted with capacitance")
    missing = [node for node, value in totals.items() if value <= 0.0]
    if missing:
        raise SimulationError(f"no wire capacitance on {', '.join(missing)} in {path}")
    return totals


def load_capacitance(sizes_path=SIZES):
    """Return the MIM load of one stage in fF, from the sizing's own figure."""
    path = Path(sizes_path)
    if not path.is_file():
        raise SimulationError(f"sizes file {path} not found")
    try:
        return 1e15 * float(json.loads(path.read_text())["figures"]["ring_vco"]["load_f"])
    except (KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{path} holds no ring load figure: {error}") from None


def frequency(log):
    """Return the one 27 C frequency in kHz that a drift run printed."""
    values = read_printed(log).get(FIGURE, [])
    if len(values) != 1:
        raise SimulationError(f"expected one {FIGURE} in {log}, found {len(values)}")
    if values[0] <= 0:
        raise SimulationError(f"{FIGURE} of {values[0]:g} in {log} is not a frequency")
    return values[0]


def compare(load_ff, wire_ff, schematic_khz, extracted_khz, tolerance=TOLERANCE):
    """Return the hand and measured shifts in % and failure lines.

    With f = I / (N C dV) and the same current and swing in both netlists, the
    wiring scales the frequency by C / (C + the mean added capacitance of a node).
    """
    added = sum(wire_ff.values()) / len(wire_ff)
    expected = 100 * (load_ff / (load_ff + added) - 1)
    measured = 100 * (extracted_khz / schematic_khz - 1)
    failures = []
    if abs(measured - expected) > tolerance * abs(expected):
        failures.append(f"the extracted ring runs {measured:+.2f} % from the schematic, where the added "
                        f"{added:.1f} fF a node predict {expected:+.2f} %, more than {100 * tolerance:g} % of it apart")
    return expected, measured, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the ring's frequency shift on extraction against its wire capacitance.")
    parser.add_argument("netlist", help="the ring VCO's extracted netlist")
    parser.add_argument("extracted", help="post.log of the drift bench on the extracted block at tt")
    parser.add_argument("schematic", help="post.log of the same bench on the block's schematic at tt")
    parser.add_argument("--stages", type=int, default=5)
    parser.add_argument("--sizes", default=str(SIZES))
    arguments = parser.parse_args(argv)

    # read the capacitances and both frequencies
    nodes = [f"ring{index}" for index in range(1, arguments.stages + 1)]
    try:
        wire = node_capacitance(arguments.netlist, nodes)
        load = load_capacitance(arguments.sizes)
        schematic = frequency(arguments.schematic)
        extracted = frequency(arguments.extracted)
    except SimulationError as error:
        print(f"RING CAPACITANCE CHECK ERROR: {error}")
        return 2

    # report each node and the two shifts
    for node, value in wire.items():
        print(f"{node} wire capacitance {value:.2f} fF")
    print(f"load {load:.1f} fF, frequency {schematic:.3f} kHz on the schematic and {extracted:.3f} kHz extracted")
    expected, measured, failures = compare(load, wire, schematic, extracted)
    print(f"shift by hand {expected:+.2f} %, measured {measured:+.2f} %")
    return print_verdict("RING CAPACITANCE CHECK", failures)


if __name__ == "__main__":
    sys.exit(main())
