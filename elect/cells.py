"""The cells that the project builds and signs off."""

from elect.primitives import BulkPair, Mirror, Pair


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
        # M3 and M4 of the design point, AB over BA, gates joined on G34
        Pair("ota3_load_pair", model="sg13_lv_nmos", finger=2.0, l=2.0, units=(2, 2),
             pattern="common_centroid", joined=True),
        # M8 (A) and the diode M10 (B) of the design point, dAABAAd
        Pair("ota3_output_pair", model="sg13_lv_pmos", finger=2.0, l=1.0, units=(4, 1), joined=True),
    ]
