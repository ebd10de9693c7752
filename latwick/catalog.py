"""Signed-off primitive sizes"""

import json
from pathlib import Path

from latwick.primitives.resistor_array import arrangement, row_counts

# The block's sizes, from which the cells of its matched sets are drawn
BLOCK_SIZES = Path(__file__).resolve().parents[1] / "cells" / "bandgap_vco.sizes.json"

# Each 4/16 mirror unit is drawn as two 2/16 fingers, as in mirror_pfet_l16
MIRROR_FINGERS = 2

# Each primitive names the functions that draw its layout, write its schematic and list its rings
PRIMITIVES = {
    "pnp_array": {
        "draw": "latwick.primitives.pnp_array:pnp_array",
        "netlist": "latwick.primitives.pnp_array:pnp_array_netlist",
        "rings": "latwick.primitives.pnp_array:pnp_array_rings",
    },
    "resistor_array": {
        "draw": "latwick.primitives.resistor_array:resistor_array",
        "netlist": "latwick.primitives.resistor_array:resistor_array_netlist",
        "rings": "latwick.primitives.resistor_array:resistor_array_rings",
    },
    "mirror": {
        "draw": "latwick.primitives.mirror:mirror",
        "netlist": "latwick.primitives.mirror:mirror_netlist",
        "rings": "latwick.primitives.mirror:mirror_rings",
    },
    "pair": {
        "draw": "latwick.primitives.pair:pair",
        "netlist": "latwick.primitives.pair:pair_netlist",
        "rings": "latwick.primitives.pair:pair_rings",
    },
    "ptap_guard_ring": {
        "draw": "latwick.primitives.guard_rings:ptap_guard_ring",
        "netlist": "latwick.primitives.guard_rings:ptap_guard_ring_netlist",
        "rings": "latwick.primitives.guard_rings:ptap_guard_ring_rings",
    },
    "nwell_guard_ring": {
        "draw": "latwick.primitives.guard_rings:nwell_guard_ring",
        "netlist": "latwick.primitives.guard_rings:nwell_guard_ring_netlist",
        "rings": "latwick.primitives.guard_rings:nwell_guard_ring_rings",
    },
}

# Each entry names a cell that signoff/primitives.toml lists, the primitive that
# draws it and the arguments that both its layout and its schematic are written from.
PRIMITIVE_CELLS = {
    "pnp_array_w0p68": {
        "primitive": "pnp_array",
        "arguments": {"unit": "W0p68L0p68"},
    },
    "pnp_array_w3p40": {
        "primitive": "pnp_array",
        "arguments": {"unit": "W3p40L3p40"},
    },
    # The first-cut R1 and R2 of the architecture, K = 2 R2/R1 = 10.5 with 4 and 21 equal units
    "resistor_array_w1p41": {
        "primitive": "resistor_array",
        "arguments": {
            "width": 1.41,
            "unit_length": 18.4,
            "units": 25,
            "groups": {"R1": 4, "R2": 21},
            "dummies": 1,
        },
    },
    "resistor_array_w0p69": {
        "primitive": "resistor_array",
        "arguments": {
            "width": 0.69,
            "unit_length": 8.0,
            "units": 16,
            "groups": {"RA": 8, "RB": 8},
            "dummies": 1,
        },
    },
    # The bandgap's PMOS mirror as sized: M1, M2 and M3 of 4/16 units, each unit two 2/16 fingers
    "mirror_pfet_l16": {
        "primitive": "mirror",
        "arguments": {"w": 4.0, "l": 16.0, "fingers": 2, "ratio": [1, 1, 2], "dummies": 1, "kind": "pfet"},
    },
    # The amplifier's tail bias mirror as sized: M11 and M10 of 10/2, each two 5/2 fingers
    "mirror_nfet_l2": {
        "primitive": "mirror",
        "arguments": {"w": 10.0, "l": 2.0, "fingers": 2, "ratio": [1, 1], "dummies": 1, "kind": "nfet"},
    },
    # The bandgap's input pair as sized: four 10/3 fingers a side, ABBA over BAAB
    "pair_w10_l3": {
        "primitive": "pair",
        "arguments": {"w": 10.0, "l": 3.0, "fingers": 4, "pattern": "cross", "dummies": 1},
    },
    # A small comparator pair: two 4/1 fingers a side, ABBA in one row
    "pair_w4_l1": {
        "primitive": "pair",
        "arguments": {"w": 4.0, "l": 1.0, "fingers": 2, "pattern": "row", "dummies": 1},
    },
    # Guard rings alone, around openings of a small device and of a resistor array
    "ptap_guard_ring_10x10": {
        "primitive": "ptap_guard_ring",
        "arguments": {"width": 10.0, "height": 10.0},
    },
    "ptap_guard_ring_40x20": {
        "primitive": "ptap_guard_ring",
        "arguments": {"width": 40.0, "height": 20.0},
    },
    "nwell_guard_ring_10x10": {
        "primitive": "nwell_guard_ring",
        "arguments": {"width": 10.0, "height": 10.0},
    },
    "nwell_guard_ring_40x20": {
        "primitive": "nwell_guard_ring",
        "arguments": {"width": 40.0, "height": 20.0},
    },
}


def two_rows_fit(groups):
    """Tell whether resistor groups can be drawn as two mirrored common-centroid rows."""
    if any(count % 2 for count in groups.values()):
        return False
    try:
        arrangement(row_counts(groups, 2))
    except ValueError:
        return False
    return True


def bandgap_cells(sizes):
    """Return the catalogue entries of the bandgap's matched sets, drawn at the block's own sizes."""
    core = sizes["bandgap"]
    resistors = core["resistor_array"]
    units = core["mirror_units"]

    # Two mirrored rows need every group split evenly and each row common-centroid on
    # its own, so a sizing that allows neither, such as a candidate R2 of 19 units
    # that the sizing tries, falls back to one row.
    rows = 2 if two_rows_fit(core["resistors"]) else 1
    return {
        # R1, R2 and R3 in two mirrored rows, where one row would set the bandgap's width
        "resistor_array_bandgap": {
            "primitive": "resistor_array",
            "arguments": {
                "width": resistors["width"],
                "unit_length": resistors["length"],
                "units": sum(core["resistors"].values()),
                "groups": dict(core["resistors"]),
                "dummies": resistors["dummies"],
                "rows": rows,
            },
        },
        # B1 and B2 as the 3x3 array, and B3 beside it in a ring of its own, every base on VSS
        "pnp_array_bandgap": {
            "primitive": "pnp_array",
            "arguments": {"unit": core["pnp_unit"], "lone": core["b3_units"], "base": "VSS"},
        },
        # M1, M2, M3 and M4 on the gate line, folded into two rows
        "mirror_pfet_bandgap": {
            "primitive": "mirror",
            "arguments": {
                "w": core["mirror_unit"]["w"],
                "l": core["mirror_unit"]["l"],
                "fingers": MIRROR_FINGERS,
                "ratio": [units[branch] for branch in ("M1", "M2", "M3", "M4")],
                "dummies": 1,
                "kind": "pfet",
                "rows": 2,
            },
        },
        # the amplifier's load M12 and M13
        "mirror_pfet_load": {
            "primitive": "mirror",
            "arguments": {
                "w": core["amplifier_load"]["w"],
                "l": core["amplifier_load"]["l"],
                "fingers": MIRROR_FINGERS,
                "ratio": [1, 1],
                "dummies": 1,
                "kind": "pfet",
            },
        },
    }


# The input pair and the tail of the bandgap are pair_w10_l3 and mirror_nfet_l2 as they stand
PRIMITIVE_CELLS.update(bandgap_cells(json.loads(BLOCK_SIZES.read_text())))
