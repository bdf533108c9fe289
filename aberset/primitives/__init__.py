"""Layout primitives"""

from aberset.primitives.guard_ring import GuardRing
from aberset.primitives.pnp_array import PnpArray
from aberset.primitives.matched_pair import MatchedPair
from aberset.primitives.mirror import Mirror

__all__ = ["GuardRing", "PnpArray"]
__all__ += ["MatchedPair", "Mirror"]
