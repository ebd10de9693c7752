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
}
