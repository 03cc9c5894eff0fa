"""The cells and blocks that the project builds and signs off."""

from elect.blocks import Ota3
from elect.primitives import BulkPair, Mirror
from elect.sizing.ota3 import read_point


def blocks() -> list:
    return [Ota3(read_point())]


def cells() -> list:
    groups = Ota3(read_point()).groups()
    return [
        # M1 and M2 of OTA3
        BulkPair("ota3_input_pair", w=9.0, l=1.0, fingers=2, outer_ring=True),
        # the same pair in ABBA wells, the layout that trades area for matching
        BulkPair("ota3_input_pair_abba", w=9.0, l=1.0, fingers=4, split=True, outer_ring=True),
        # the NMOS pseudo-mirror group
        Mirror("ota3_nmos_mirror", model="sg13_lv_nmos", finger=2.0, l=1.0, ratios=(1, 1, 2)),
        # M10 and M8 in their shared VDD well as a Mirror; ota3_output_pair below
        # lays out the same devices as the design point's Pair
        Mirror("ota3_pmos_mirror", model="sg13_lv_pmos", finger=2.0, l=1.0, ratios=(1, 4)),
        # the groups of the OTA3 design point that are laid out so far
        groups["load"],
        groups["output"],
        groups["resistors"],
        groups["compensation"],
    ]
