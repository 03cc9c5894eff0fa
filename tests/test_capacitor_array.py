import re
from dataclasses import replace

import klayout.db as db
import pytest

from elect.build import build
from elect.capacitance import Reading, measure, problems, read_bench, subcircuit
from elect.cells import cells
from elect.draw import Painter, nm
from elect.primitive import new_layout
from elect.primitives import CapacitorArray
from elect.primitives.capacitor_array import least_space, plate_margin
from elect.sizing.tables import SimulationError, run_deck

COMPENSATION = next(cell for cell in cells() if cell.name == "ota3_compensation")
RINGED = replace(COMPENSATION, name="ringed", dummies=True)


# Parameter checks

LIMITS = [
    # parameter, refused, accepted, other parameters
    ("w", 2.395, 2.4, {}),
    ("l", 2.395, 2.4, {}),
    ("w", 1000.005, 1000.0, {"l": 2.4}),
    ("l", 1000.005, 1000.0, {"w": 2.4}),
    ("space", 1.435, 1.44, {"w": 3.0, "l": 3.0}),
    ("space", 1.755, 1.76, {"w": 2.4, "l": 2.4}),
    ("space", 1.795, 1.8, {"w": 10.0, "l": 10.0}),
    ("space", 20.005, 20.0, {}),
]


@pytest.mark.parametrize("parameter, refused, accepted, extra", LIMITS,
                         ids=[f"{parameter}-{refused}" for parameter, refused, _, _ in LIMITS])
def test_value_past_limit_refused_and_limit_accepted(parameter, refused, accepted, extra):
    with pytest.raises(ValueError, match=rf"^{parameter} = {refused} um is outside the allowed range"):
        CapacitorArray("unit", **{parameter: refused}, **extra)

    made = CapacitorArray("unit", **{parameter: accepted}, **extra)
    assert getattr(made, parameter) == accepted


def test_unit_over_pcell_capacitance_refused():
    # 6.42 um by 823.84 um gives 8000.000 fF, the cmim PCell's Cmax
    with pytest.raises(ValueError, match=r"^unit = 8000.049 fF is outside the allowed range 9.024 to 8000.0 fF"):
        CapacitorArray("unit", w=6.42, l=823.845)
    CapacitorArray("unit", w=6.42, l=823.84)


def test_square_unit_capacitance_limit():
    with pytest.raises(ValueError, match=r"^unit = 8000.797 fF is outside"):
        CapacitorArray("unit", w=72.98, l=72.98)
    CapacitorArray("unit", w=72.975, l=72.975)


@pytest.mark.parametrize("parameter, value", [("w", 5.0025), ("l", 5.0025), ("space", 1.8025)])
def test_off_grid_value_refused(parameter, value):
    with pytest.raises(ValueError, match=rf"^{parameter} = {value} um is off the 0.005 um grid"):
        CapacitorArray("unit", **{parameter: value})


@pytest.mark.parametrize("parameter, value", [("w", "10"), ("l", None), ("space", True)])
def test_size_not_a_number_refused(parameter, value):
    with pytest.raises(ValueError, match=rf"^{parameter} = {re.escape(repr(value))} is not a number"):
        CapacitorArray("unit", **{parameter: value})


@pytest.mark.parametrize("counts", [[10, 4], (), "104", None, 14])
def test_counts_not_a_tuple_refused(counts):
    with pytest.raises(ValueError, match=r"^counts = .* must be a tuple of whole unit counts"):
        CapacitorArray("unit", counts=counts)


@pytest.mark.parametrize("counts, index, shown", [
    ((10, 0), 1, "0 is outside the allowed range 1 to 1000"),
    ((-1, 4), 0, "-1 is outside the allowed range 1 to 1000"),
    ((10, 1001), 1, "1001 is outside the allowed range 1 to 1000"),
    ((10, 4.0), 1, "4.0 is not a whole count"),
    ((True, 4), 0, "True is not a whole count"),
    (((10, 4),), 0, r"\(10, 4\) is not a whole count"),
    ((10, "4"), 1, "'4' is not a whole count"),
])
def test_count_not_whole_or_out_of_range_refused(counts, index, shown):
    with pytest.raises(ValueError, match=rf"^counts\[{index}\] = {shown}"):
        CapacitorArray("unit", w=2.4, l=2.4, counts=counts)


def test_count_limits_accepted():
    assert CapacitorArray("unit", w=2.4, l=2.4, counts=(1, 1000), rows=20).units == 1001


def test_capacitor_count_limit():
    with pytest.raises(ValueError, match=r"^counts = .* holds 17 capacitors; allowed 1 to 16"):
        CapacitorArray("unit", w=2.4, l=2.4, counts=(1,) * 17)
    assert len(CapacitorArray("unit", w=2.4, l=2.4, counts=(1,) * 16).ports) == 33


@pytest.mark.parametrize("rows, shown", [(0, "0 is outside the allowed range 1 to 14"),
                                         (15, "15 is outside the allowed range 1 to 14"),
                                         (2.0, "2.0 is not a whole count")])
def test_rows_outside_units_refused(rows, shown):
    with pytest.raises(ValueError, match=rf"^rows = {shown}"):
        CapacitorArray("unit", counts=(10, 4), rows=rows)


@pytest.mark.parametrize("rows", [1, 14])
def test_rows_limits_accepted(rows):
    assert CapacitorArray("unit", counts=(10, 4), rows=rows).columns == 14 // rows


def test_dummies_not_bool_refused():
    with pytest.raises(ValueError, match=r"^dummies = 1 is not True or False"):
        CapacitorArray("unit", dummies=1)


def test_total_mim_area_limit():
    # 40 units of 46 um by 95 um hold exactly the 174800 um2 of MIM.gR
    with pytest.raises(ValueError, match=r"^MIM area = 179170.0 um2 is outside the allowed range 5.76 to 174800.0 um2"):
        CapacitorArray("unit", w=46.0, l=95.0, counts=(41,), rows=1, dummies=False)
    CapacitorArray("unit", w=46.0, l=95.0, counts=(40,), rows=1, dummies=False)


def test_bad_name_refused():
    with pytest.raises(ValueError, match=r"^name 'CC' must be lower case"):
        CapacitorArray("CC")


def test_plate_margin_matches_pcell(kit):
    layout = new_layout()
    paint = Painter(kit, layout, layout.create_cell("units"))

    for side in (2.4, 2.405, 2.515, 2.52, 3.0, 3.655, 4.875, 5.0, 8.795, 13.115, 72.975):
        variant, instance = paint.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
        plate = db.Region(variant.begin_shapes_rec(paint.layer("TopMetal1.drawing"))).bbox()
        assert plate.width() == nm(side - plate_margin(side)), side
        assert plate.height() == nm(side - plate_margin(side)), side
        instance.delete()


def test_least_space_takes_each_rule():
    assert least_space(2.4, 2.4) == 1.76      # TM1.b, plates 0.06 um over the MIM
    assert least_space(3.0, 3.0) == 1.44      # Mn.e between bottom plates
    assert least_space(8.8, 8.8) == 1.8       # Mn.f, plates 10 um wide
    assert least_space(8.795, 8.795) == 1.665
    assert least_space(3.0, 2.4) == least_space(2.4, 3.0) == 1.76


# Geometry

def plates(drawing, layer: str) -> dict[str, db.Region]:
    """The merged piece of a metal under each label on it."""
    metal = drawing.region(f"{layer}.drawing")
    text_layer = drawing.kit.layers[f"{layer}.text"]
    found = {}
    for layer_pair, text in drawing.texts():
        if layer_pair != text_layer:
            continue
        point = db.Point(text.x, text.y)
        pieces = [polygon for polygon in metal.each() if polygon.inside(point)]
        assert len(pieces) == 1, text.string
        found[text.string] = db.Region(pieces[0])
    return found


def units_on(drawing, piece: db.Region) -> list[db.Box]:
    units = drawing.region("MIM.drawing").interacting(piece)
    return [polygon.bbox() for polygon in units.each()]


ARRAYS = [
    COMPENSATION,
    CapacitorArray("leftover", w=3.0, l=2.4, counts=(3, 2, 2), rows=3, space=1.76),
    CapacitorArray("bare", w=6.0, l=4.0, counts=(2, 3), rows=2, dummies=False),
]


@pytest.mark.parametrize("primitive", ARRAYS, ids=[array.name for array in ARRAYS])
def test_units_of_each_capacitor_on_its_own_plates(draw, primitive):
    drawing = draw(primitive)
    tops, bottoms = plates(drawing, "TopMetal1"), plates(drawing, "Metal5")

    for index, count in enumerate(primitive.counts):
        top, bottom = tops[f"T{index + 1}"], bottoms[f"B{index + 1}"]
        assert len(units_on(drawing, top)) == count
        assert sorted(units_on(drawing, bottom)) == sorted(units_on(drawing, top))
    total = drawing.region("MIM.drawing").count()
    assert sum(len(units_on(drawing, piece)) for piece in tops.values()) == total


def test_dummy_ring_and_leftover_slots(draw):
    drawing = draw(ARRAYS[1])
    tops, bottoms = plates(drawing, "TopMetal1"), plates(drawing, "Metal5")

    # 3 by 3 inner grid, 7 units, 2 slots left over, and a ring of 5 by 5
    assert len(units_on(drawing, tops["VSS"])) == 16 + 2
    assert sorted(units_on(drawing, bottoms["VSS"])) == sorted(units_on(drawing, tops["VSS"]))
    assert ARRAYS[1].netlist().count(" VSS VSS cap_cmim ") == 18


def test_dummies_tied_only_to_themselves(draw):
    drawing = draw(RINGED)
    vias = drawing.region("TopVia1.drawing")
    top, bottom = plates(drawing, "TopMetal1")["VSS"], plates(drawing, "Metal5")["VSS"]

    assert not vias.is_empty()
    assert (vias - top).is_empty() and (vias - bottom).is_empty()
    assert len(units_on(drawing, top)) == 9 * 8 - (21 + 19)


def test_no_dummies_no_vss(draw):
    drawing = draw(ARRAYS[2])

    assert "VSS" not in ARRAYS[2].ports
    assert drawing.region("TopVia1.drawing").is_empty()
    assert drawing.region("MIM.drawing").count() == 5
    assert all(text.string != "VSS" for _, text in drawing.texts())


@pytest.mark.parametrize("primitive", ARRAYS, ids=[array.name for array in ARRAYS])
def test_units_of_one_size_at_the_grid_space(draw, primitive):
    units = draw(primitive).region("MIM.drawing")
    space = nm(primitive.space)

    sizes = {(polygon.bbox().width(), polygon.bbox().height()) for polygon in units.each()}
    assert sizes == {(nm(primitive.w), nm(primitive.l))}
    assert all(polygon.is_box() for polygon in units.each())
    assert units.space_check(space).is_empty()
    assert not units.space_check(space + 5).is_empty()


def test_space_check_sees_close_units():
    units = db.Region([db.Box(0, 0, 3000, 3000), db.Box(4435, 0, 7435, 3000)])
    assert not units.space_check(1440).is_empty()


@pytest.mark.parametrize("primitive", ARRAYS, ids=[array.name for array in ARRAYS])
def test_ports_labelled_on_plate_layers(draw, kit, primitive):
    drawing = draw(primitive)
    texts = {}
    for layer, text in drawing.texts():
        texts.setdefault(text.string, set()).add(layer)

    expected = {}
    for port in primitive.ports:
        if port == "VSS":
            expected[port] = {kit.layers["TopMetal1.text"], kit.layers["Metal5.text"]}
        else:
            expected[port] = {kit.layers["TopMetal1.text" if port[0] == "T" else "Metal5.text"]}
    assert texts == expected


# Netlist

def test_port_order_top_plate_first():
    assert COMPENSATION.ports == ["T1", "B1", "T2", "B2"]
    name, ports, units = subcircuit(COMPENSATION.netlist())
    assert (name, ports) == ("ota3_compensation", COMPENSATION.ports)
    assert len(units) == 21 + 19
    assert RINGED.ports == ["T1", "B1", "T2", "B2", "VSS"]
    assert len(subcircuit(RINGED.netlist())[2]) == 9 * 8


def test_units_are_kit_devices_with_their_size():
    lines = [line.split() for line in COMPENSATION.netlist().splitlines() if line.startswith("X")]

    assert {tuple(words[1:3]) for words in lines} == {("T1", "B1"), ("T2", "B2")}
    assert {tuple(words[3:]) for words in lines} == {("cap_cmim", "w=5.3u", "l=5.3u")}
    assert [words for words in lines if any(word.lower().startswith("m=") for word in words)] == []


# Capacitance of the built cell at 1 MHz against the hand figures

# Hand calculation at tt (cornerCAP.lib cap_typ, capacitors_mod.lib cmim_core):
# CJ = 1.5 fF/um2 of MIM and CJSW = 40 aF/um of its edge. One 5.3 um unit:
#   area       5.3 * 5.3 = 28.09 um2,   28.09 * 1.5 fF  = 42.135 fF
#   perimeter  4 * 5.3 = 21.2 um,       21.2 * 0.04 fF  =  0.848 fF
#   unit                                                  42.983 fF
#   CC1  21 units   902.643 fF (design point 902.643 fF)
#   CC2  19 units   816.677 fF (design point 816.677 fF)
HAND = {"T1": (21, 902.643e-15), "T2": (19, 816.677e-15)}


@pytest.fixture(scope="module")
def built_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    build([COMPENSATION], folder)
    return (folder / "spice" / "ota3_compensation.spice").read_text()


@pytest.fixture(scope="module")
def readings(built_netlist):
    return measure(built_netlist, ["T1", "T2"])


def test_hand_figures_are_the_design_point():
    assert HAND["T1"][1] == pytest.approx(0.902643e-12, rel=1e-5, abs=0)
    assert HAND["T2"][1] == pytest.approx(0.816677e-12, rel=1e-5, abs=0)
    assert COMPENSATION.counts == (HAND["T1"][0], HAND["T2"][0])
    assert COMPENSATION.unit_farad == pytest.approx(42.983e-15, rel=1e-5, abs=0)


def test_array_capacitance_matches_hand(readings):
    assert problems(readings, HAND) == []
    assert readings["T1"].farad == pytest.approx(HAND["T1"][1], rel=0.05, abs=0)
    assert readings["T2"].farad == pytest.approx(HAND["T2"][1], rel=0.05, abs=0)
    assert all(unit.startswith("XC1_") for unit in readings["T1"].driven)
    assert all(unit.startswith("XC2_") for unit in readings["T2"].driven)


def unit_lines(netlist: str, prefix: str) -> list[str]:
    return [line for line in netlist.splitlines() if line.startswith(prefix)]


def left_out(netlist):
    return netlist.replace(unit_lines(netlist, "XC1_")[6] + "\n", "")


def counted_twice(netlist):
    line = unit_lines(netlist, "XC1_")[0]
    return netlist.replace(line + "\n", line + "\n" + line.replace("XC1_1 ", "XC1_99 ") + "\n")


def one_swapped(netlist):
    line = unit_lines(netlist, "XC1_")[3]
    return netlist.replace(line, line.replace(" T1 B1 ", " B1 T1 "))


def all_swapped(netlist):
    return netlist.replace(" T2 B2 cap_cmim", " B2 T2 cap_cmim")


@pytest.mark.parametrize("fault, expected", [
    (left_out, r"^T1 drives 20 units by their top plate, the hand count is 21$"),
    (counted_twice, r"^T1 drives 22 units by their top plate, the hand count is 21$"),
    (one_swapped, r"^T1 drives 20 units by their top plate, the hand count is 21$"),
    (all_swapped, r"^T2 drives 0 units by their top plate, the hand count is 19$"),
], ids=["left_out", "counted_twice", "one_swapped", "all_swapped"])
def test_wrong_netlist_fails_the_comparison(built_netlist, fault, expected):
    wrong = fault(built_netlist)
    assert wrong != built_netlist

    # each fault gives its count line first, and a unit left out of few may also move the capacitance
    found = problems(measure(wrong, ["T1", "T2"]), HAND)
    assert 1 <= len(found) <= 2
    assert re.match(expected, found[0])


def test_comparison_tolerance_both_ways():
    hand = {"T1": (2, 1e-12)}
    for farad in (1.05e-12, 0.95e-12):
        assert problems({"T1": Reading(farad, ("XA", "XB"))}, hand) == []
    for farad in (1.0501e-12, 0.9499e-12):
        assert re.match(r"^T1 sees .* fF, [+-]5.01 % from the hand 1000.00 fF$",
                        problems({"T1": Reading(farad, ("XA", "XB"))}, hand)[0])


def test_comparison_refuses_missing_reading():
    assert problems({}, {"T1": (1, 1e-12)}) == ["T1: no reading"]


def test_comparison_refuses_nan_reading():
    found = problems({"T1": Reading(float("nan"), ("XA",))}, {"T1": (1, 1e-12)})
    assert len(found) == 1 and "nan" in found[0]


GOOD = " frequency c0 u0_0\n 1.00000000e+06 1.0e-12 1.0\n"


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (" frequency c0\n 1.0e+06 1.0e-12\n", "header"),
    (" frequency c0 u0_0\n", "rows"),
    (" frequency c0 u0_0\n 1.0e+06 1.0e-12\n", "rows"),
    (" frequency c0 u0_0\n 1.0e+06 1.0e-12 1.0\n 2.0e+06 1.0e-12 1.0\n", "rows"),
    (" frequency c0 u0_0\n 1.0e+06 one 1.0\n", "cannot read"),
    (" frequency c0 u0_0\n 1.0e+06 nan 1.0\n", "not finite"),
    (" frequency c0 u0_0\n 1.0e+05 1.0e-12 1.0\n", "not 1e\\+06 Hz"),
])
def test_garbled_output_refused(text, message):
    with pytest.raises(SimulationError, match=message):
        read_bench(text, ["c0", "u0_0"])
    assert read_bench(GOOD, ["c0", "u0_0"]) == {"c0": 1e-12, "u0_0": 1.0}


def test_missing_output_refused():
    with pytest.raises(SimulationError, match="wrote no bench.txt"):
        run_deck("* no output\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n", "bench.txt")


@pytest.mark.parametrize("netlist, message", [
    ("XA a b cap_cmim w=5u l=5u\n", "0 .subckt lines"),
    (".subckt one a b\n.ends\n", "holds no instance"),
    (".subckt one a b\nXA a b cap_cmim\nxa a b cap_cmim\n.ends\n", "repeats an instance name"),
])
def test_unreadable_netlist_refused(netlist, message):
    with pytest.raises(SimulationError, match=message):
        subcircuit(netlist)


def test_unknown_top_port_refused(built_netlist):
    with pytest.raises(SimulationError, match="has no port T3"):
        measure(built_netlist, ["T1", "T3"])
