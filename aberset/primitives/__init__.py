"""Layout primitives"""

from aberset.primitives.guard_ring import GuardRing
from aberset.primitives.pnp_array import PnpArray

__all__ = ["GuardRing", "PnpArray"]
