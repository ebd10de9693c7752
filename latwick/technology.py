"""SKY130 layers, grid and rules"""

import os
from pathlib import Path

KIT = "sky130A"
DBU = 0.001
GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_resistor": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "xhigh_resistor_marker": (79, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "pnp_marker": (82, 44),
    "boundary": (235, 4),
    "text": (83, 44),
}

# A matched primitive marks its top cell with this text on the text layer, which
# no DRC or LVS deck reads, so that the layout check finds each matched set in a GDS
MATCHED_SET_TEXT = "latwick_matched_set"

# Every drawn guard ring carries a text on the same layer, at the lower left corner
# of its opening, that reads latwick_ring:NAME:WIDTHxHEIGHT:BAND. WIDTH and HEIGHT
# are the opening's in the cell's own axes and BAND is the tap's width, all in um.
RING_MARK = "latwick_ring"

# Rule values come from the kit's KLayout deck and Magic's full rule set, the
# stricter of the two where they differ. Lengths are in um.
RULES = {
    # wells
    "nwell.width": 0.84,
    "nwell.space": 1.27,
    "nwell.enclosure_pdiff": 0.18,
    "nwell.enclosure_ntap": 0.18,
    "nwell.space_ptap": 0.13,
    "nwell.space_ndiff": 0.34,
    # diffusion and tap
    "difftap.width": 0.15,
    "difftap.space": 0.27,
    "implant.width": 0.38,
    "implant.space": 0.38,
    "implant.enclosure": 0.125,
    "tap.area": 0.07011,
    # poly
    "poly.width": 0.15,
    "poly.space": 0.21,
    "npc.width": 0.27,
    "npc.space": 0.27,
    # contacts from diffusion, tap and poly to li
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff_enclosure": 0.04,
    "licon.diff_enclosure_one_direction": 0.06,
    "licon.tap_enclosure_one_direction": 0.12,
    "licon.poly_enclosure": 0.05,
    "licon.poly_enclosure_one_direction": 0.08,
    "licon.npc_enclosure": 0.1,
    # local interconnect
    "li.width": 0.17,
    "li.space": 0.17,
    "li.licon_enclosure_one_direction": 0.08,
    "li.area": 0.0561,
    # li to metal 1
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.mcon_enclosure": 0.03,
    "met1.mcon_enclosure_one_direction": 0.06,
    # metal 1 and via
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.wide_space": 0.28,
    "met1.area": 0.083,
    "via.size": 0.15,
    "via.space": 0.17,
    "via.met_enclosure": 0.055,
    "via.met_enclosure_one_direction": 0.085,
    # metal 2
    "met2.width": 0.14,
    "met2.space": 0.14,
    "met2.area": 0.0676,
    # extra-high poly resistor implant
    "urpm.width": 1.27,
    "urpm.space": 0.84,
}


def rule(name):
    """Return one rule value in um."""
    return RULES[name]


def pdk_root(environment=os.environ):
    """Return the kit root under PDK_ROOT, failing when the variable is unset or the kit is not installed."""
    folder = environment.get("PDK_ROOT")
    if not folder:
        raise FileNotFoundError(f"PDK_ROOT is not set, so process kit {KIT} can not be found")
    root = Path(folder) / KIT
    if not root.is_dir():
        raise FileNotFoundError(f"process kit {KIT} not found under PDK_ROOT ({root.parent})")
    return root


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    """Tell whether a length in um lies on the manufacturing grid."""
    return abs(value / GRID - round(value / GRID)) < 1e-6
