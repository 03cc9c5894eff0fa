import klayout.db as db
import pytest

from elect.blocks import Ota3
from elect.checks import CHECKS, Flat, Options
from elect.primitives import BulkGroup, BulkPair
from elect.primitives.bulk_group import drain_tracks, span
from elect.sizing.ota3 import read_point

INPUT = Ota3(read_point()).groups()["input"]
WELLS = INPUT.wells


def wells(*nets):
    return tuple((f"M{index}", 1, drain, body) for index, (drain, body) in enumerate(nets))


# tracks

def test_tracks_of_the_input_group():
    assert drain_tracks(WELLS, "IB") == {"O1": 1, "O2": 2, "N2": 1, "IB": 1}


def test_tracks_of_a_pair_and_its_split():
    assert drain_tracks(BulkPair("pair").group().wells, "G") == {"DA": 1, "DB": 1}
    split = BulkPair("pair", w=9.0, fingers=4, split=True).group().wells
    assert drain_tracks(split, "G") == {"DB": 1, "DA": 2}


@pytest.mark.parametrize("net, expected", [("O1", (-1, 0)), ("O2", (-1, 1)), ("N2", (3, 4)), ("IB", (2, 2))])
def test_span_leaves_at_the_nearer_edge(net, expected):
    assert span(WELLS, "IB", net) == expected


def test_span_of_a_middle_well_leaves_left():
    assert span(wells(("DA", "BA"), ("DB", "BB"), ("DC", "BC")), "G", "DB") == (-1, 1)


# parameters

def test_input_group_accepted():
    assert INPUT.ports == ["O1", "O2", "N2", "IB", "VDD", "INP", "INN", "VCM", "VSS"]
    assert INPUT.joined == {"VCM": [2, 3]}


@pytest.mark.parametrize("changes, message", [
    ({"wells": ()}, "must be a tuple of 1 to 8"),
    ({"wells": wells(*[(f"D{index}", f"B{index}") for index in range(9)])}, "must be a tuple of 1 to 8"),
    ({"wells": [("A", 1, "DA", "BA")]}, "must be a tuple of 1 to 8"),
    ({"wells": (("A", 1, "DA"),)}, "must be .device, fingers, drain, body."),
    ({"wells": (("A", 1, "DA", "BA"), ("A", 1, "DB", "BB"))}, "unique in the group"),
    ({"wells": (("A", 1, "DA", "BA"), ("a", 1, "DB", "BB"))}, "unique in the group"),
    ({"wells": (("D2", 1, "DA", "BA"),), "dummies": True}, "not D1 or D2 beside dummies"),
    ({"wells": (("A", 1, "DA", "BA"), ("B", 1, "da", "BB"))}, "differ only in case"),
    ({"wells": (("A", 1, "VDD", "BA"),)}, "the source or the n\\+ ring's net"),
    ({"wells": (("A", 1, "DA", "VDD"),)}, "joined only through a source on VDD"),
    ({"gate": "VDD"}, "would hold every device off"),
    ({"gate": "vss"}, "is the p\\+ ring's net"),
    ({"wells": (("A-1", 1, "DA", "BA"),)}, "letters and digits"),
    ({"wells": (("A", 0, "DA", "BA"),)}, "fingers = 0 is outside"),
    ({"wells": (("A", 1.0, "DA", "BA"),)}, "is not a whole count"),
    ({"wells": (("A", 1, "VSS", "BA"),)}, "is the p\\+ ring's net"),
    ({"wells": (("A", 1, "DA", "VSS"),)}, "is the p\\+ ring's net"),
    ({"wells": (("A", 1, "S", "BA"),)}, "is the source"),
    ({"wells": (("A", 1, "DA", "BA"), ("B", 1, "BA", "BB"))}, "both a body and a drain"),
    ({"wells": (("A", 1, "DA", "G"),)}, "both a body and a drain or the gate"),
    ({"wells": (("A", 1, "DA", "1B"),)}, "must be letters, digits"),
    ({"gate": "S"}, "gate = source"),
    ({"gate": "VSS"}, "is the p\\+ ring's net"),
    ({"dummies": 1}, "dummies = 1 is not True or False"),
    ({"finger": 0.145}, "finger = 0.145 um is outside"),
    ({"l": 0.125}, "l = 0.125 um is outside"),
    ({"well_space": 1.795}, "well_space = 1.795 um is outside"),
])
def test_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        BulkGroup("group", **changes)


def test_limits_accepted():
    BulkGroup("group", wells=wells(*[(f"D{index}", f"B{index}") for index in range(8)]))
    BulkGroup("group", finger=0.15 + 0.745, l=0.13, well_space=1.8)


def test_finger_holds_its_tracks():
    # three tracks: the source, O1, N2 and IB on one, O2 on the next
    BulkGroup("group", finger=1.395, wells=WELLS, gate="IB", source="VDD")
    with pytest.raises(ValueError, match="no room for 3 tracks"):
        BulkGroup("group", finger=1.39, wells=WELLS, gate="IB", source="VDD")


@pytest.mark.parametrize("drains, expected", [
    # DA ends before the diode and would free the first track for it, under DB's
    (("DA", "G", "DB", "DC", "DD"), {"DA": 1, "DB": 2, "DC": 1, "DD": 2, "G": 3}),
    (("D1", "D2", "G", "D1"), {"D2": 1, "D1": 2, "G": 3}),
    (("G", "DA", "DB"), {"DA": 1, "DB": 1, "G": 2}),
    (("DA", "DB", "G"), {"DA": 1, "DB": 2, "G": 1}),
])
def test_diode_climbs_above_every_track_over_it(drains, expected):
    group = wells(*[(drain, f"B{index}") for index, drain in enumerate(drains)])
    assert drain_tracks(group, "G") == expected
    BulkGroup("group", finger=2.0, wells=group)


def test_interleaved_bodies_refused():
    for bodies in (("X", "Y", "X", "Y"), ("X", "Y", "Y", "X")):
        with pytest.raises(ValueError, match="overlap along the row"):
            BulkGroup("group", wells=wells(*[(f"D{index}", body) for index, body in enumerate(bodies)]))
    BulkGroup("group", wells=wells(("DA", "X"), ("DB", "X"), ("DC", "Y"), ("DD", "Y")))


# netlist

def test_input_group_netlist():
    devices = [line.split() for line in INPUT.netlist().splitlines() if line.startswith("X")]
    assert [words[:5] for words in devices] == [
        ["XD1", "INP", "INP", "INP", "INP"],
        ["XM1", "O1", "IB", "VDD", "INP"],
        ["XM2", "O2", "IB", "VDD", "INN"],
        ["XMR", "IB", "IB", "VDD", "VCM"],
        ["XM6", "N2", "IB", "VDD", "VCM"],
        ["XD2", "VCM", "VCM", "VCM", "VCM"],
    ]
    assert [words[6:] for words in devices[:2]] == [
        ["w=4.5u", "l=1u", "ng=1", "m=1"], ["w=9u", "l=1u", "ng=2", "m=1"]]


def test_pair_netlist_unchanged_by_the_group():
    assert BulkPair("pair").netlist().splitlines()[3:5] == [
        "XA1 DA G S BA sg13_lv_pmos w=9u l=1u ng=2 m=1",
        "XB2 DB G S BB sg13_lv_pmos w=9u l=1u ng=2 m=1",
    ]


# drawing

@pytest.fixture(scope="module")
def flat(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = INPUT.draw(layout)
    return Flat(kit, layout, cell)


def nets_on(flat, layer):
    return {net: region for net, region in flat.nets(layer)}


def named(flat, layer, name):
    return [region for net, region in flat.nets(layer) if net.name == name]


def nets_named(flat, layer, name):
    return [net for net, _ in flat.nets(layer) if net.name == name]


def test_vcm_wells_are_one_net(flat):
    wells = [(net.name, region.count()) for net, region in flat.nets("NWell") if region.holes().is_empty()]
    assert sorted(wells) == [("INN", 1), ("INP", 1), ("VCM", 2)]


def test_source_on_the_n_ring(flat):
    [ring] = nets_named(flat, "ntap", "VDD")
    [source] = nets_named(flat, "pdiff", "VDD")
    assert ring == source


def test_mr_drain_on_the_gate(flat):
    [drain] = nets_named(flat, "pdiff", "IB")
    [gate] = nets_named(flat, "GatPoly", "IB")
    assert drain == gate
    # MR's two fingers share one drain, and each device's gates merge with their strip
    assert named(flat, "pdiff", "IB")[0].count() == 1 and named(flat, "GatPoly", "IB")[0].count() == 4


@pytest.mark.parametrize("well", ["INP", "VCM"])
def test_dummies_shorted_to_their_well(flat, well):
    # the only pdiff and poly on a well's own net are those of its dummy
    [pdiff] = named(flat, "pdiff", well)
    [poly] = named(flat, "GatPoly", well)
    [tie] = nets_named(flat, "ntap", well)
    assert pdiff.count() == 2 and poly.count() == 1
    assert nets_named(flat, "pdiff", well) == nets_named(flat, "GatPoly", well) == [tie]


def test_body_on_the_source_strapped_to_it(kit):
    group = BulkGroup("group", wells=(("A", 1, "DA", "VDD"), ("B", 1, "DB", "BB")), source="VDD")
    layout = db.Layout()
    layout.dbu = 0.001
    flat = Flat(kit, layout, group.draw(layout))
    assert group.ports == ["DA", "DB", "G", "VDD", "BB", "VSS"]
    [ring_and_well] = nets_named(flat, "ntap", "VDD")
    assert nets_named(flat, "NWell", "VDD") == [ring_and_well]


def test_every_own_check_passes(flat):
    for check in CHECKS:
        result = check.check(flat, Options())
        assert result.passed, f"{check.NAME}: {result.summary}"
