"""The cells and blocks that the project builds and signs off."""

from elect import rows
from elect.blocks import Ota3
from elect.kit import LENGTH_UM
from elect.primitives import BulkPair, CapacitorArray, Mirror, Pair, ResistorArray
from elect.primitives.capacitor_array import LEAST_SIDE_UM, least_space
from elect.primitives.resistor_array import LENGTH_UM as SEGMENT_UM, WIDTH_UM as STRIPE_UM
from elect.sizing.ota3 import read_point


def blocks() -> list:
    return [Ota3(read_point())]


def netlists() -> list:
    """Blocks with a netlist and no layout yet."""
    return [Ota3(read_point(), name="ota3_tracking", tracking=True)]


def cells() -> list:
    return list(Ota3(read_point()).groups().values()) + variants() + edges()


def variants() -> list:
    """Primitives between their edges, in arrangements that the block does not use."""
    return [
        BulkPair("bulk_pair_two_fingers", w=9.0, l=1.0, fingers=2),
        BulkPair("bulk_pair_abba", w=9.0, l=1.0, fingers=4, split=True),
        Mirror("mirror_nmos_three_outputs", model="sg13_lv_nmos", finger=2.0, l=1.0, ratios=(1, 1, 2)),
        Mirror("mirror_pmos_one_to_four", model="sg13_lv_pmos", finger=2.0, l=1.0, ratios=(1, 4)),
    ]


def edges() -> list:
    """Each primitive at the low end of its range, where its spaces and areas are tightest."""
    two, three = rows.least_finger_um(2), rows.least_finger_um(3)
    shortest, side = LENGTH_UM[0], LEAST_SIDE_UM
    stripe, segment = STRIPE_UM[0], SEGMENT_UM[0]
    return [
        BulkPair("edge_bulk_pair_short", w=two, l=shortest, fingers=1),
        BulkPair("edge_bulk_pair_abba_short", w=2 * three, l=shortest, fingers=2, split=True),
        Pair("edge_pair_nmos_short", model="sg13_lv_nmos", finger=three, l=shortest, units=(2, 1)),
        Pair("edge_pair_pmos_short", model="sg13_lv_pmos", finger=three, l=shortest, units=(2, 2),
             pattern="common_centroid", joined=True),
        Mirror("edge_mirror_nmos_short", model="sg13_lv_nmos", finger=two, l=shortest, ratios=(1,),
               dummies=0),
        Mirror("edge_mirror_pmos_short", model="sg13_lv_pmos", finger=two, l=shortest, ratios=(1,),
               dummies=0),
        ResistorArray("edge_resistor_short", w=stripe, l=segment, segments=1, resistors=1),
        ResistorArray("edge_resistors_short", w=stripe, l=segment, segments=2, resistors=2),
        CapacitorArray("edge_capacitor_small", w=side, l=side, counts=(1,), rows=1,
                       space=least_space(side, side), dummies=False),
        CapacitorArray("edge_capacitors_small", w=side, l=side, counts=(2, 1), rows=2,
                       space=least_space(side, side)),
    ]
