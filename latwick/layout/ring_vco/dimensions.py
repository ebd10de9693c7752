"""Ring VCO dimensions"""

# Stage cell, the starving device standing under the load and the switches beside its foot.
# DRC takes a neighbouring MIM's bottom plate for unrelated met3, which keeps 1.34 um from capm.
STAGE_GAP = 1.0
RING_GAP = 0.4
WELL_GAP = 0.5
WIRE = 0.3
SPACE = 0.2
CONTROL_WIDTH = 0.4
SUPPLY_WIDTH = 0.6
BAR_WIDTH = 0.4
VIA1 = 0.15
VIA1_PAD = (0.26, 0.32)
VIA2 = 0.2
VIA2_REACH = 0.185
LANDING = 0.4

# Channel under the stages, met3 tracks along it and met2 stubs and legs across it
TRACK_TOP = -0.65
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
TRACK_END = 0.2
TRACK_SPACE = 0.4
LEG_CLEARANCE = 0.6

# Every stage wire carries a hairpin of at least this reach, so that each can be padded to the longest
HAIRPIN_MINIMUM = 1.5
PLAN_ROUNDS = 20

# Schmitt trigger and buffer, in two columns on either side of a channel of met3 trunks
COLUMN_GAP = 0.3
LEFT_GAP = 0.5
CLEARANCE = 0.6
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 0.8
SUPPLY_TRUNK = 0.8
SUPPLY_TRUNK_GAP = 0.4
TRUNK_END = 0.3
CORNER = 0.41
SLIDE_STEPS = 600
SUPPLIES = ("VSS", "VDD")
PORTS = ("VDD", "VSS", "CLK")

# Channel order, left to right. The buffer's nets sit left and the Schmitt trigger's
# right, so that few stubs from the two columns meet. The last ring node runs
# rightmost, where its track comes in from the stages without crossing a trunk.
TRUNKS = ["CLK", "buffer1", "restored", "VSS", "VDD", "schmitt_p", "schmitt_n", "ring"]

# Columns from the bottom up, PMOS and NMOS alternating so that no two n-wells meet
SCHMITT_COLUMN = ["ring_vco_schmitt_p", "ring_vco_schmitt_n", "ring_vco_feedback_p", "ring_vco_feedback_n"]
BUFFER_COLUMN = ["ring_vco_buffer_p1", "ring_vco_buffer_n1", "ring_vco_buffer_p2", "ring_vco_buffer_n2"]

# Filter, the two capacitors side by side and the resistor array on its side under them
FILTER_GAP = 1.0
RESISTOR_RISE = 4.0
RESISTOR_REACH = 5.0
VREF_DROP = 1.0
PORT_DEPTH = 1.0
GROUND_DROP = 1.0

# Unrelated met3 keeps 1.2 um from a MIM's bottom plate and 1.34 um from its capm (capm.2b, capm.11)
PLATE_CLEARANCE = 1.2

# The filter stands this far over the stages' loads, clear of their plates
FILTER_LIFT = 2.0

# Outer guard ring
RING_MARGIN = 0.5

# Parts of the ring VCO's sizes that the floorplan reads
PARTS = ("stages", "pull_up", "pull_down", "starving", "load", "filter_resistor", "filter_capacitor", "schmitt",
         "buffer")
