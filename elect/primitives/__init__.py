"""The layout primitives, one file each."""

from elect.primitives.bulk_pair import BulkPair
from elect.primitives.capacitor_array import CapacitorArray
from elect.primitives.mirror import Mirror

__all__ = ["BulkPair", "CapacitorArray", "Mirror"]
