"""The cells that the project builds and signs off."""

from elect.bulk_pair import BulkPair
from elect.mirror import Mirror


def cells() -> list:
    return [
        # stands for M1 and M2 of OTA3
        BulkPair("ota3_input_pair", w=9.0, l=1.0, fingers=2),
        # stands for the NMOS pseudo-mirror group of OTA3
        Mirror("ota3_nmos_mirror", model="sg13_lv_nmos", finger=2.0, l=1.0, ratios=(1, 1, 2)),
    ]
