from collections import Counter
from dataclasses import replace

import pytest

from elect.blocks import Ota3
from elect.blocks.ota3 import CAPACITOR_UNIT_UM, PORTS, RESISTOR_SEGMENTS, capacitor_units, segment_length_um
from elect.sizing.ota3 import CAPACITOR_STEP_UM
from elect.primitives import BulkPair
from elect.primitives.capacitor_array import unit_farad
from elect.sizing.ota3 import read_point


@pytest.fixture(scope="module")
def point():
    return read_point()


@pytest.fixture(scope="module")
def block(point):
    return Ota3(point)


def subcircuits(netlist: str) -> dict:
    """Lines of each .subckt by name, the .subckt line first."""
    found, name = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = [line]
        elif words[:1] == [".ends"]:
            name = None
        elif name is not None and line.strip() and not line.startswith("*"):
            found[name].append(line)
    return found


def rhigh_ohm(w_um: float, l_um: float) -> float:
    """One segment at tt: 1360 ohm a square on the body narrowed by 0.08 um, and 80 ohm um at each end."""
    return 1360 * l_um / (w_um - 0.08) + 2 * 80 / w_um


# Netlist

def test_top_ports_in_plan_order(block):
    top = subcircuits(block.netlist())["ota3"]
    assert top[0].split()[2:] == ["INP", "INN", "OUT", "VCM", "IB", "VDD", "VSS"]
    assert list(PORTS) == block.ports


def test_top_holds_only_instances_of_its_groups(block):
    found = subcircuits(block.netlist())
    top = found.pop("ota3")
    names = [line.split()[-1] for line in top[1:]]

    assert all(line.startswith("X") for line in top[1:])
    assert sorted(names) == sorted(found)
    assert sorted(names) == sorted(group.name for group in block.groups().values())


def test_each_instance_fits_its_group(block):
    found = subcircuits(block.netlist())
    for line in found["ota3"][1:]:
        words = line.split()
        ports = found[words[-1]][0].split()[2:]
        assert len(words) - 2 == len(ports), line


def test_input_group_ports_are_the_block_nets(block):
    line = next(line for line in block.instances() if line.startswith("XINPUT"))
    group = block.groups()["input"]
    assert line.split()[1:-1] == group.ports
    assert group.ports == ["O1", "O2", "N2", "IB", "VDD", "INP", "INN", "VCM", "VSS"]


def test_mr_and_m6_have_wells_of_their_own(block):
    group = block.groups()["input"]
    assert [(device, body) for device, _, _, body in group.wells] == [
        ("M1", "INP"), ("M2", "INN"), ("MR", "VCM"), ("M6", "VCM")]
    assert group.joined == {"VCM": [2, 3]}
    assert [(device, drain) for device, _, drain, _ in group.wells][2] == ("MR", group.gate)


def test_device_counts_follow_the_design_point(block, point):
    groups = block.groups()
    p, n, q = point.pmos_input, point.nmos, point.pmos_output
    assert {device: fingers for device, fingers, _, _ in groups["input"].wells} == {
        "MR": p.counts["mr"], "M1": p.counts["m1"], "M2": p.counts["m2"], "M6": p.counts["m6"]}
    assert groups["input"].finger == p.finger_um and groups["input"].l == p.l_um
    assert groups["load"].units == (n.counts["m3"], n.counts["m4"])
    assert groups["second"].ratios == (n.counts["m5"], n.counts["m9"])
    assert groups["sink"].ratios == (n.counts["m7"],)
    assert groups["output"].units == (q.counts["m8"], q.counts["m10"])


def test_compensation_has_no_dummies(block):
    array = block.groups()["compensation"]
    assert not array.dummies
    assert array.ports == ["T1", "B1", "T2", "B2"]
    line = next(line for line in block.instances() if line.startswith("XCOMPENSATION"))
    assert line.split()[1:-1] == ["O1", "OUT", "N2", "OUT"]


def test_kit_devices_only_inside_groups(block):
    for name, lines in subcircuits(block.netlist()).items():
        models = Counter(line.split()[-1] if name == "ota3" else
                         [word for word in line.split()[1:] if "=" not in word][-1] for line in lines[1:])
        if name == "ota3":
            assert not [model for model in models if model.startswith(("sg13_", "rhigh", "cap_"))]
        else:
            assert set(models) <= {"sg13_lv_pmos", "sg13_lv_nmos", "rhigh", "cap_cmim"}, name


# The body-tracking variant

@pytest.fixture(scope="module")
def tracking(point):
    return Ota3(point, name="ota3_tracking", tracking=True)


def test_tracking_halves_sit_on_inp_and_inn(tracking):
    found = subcircuits(tracking.netlist())["ota3_tracking_input"]
    devices = {line.split()[0]: line.split()[1:5] for line in found[1:]}
    assert devices["XMRP"] == ["IB", "IB", "VDD", "INP"]
    assert devices["XMRN"] == ["IB", "IB", "VDD", "INN"]
    assert devices["XM6P"] == ["N2", "IB", "VDD", "INP"]
    assert devices["XM6N"] == ["N2", "IB", "VDD", "INN"]
    assert devices["XM1"][3] == "INP" and devices["XM2"][3] == "INN"
    assert not [line for line in found if "VCM" in line.split()]


def test_tracking_keeps_each_width_on_a_half_finger(tracking, point):
    p = point.pmos_input
    group = tracking.groups()["input"]
    fingers = {device: count for device, count, _, _ in group.wells}
    assert group.finger == p.finger_um / 2 and group.l == p.l_um
    assert fingers == {"M6P": p.counts["m6"], "MRP": p.counts["mr"], "M1": 2 * p.counts["m1"],
                       "M2": 2 * p.counts["m2"], "MRN": p.counts["mr"], "M6N": p.counts["m6"]}
    widths = {line.split()[0]: line.split()[6] for line in subcircuits(tracking.netlist())["ota3_tracking_input"][1:]}
    assert widths["XM1"] == widths["XM2"] == f"w={p.width_um('m1'):g}u"
    assert widths["XMRP"] == widths["XMRN"] == f"w={p.width_um('mr') / 2:g}u"


def test_tracking_drops_vcm_and_keeps_the_rest(tracking, block):
    top = subcircuits(tracking.netlist())["ota3_tracking"]
    assert top[0].split()[2:] == ["INP", "INN", "OUT", "IB", "VDD", "VSS"]
    assert [line.split()[1:-1] for line in top[1:] if not line.startswith("XINPUT")] == [
        line.split()[1:-1] for line in block.instances() if not line.startswith("XINPUT")]
    for role in ("load", "second", "sink", "output", "resistors", "compensation"):
        ours, theirs = tracking.groups()[role], block.groups()[role]
        assert ours.netlist().replace("ota3_tracking_", "ota3_") == theirs.netlist(), role


def test_tracking_refuses_a_half_finger_off_the_grid(point):
    # 4.51 um halves to 2.255 um, on the 5 nm grid; 4.505 um halves off it
    odd = replace(point, pmos_input=replace(point.pmos_input, finger_um=4.505))
    with pytest.raises(ValueError, match="finger"):
        Ota3(odd, name="ota3_tracking", tracking=True)
    even = replace(point, pmos_input=replace(point.pmos_input, finger_um=4.51))
    assert Ota3(even, name="ota3_tracking", tracking=True).groups()["input"].finger == 2.255


def test_block_refuses_a_tracking_that_is_not_a_flag(point):
    with pytest.raises(ValueError, match="tracking"):
        Ota3(point, tracking="yes")


def test_block_refuses_what_is_not_a_design_point():
    with pytest.raises(ValueError, match="is not a DesignPoint"):
        Ota3({"ib_a": 3e-6})


def test_block_refuses_a_bad_name(point):
    with pytest.raises(ValueError, match="must be lower case"):
        Ota3(point, name="OTA3")


# Resistor and capacitors from the design point

def test_resistor_segments_make_r(block, point):
    array = block.groups()["resistors"]
    total = RESISTOR_SEGMENTS * rhigh_ohm(array.w, array.l)
    assert array.segments == RESISTOR_SEGMENTS
    assert total == pytest.approx(point.r, rel=1e-3)


@pytest.mark.parametrize("r_ohm", [500e3, 850e3, 1.15e6, 2e6])
def test_segment_length_by_hand(r_ohm):
    length = segment_length_um(r_ohm)
    assert RESISTOR_SEGMENTS * rhigh_ohm(0.5, length) == pytest.approx(r_ohm, rel=2e-4)
    assert round(length / 0.005, 6).is_integer()


def test_resized_point_redraws_the_resistor(point):
    half = Ota3(replace(point, r=point.r / 2)).groups()["resistors"]
    full = Ota3(point).groups()["resistors"]
    assert half.l < full.l / 2


def test_capacitor_units_round_to_the_nearest(point):
    unit = unit_farad(CAPACITOR_UNIT_UM, CAPACITOR_UNIT_UM)
    assert capacitor_units(27.49 * unit) == 27
    assert capacitor_units(27.51 * unit) == 28
    assert capacitor_units(0.2 * unit) == 1


def test_capacitors_within_half_a_unit(block, point):
    array = block.groups()["compensation"]
    unit = array.unit_farad
    for count, farad in zip(array.counts, (point.cc1, point.cc2)):
        assert abs(count * unit - farad) <= unit / 2


def test_capacitor_grid_holds_every_unit(block):
    array = block.groups()["compensation"]
    assert array.rows * array.columns >= array.units
    assert array.columns - array.rows in (0, 1)


# BulkPair with unequal devices

def test_unequal_fingers_in_the_netlist():
    pair = BulkPair("pair", w=9.0, l=0.5, fingers=2, fingers_b=1)
    devices = [line.split() for line in pair.netlist().splitlines() if line.startswith("X")]
    assert [(words[0], words[6], words[8]) for words in devices] == [
        ("XA1", "w=9u", "ng=2"), ("XB2", "w=4.5u", "ng=1")]


def test_equal_fingers_b_changes_nothing():
    assert (BulkPair("pair", w=9.0, fingers=2, fingers_b=2).netlist()
            == BulkPair("pair", w=9.0, fingers=2).netlist())


@pytest.mark.parametrize("fingers_b", [0, 101, 1.0, True, "2"])
def test_fingers_b_refused(fingers_b):
    with pytest.raises(ValueError, match=r"^fingers_b = "):
        BulkPair("pair", fingers_b=fingers_b)


def test_fingers_b_limits_accepted():
    assert BulkPair("pair", w=9.0, fingers=2, fingers_b=100).wells[1] == ("B", 100)
    assert BulkPair("pair", w=9.0, fingers=2, fingers_b=1).wells[1] == ("B", 1)


def test_split_refuses_unequal_fingers():
    with pytest.raises(ValueError, match=r"^fingers_b = 2 must equal fingers = 4"):
        BulkPair("pair", w=9.0, fingers=4, fingers_b=2, split=True)


def test_unequal_wells_drawn_to_their_devices(draw, kit):
    drawing = draw(BulkPair("pair", w=9.0, l=0.5, fingers=2, fingers_b=1))
    # the outer n+ ring's well is the one with a hole
    wells = sorted((well for well in drawing.region("NWell.drawing").merged().each() if well.holes() == 0),
                   key=lambda polygon: polygon.bbox().left)
    widths = [polygon.bbox().width() for polygon in wells]
    assert len(wells) == 2
    assert widths[0] > widths[1]
    space = wells[1].bbox().left - wells[0].bbox().right
    assert space == round(kit.rule("NW.b1") * 1000)


@pytest.mark.parametrize("unit_um, message", [(2.395, "outside the allowed range"), (73.0, "unit = 8005.18 fF is outside"),
                                              (5.302, "off the 0.005 um grid"), ("5.3", "is not a number")])
def test_block_refuses_a_bad_capacitor_unit(point, unit_um, message):
    with pytest.raises(ValueError, match=message):
        Ota3(point, unit_um=unit_um)


# 2.4 um is the least side, and 72.95 um the largest unit under the PCell's 8 pF
@pytest.mark.parametrize("unit_um", [2.4, 72.95])
def test_block_takes_the_capacitor_unit_limits(point, unit_um):
    assert Ota3(point, unit_um=unit_um).groups()["compensation"].w == unit_um


def test_sizing_runs_and_the_drawn_block_build_the_same_units(point):
    drawn = Ota3(point).groups()["compensation"]
    sized = Ota3(point, unit_um=CAPACITOR_STEP_UM).groups()["compensation"]
    assert (drawn.w, drawn.counts) == (sized.w, sized.counts) == (5.3, (21, 19))
    unit = unit_farad(CAPACITOR_UNIT_UM, CAPACITOR_UNIT_UM)
    assert (21 * unit, 19 * unit) == (pytest.approx(point.cc1, rel=1e-5), pytest.approx(point.cc2, rel=1e-5))
