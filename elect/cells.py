"""The cells that the project builds and signs off."""

from elect.primitives import BulkPair, CapacitorArray, Mirror, Pair, ResistorArray


def cells() -> list:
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
        # M3 and M4 of the design point, AB over BA, gates joined on G34
        Pair("ota3_load_pair", model="sg13_lv_nmos", finger=2.0, l=2.0, units=(2, 2),
             pattern="common_centroid", joined=True),
        # M8 (A) and the diode M10 (B) of the design point, dAABAAd
        Pair("ota3_output_pair", model="sg13_lv_pmos", finger=2.0, l=1.0, units=(4, 1), joined=True),
        # R1 and R2 near 1150 kOhm each: 16 segments of 22.1 um make 1150.1 kOhm by hand
        # at tt, in a block of about 25 by 26 um
        ResistorArray("ota3_resistors", w=0.5, l=22.1, segments=16, resistors=2),
        # CC1 and CC2 of the design point, 40 and 16 units of 32.4 fF (0.3 % under),
        # in a ring of dummies
        CapacitorArray("ota3_compensation", w=4.595, l=4.595, counts=(40, 16), rows=7, space=1.44),
    ]
