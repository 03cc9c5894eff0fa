from collections import Counter

import klayout.db as db
import pytest

from elect import rows
from elect.draw import nm
from elect.primitives import Mirror, Pair
from elect.primitives.pair import common_centroid, interdigitated, read_placement

from test_geometry import enclosed, n_activ, p_ring, untied


def device_of_gates(drawing) -> dict[str, list[db.Point]]:
    """Gate centres of each device, told apart by the track their drain's Via1 lands on.

    A unit whose drain lands on the first drain track is A, on the second B,
    and on the source track a dummy.
    """
    gates = (drawing.region("GatPoly.drawing") & drawing.region("Activ.drawing")).merged()
    activ = drawing.region("Activ.drawing")
    vias = drawing.region("Via1.drawing")
    found = {"A": [], "B": [], "d": []}
    for gate in gates.each():
        box = gate.bbox()
        unit = next(piece.bbox() for piece in activ.each() if piece.bbox().contains(box.center()))
        drain = vias & db.Region(db.Box(box.right, unit.bottom, unit.right, unit.top))
        if drain.count() != 1:
            raise AssertionError(f"the gate at {box} has {drain.count()} drain vias")
        track = (drain.bbox().center().y - unit.bottom - rows.TRACK_FIRST) / rows.TRACK_PITCH
        found["dAB"[round(track)]].append(box.center())
    return found


def centre(points: list[db.Point]) -> tuple[float, float]:
    return (sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points))


# parameter checks

LIMITS = [
    ("finger", 10.005, 10.0),
    ("l", 0.125, 0.13),
    ("l", 10.005, 10.0),
]


@pytest.mark.parametrize("parameter, refused, accepted", LIMITS,
                         ids=[f"{parameter}-{refused}" for parameter, refused, _ in LIMITS])
def test_value_past_limit_refused_and_limit_accepted(parameter, refused, accepted):
    with pytest.raises(ValueError, match=rf"^{parameter} = {refused} um is outside"):
        Pair("pair", **{parameter: refused})
    assert getattr(Pair("pair", **{parameter: accepted}), parameter) == accepted


def test_finger_without_room_for_three_tracks_refused():
    with pytest.raises(ValueError, match=r"^finger = 1.39 um leaves no room for 3 tracks; allowed 1.395"):
        Pair("pair", finger=1.39)
    Pair("pair", finger=1.395)


@pytest.mark.parametrize("units, message", [
    ((65, 64), r"^units\[0\] = 65 is outside the allowed range 1 to 64"),
    ((2, 0), r"^units\[1\] = 0 is outside the allowed range 1 to 64"),
    ((2.0, 2), r"^units\[0\] = 2.0 is not a whole count"),
    ([2, 2], r"^units = \[2, 2\] must be a tuple"),
    ((2, 2, 2), r"^units = \(2, 2, 2\) must be a tuple of two"),
    ("2,2", r"^units = '2,2' must be a tuple"),
])
def test_garbled_or_out_of_range_units_refused(units, message):
    with pytest.raises(ValueError, match=message):
        Pair("pair", units=units)


def test_unit_count_limit_accepted():
    assert Pair("pair", units=(64, 64)).units == (64, 64)


@pytest.mark.parametrize("dummies, refused", [(0, True), (1, False), (4, False), (5, True), (1.0, True)])
def test_dummy_count_limits(dummies, refused):
    if refused:
        with pytest.raises(ValueError, match=rf"^dummies = {dummies!r}"):
            Pair("pair", dummies=dummies)
    else:
        assert Pair("pair", dummies=dummies).placement[0].startswith("d" * dummies + "A")


@pytest.mark.parametrize("field, value", [("model", "sg13_hv_nmos"), ("joined", 1), ("pattern", 2)])
def test_wrong_kind_refused(field, value):
    with pytest.raises(ValueError, match=rf"^{field} = {value!r}"):
        Pair("pair", **{field: value})


# placement

def test_named_patterns():
    assert interdigitated(2, 2) == "ABBA"
    assert interdigitated(4, 4) == "ABBAABBA"
    assert interdigitated(4, 1) == "AABAA"
    assert interdigitated(1, 4) == "BBABB"
    assert common_centroid(2, 2) == ["AB", "BA"]
    assert common_centroid(4, 4) == ["ABAB", "BABA"]


@pytest.mark.parametrize("units", [(1, 1), (3, 3), (3, 5)])
def test_both_counts_odd_refused_in_one_row(units):
    with pytest.raises(ValueError, match="both counts are odd"):
        Pair("pair", units=units)


def test_one_odd_count_placed_at_the_centre():
    assert Pair("pair", units=(3, 2)).placement == ["dABABAd"]
    assert Pair("pair", units=(2, 3)).placement == ["dBABABd"]


@pytest.mark.parametrize("units", [(1, 1), (3, 2), (2, 3)])
def test_odd_count_refused_in_two_rows(units):
    with pytest.raises(ValueError, match="needs an even count of each device"):
        Pair("pair", units=units, pattern="common_centroid")


@pytest.mark.parametrize("pattern, units", [("dABBAd", (2, 2)), ("dABd/dBAd", (2, 2)), ("ddAABAAdd", (4, 1))])
def test_placement_string_accepted(pattern, units):
    assert "/".join(Pair("pair", units=units, pattern=pattern).placement) == pattern


@pytest.mark.parametrize("pattern, message", [
    ("dAABd", r"centroid of A at \(1.5, 0\) and of B at \(3, 0\)"),
    ("dBAABd", None),
    ("dABd/dABd", r"centroid of A at \(1, 0.5\) and of B at \(2, 0.5\)"),
    ("ABBA", "needs a dummy d at each end"),
    ("dABBA", "needs a dummy d at each end"),
    ("dABBAd/dBAd", "rows of unequal length"),
    ("dABd/dBAd/dABd", "has 3 rows"),
    ("dAxBd", "may hold only A, B, d"),
    ("dABd//dBAd", "has 3 rows"),
    ("dAAd", "at least one unit of A and one of B"),
    ("ladder", "may hold only A, B, d"),
])
def test_bad_placement_string_refused(pattern, message):
    if message is None:
        read_placement(pattern)
        return
    with pytest.raises(ValueError, match=message):
        read_placement(pattern)


def test_placement_must_hold_the_units():
    with pytest.raises(ValueError, match=r"holds 2 units of A and 2 of B, but units = \(4, 1\)"):
        Pair("pair", units=(4, 1), pattern="dABBAd")


# netlist

def test_port_order():
    assert Pair("pair").ports == ["DA", "DB", "GA", "GB", "S", "VSS"]
    assert Pair("pair", joined=True).ports == ["DA", "DB", "G", "S", "VSS"]
    assert Pair("pair", model="sg13_lv_pmos", joined=True).ports == ["DA", "DB", "G", "S", "VDD"]


def test_netlist_units_and_dummies():
    netlist = Pair("pair", units=(4, 1), model="sg13_lv_pmos").netlist()
    devices = [line.split() for line in netlist.splitlines() if line.startswith("X")]

    assert Counter(tuple(words[1:4]) for words in devices) == {
        ("DA", "GA", "S"): 4, ("DB", "GB", "S"): 1, ("S", "S", "S"): 2}
    assert {words[4] for words in devices} == {"VDD"}
    assert {words[5] for words in devices} == {"sg13_lv_pmos"}
    assert "m=1" in devices[0] and not any(word.startswith("m=") and word != "m=1" for words in devices for word in words)


# geometry

CENTROID_CASES = [
    Pair("pair", units=(2, 2)),
    Pair("pair", units=(4, 4), model="sg13_lv_pmos"),
    Pair("pair", units=(2, 2), pattern="common_centroid"),
    Pair("pair", units=(4, 2), pattern="common_centroid", l=0.5),
    Pair("pair", units=(3, 2)),
    Pair("pair", units=(4, 1), model="sg13_lv_pmos", joined=True),
    Pair("pair", units=(2, 2), pattern="dABd/dBAd", joined=True),
]


@pytest.mark.parametrize("pair", CENTROID_CASES, ids=lambda pair: "/".join(pair.placement))
def test_drawn_centroids_coincide(draw, pair):
    found = device_of_gates(draw(pair))
    counts = [sum(units.count(device) for units in pair.placement) for device in "ABd"]

    assert [len(found[device]) for device in "ABd"] == counts
    a, b = centre(found["A"]), centre(found["B"])
    assert abs(a[0] - b[0]) <= 5 and abs(a[1] - b[1]) <= 5


def test_centroid_measure_sees_a_lopsided_row(draw):
    # A Mirror with ratios (1, 1) is drawn AB, whose centroids sit one unit apart.
    found = device_of_gates(draw(Mirror("mirror", ratios=(1, 1))))
    a, b = centre(found["A"]), centre(found["B"])

    assert b[0] - a[0] > 1000


@pytest.mark.parametrize("pattern", ["interdigitated", "common_centroid"])
def test_nmos_pair_closed_in_its_own_ring(draw, kit, pattern):
    drawing = draw(Pair("pair", pattern=pattern))
    ring, n_plus = p_ring(drawing), n_activ(drawing)

    assert ring.holes().count() == 1
    assert (n_plus - db.Region(ring.holes().bbox())).is_empty()
    assert untied(n_plus, ring, nm(kit.rule("LU.b"))).is_empty()
    assert drawing.region("NWell.drawing").is_empty()


@pytest.mark.parametrize("pattern", ["interdigitated", "common_centroid"])
def test_pmos_pair_in_one_well_with_its_tie(draw, kit, pattern):
    drawing = draw(Pair("pair", model="sg13_lv_pmos", pattern=pattern))
    wells, activ = drawing.region("NWell.drawing"), drawing.region("Activ.drawing")

    assert wells.count() == 1
    assert not n_activ(drawing).is_empty()
    assert (activ - wells).is_empty()
    assert wells.enclosing_check(activ, nm(kit.rule("NW.c"))).is_empty()


def test_two_rows_joined_on_metal3(draw):
    drawing = draw(Pair("pair", pattern="common_centroid"))
    straps = drawing.region("Metal3.drawing")

    assert straps.count() == 5
    assert drawing.region("Via2.drawing").count() == 10


def test_ring_helper_sees_two_holes():
    ring = db.Region(db.Box(0, 0, 3000, 3000)) - db.Region(db.Box(360, 360, 1300, 2640)) \
        - db.Region(db.Box(1660, 360, 2640, 2640))
    assert ring.holes().count() == 2
    assert enclosed(db.Region(db.Box(500, 500, 600, 600)), ring)


@pytest.mark.parametrize("length", [0.13, 0.185, 2.0])
def test_every_metal1_piece_meets_the_area_rule(draw, kit, length):
    drawing = draw(Pair("pair", l=length, units=(2, 2)))
    least = kit.rule("M1.d") / 1e-6
    small = [piece.bbox() for piece in drawing.region("Metal1.drawing").each() if piece.area() < least]

    assert small == []
