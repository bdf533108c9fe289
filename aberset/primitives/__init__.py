"""Layout primitives"""

from aberset.primitives.capacitor_array import CapacitorArray
from aberset.primitives.device_row import Device, DeviceRow, DeviceStack
from aberset.primitives.guard_ring import GuardRing
from aberset.primitives.pnp_array import PnpArray
from aberset.primitives.matched_pair import MatchedPair
from aberset.primitives.mirror import Mirror
from aberset.primitives.resistor_array import ResistorArray

__all__ = ["CapacitorArray", "Device", "DeviceRow", "DeviceStack", "GuardRing", "MatchedPair", "Mirror", "PnpArray",
           "ResistorArray"]
