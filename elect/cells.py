"""The cells that the project builds and signs off."""

from elect.primitives import BulkPair, Mirror


def cells() -> list:
    return [
        # M1 and M2 of OTA3
        BulkPair("ota3_input_pair", w=9.0, l=1.0, fingers=2),
        # the same pair in ABBA wells, the layout that trades area for matching
        BulkPair("ota3_input_pair_abba", w=9.0, l=1.0, fingers=4, split=True),
        # the NMOS pseudo-mirror group
        Mirror("ota3_nmos_mirror", model="sg13_lv_nmos", finger=2.0, l=1.0, ratios=(1, 1, 2)),
        # M10 and M8 in their shared VDD well
        Mirror("ota3_pmos_mirror", model="sg13_lv_pmos", finger=2.0, l=1.0, ratios=(1, 4)),
    ]
