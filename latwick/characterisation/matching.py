"""Hand estimates of the matching spreads"""

import argparse
import math
import sys

from latwick.catalog import PRIMITIVE_CELLS
from latwick.simulation import SimulationError, model_header, run_deck, single

# The kit's mismatch coefficients, each over the square root of W L in um2
THRESHOLD_MV_UM = {"nfet": 3.356, "pfet": 5.856}
XHIGH_PCT_UM = 4.64
FINGER_CURRENT = 0.25e-6

# The name that each mirror's stretch rows carry
MIRROR_ROWS = {"mirror_pfet_l16": "pfet", "mirror_nfet_l2": "nfet", "mirror_pfet_bandgap": "bandgap",
               "mirror_pfet_load": "load"}


def threshold_sigma_mv(kind, w, l):
    """Return the threshold spread of one device in mV."""
    return THRESHOLD_MV_UM[kind] / math.sqrt(w * l)


def group_sigma_mv(kind, w, l, count):
    """Return the threshold spread of the mean of count equal fingers in mV."""
    return threshold_sigma_mv(kind, w, l) / math.sqrt(count)


def difference_sigma(first, second):
    return math.hypot(first, second)


def pair_offset_mv(w, l, fingers):
    """Return the offset spread of an NMOS pair of `fingers` fingers of W/L a side."""
    side = group_sigma_mv("nfet", w, l, fingers)
    return difference_sigma(side, side)


def mirror_output_pct(kind, w, l, reference_fingers, output_fingers, gm_over_id):
    """Return the current spread of one mirror output against its reference, threshold term only."""
    threshold = difference_sigma(group_sigma_mv(kind, w, l, reference_fingers),
                                 group_sigma_mv(kind, w, l, output_fingers))
    return 100 * gm_over_id * threshold / 1000


def resistor_ratio_pct(width, length, first_units, second_units):
    """Return the spread of the ratio of two series groups of res_xhigh_po units."""
    unit = XHIGH_PCT_UM / math.sqrt(width * length)
    return difference_sigma(unit / math.sqrt(first_units), unit / math.sqrt(second_units))


def gm_over_id(kind, w, l, current, directory):
    """Return gm/Id of one diode-connected finger at a current, from an operating point at tt."""
    if kind not in THRESHOLD_MV_UM:
        raise SimulationError(f"unknown device kind {kind}")
    device = f"sky130_fd_pr__{kind}_01v8"
    if kind == "pfet":
        body = [f"Xfinger drain drain supply supply {device} w={w:g} l={l:g}", f"Ibias drain 0 {current:g}"]
    else:
        body = [f"Xfinger drain drain 0 0 {device} w={w:g} l={l:g}", f"Ibias supply drain {current:g}"]
    text = "\n".join([f"* gm over id of one {kind} finger", model_header("tt").rstrip("\n"), "Vsupply supply 0 1.8",
                      *body, ".control", "op",
                      f"let ratio = @m.xfinger.m{device}[gm] / abs(@m.xfinger.m{device}[id])",
                      'echo "gm_over_id = $&ratio"', ".endc", ".end"]) + "\n"
    value = single(run_deck(text, directory, f"gm_{kind}"), "gm_over_id")
    if value <= 0:
        raise SimulationError(f"the {kind} operating point gave a gm/Id of {value:g}")
    return value


def estimates(directory):
    """Return (row, estimate, unit) for every matching stretch row of the primitives."""
    rows = []
    for name, entry in PRIMITIVE_CELLS.items():
        arguments = entry["arguments"]
        if entry["primitive"] == "mirror":
            kind, fingers = arguments["kind"], arguments["fingers"]
            width = arguments["w"] / fingers
            ratio = gm_over_id(kind, width, arguments["l"], FINGER_CURRENT, directory)
            reference = arguments["ratio"][0] * fingers
            for index, units in enumerate(arguments["ratio"][1:], start=2):
                rows.append((f"mirror_sigma_{MIRROR_ROWS[name]}_d{index}",
                             mirror_output_pct(kind, width, arguments["l"], reference, units * fingers, ratio), "%"))
        elif entry["primitive"] == "pair":
            rows.append((f"pair_offset_sigma_{name.removeprefix('pair_')}",
                         pair_offset_mv(arguments["w"], arguments["l"], arguments["fingers"]), "mV"))
        elif entry["primitive"] == "resistor_array":
            groups = list(arguments["groups"].items())
            suffix = name.removeprefix("resistor_array_")
            _, first = groups[0]
            for group, count in groups[1:]:
                row = f"resistor_sigma_{suffix}" if len(groups) == 2 else f"resistor_sigma_{suffix}_{group.lower()}"
                rows.append((row, resistor_ratio_pct(arguments["width"], arguments["unit_length"], first, count), "%"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the hand estimates of the primitives' matching spreads.")
    parser.add_argument("--directory", default="build/hand_check/matching", help="run folder of the gm/Id runs")
    arguments = parser.parse_args(argv)

    # estimate every spread
    try:
        rows = estimates(arguments.directory)
    except SimulationError as error:
        print(f"MATCHING ERROR: {error}")
        return 2
    for row, value, unit in rows:
        print(f"{row} = {value:.4g}  ({unit})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
