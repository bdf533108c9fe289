"""Layout primitives"""

from aberset.primitives.guard_ring import GuardRing
from aberset.primitives.pnp_array import PnpArray
from aberset.primitives.resistor_array import ResistorArray

__all__ = ["GuardRing", "PnpArray", "ResistorArray"]
