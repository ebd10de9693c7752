"""Signed-off primitive sizes"""

# Each primitive names the functions that draw its layout and write its schematic
PRIMITIVES = {
    "pnp_array": {
        "draw": "latwick.primitives.pnp_array:pnp_array",
        "netlist": "latwick.primitives.pnp_array:pnp_array_netlist",
    },
    "resistor_array": {
        "draw": "latwick.primitives.resistor_array:resistor_array",
        "netlist": "latwick.primitives.resistor_array:resistor_array_netlist",
    },
    "mirror": {
        "draw": "latwick.primitives.mirror:mirror",
        "netlist": "latwick.primitives.mirror:mirror_netlist",
    },
    "pair": {
        "draw": "latwick.primitives.pair:pair",
        "netlist": "latwick.primitives.pair:pair_netlist",
    },
    "ptap_guard_ring": {
        "draw": "latwick.primitives.guard_rings:ptap_guard_ring",
        "netlist": "latwick.primitives.guard_rings:ptap_guard_ring_netlist",
    },
    "nwell_guard_ring": {
        "draw": "latwick.primitives.guard_rings:nwell_guard_ring",
        "netlist": "latwick.primitives.guard_rings:nwell_guard_ring_netlist",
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
