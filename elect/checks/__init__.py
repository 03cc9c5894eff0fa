"""ELECT's own geometry checks, run on the top cells of GDS files."""

from elect.checks import guard_rings, nwell_separation, substrate_ties, wide_metal
from elect.checks.layout import Flat, InputError, Options, Result, read_gds

CHECKS = (guard_rings, nwell_separation, substrate_ties, wide_metal)

__all__ = ["CHECKS", "Flat", "InputError", "Options", "Result", "read_gds"]
