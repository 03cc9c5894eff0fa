"""The layout primitives, one file each."""

from elect.primitives.bulk_pair import BulkPair
from elect.primitives.mirror import Mirror

__all__ = ["BulkPair", "Mirror"]
