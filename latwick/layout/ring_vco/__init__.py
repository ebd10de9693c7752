"""Ring VCO layout"""

# Each part of the ring VCO is drawn by a module of its own: the stage, its wires,
# the Schmitt trigger and buffer, the control filter, and the floorplan that places them.
from latwick.layout.ring_vco.floorplan import Drawing, area_lines, check_sizes, draw, main, ring_vco, write

__all__ = ["Drawing", "area_lines", "check_sizes", "draw", "main", "ring_vco", "write"]
