"""The layout primitives, one file each."""

from elect.primitives.bulk_group import BulkGroup
from elect.primitives.bulk_pair import BulkPair
from elect.primitives.capacitor_array import CapacitorArray
from elect.primitives.guard_ring import GuardRing
from elect.primitives.mirror import Mirror
from elect.primitives.pair import Pair
from elect.primitives.resistor_array import ResistorArray

__all__ = ["BulkGroup", "BulkPair", "CapacitorArray", "GuardRing", "Mirror", "Pair", "ResistorArray"]
