"""The cells that the project builds and signs off."""

from elect.primitives import BulkPair, CapacitorArray, Mirror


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
        # CC1 and CC2 of OTA3, 35 and 14 units of 36.4 fF, 1.9 % under the
        # design point, which buys the least footprint within 2 %
        CapacitorArray("ota3_compensation", w=4.875, l=4.875, counts=(35, 14), rows=7, space=1.44),
    ]
