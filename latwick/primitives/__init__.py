"""Layout primitives"""

from latwick.primitives.guard_rings import ptap_guard_ring

__all__ = ["ptap_guard_ring"]
