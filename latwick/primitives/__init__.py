"""Layout primitives"""

from latwick.primitives.guard_rings import nwell_guard_ring, ptap_guard_ring
from latwick.primitives.pnp_array import pnp_array, pnp_array_netlist
from latwick.primitives.resistor_array import resistor_array, resistor_array_netlist

__all__ = ["nwell_guard_ring", "ptap_guard_ring"]
__all__ += ["pnp_array", "pnp_array_netlist"]
__all__ += ["resistor_array", "resistor_array_netlist"]
