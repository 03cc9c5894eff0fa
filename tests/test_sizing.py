import math
import re
from dataclasses import replace

import pytest

from elect.sizing import ota3
from elect.sizing.devices import TableError
from elect.sizing.ota3 import (FAMILY, Corner, Figures, SizingError, area_um2, bias, currents,
                               figures, held_gate_gmb, input_range, judge, read_point, read_spec,
                               resistor_at, resistor_capacitance, resistor_length_um, size,
                               step_down, tables_for, violations, write_point)
from elect.sizing.tables import run_deck


def near(expected, rel=1e-12):
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def point():
    return read_point()


@pytest.fixture(scope="module")
def corners():
    return read_spec()


@pytest.fixture(scope="module")
def tables():
    return tables_for(FAMILY)


@pytest.fixture(scope="module")
def biases(point, corners, tables):
    return [bias(point, corner, tables) for corner in corners]


def with_counts(point, group, **counts):
    old = getattr(point, group)
    return replace(point, **{group: replace(old, counts=old.counts | counts)})


# Branch currents

def test_currents_of_the_committed_point(point):
    ib = 3e-6
    i1 = ib * 2 / 2
    i6 = ib * 1 / 2
    i9 = i1 * 1 / 2
    i7 = i1 * 4 / 2
    i8 = i9 * 4 / 1
    i = currents(point)
    assert i["mr"] == near(ib)
    assert i["m1"] == i["m2"] == i["m3"] == i["m4"] == near(i1)
    assert i["m5"] == i["m6"] == near(i6)
    assert i["m9"] == i["m10"] == near(i9)
    assert i["m7"] == i["m8"] == near(i7) == i8
    assert i["idd"] == near(ib + 2 * i1 + i6 + i9 + i8)
    assert i["idd"] == near(18e-6)


@pytest.mark.parametrize("group, counts, message", [
    ("nmos", {"m5": 2}, "M5 copies"),
    ("pmos_output", {"m8": 5}, "M8 gives"),
    ("pmos_input", {"m2": 3}, "symmetric"),
    ("nmos", {"m4": 3}, "symmetric"),
])
def test_currents_refuse_unbalanced_counts(point, group, counts, message):
    with pytest.raises(SizingError, match=message):
        currents(with_counts(point, group, **counts))


# Resistor and area

def test_resistor_at_temperature():
    assert resistor_at(1e6, 27) == near(1e6)
    assert resistor_at(1e6, 85) == near(1e6 * (1 - 2300e-6 * 58 + 2.1e-6 * 58**2))
    assert resistor_at(1e6, 85) == near(873664.4)
    assert resistor_at(1e6, -20) == near(1e6 * (1 + 2300e-6 * 47 + 2.1e-6 * 47**2))
    assert resistor_at(1e6, -20) == near(1112738.9)


def test_resistor_at_the_passive_corners():
    # rhigh sheet resistance 1020, 1360 and 1700 ohm/sq in cornerRES.lib
    assert resistor_at(1e6, 27, "bcs") == near(0.75e6)
    assert resistor_at(1e6, 27, "wcs") == near(1.25e6)
    assert resistor_at(1e6, 85, "bcs") == near(0.75 * 873664.4)
    assert resistor_at(1e6, -20, "wcs") == near(1.25 * 1112738.9)
    with pytest.raises(KeyError):
        resistor_at(1e6, 27, "nokit")


def test_figures_take_the_passive_corners(point, biases):
    for item in biases:
        found = figures(point, item)
        temp = item.corner.temp
        low = resistor_at(point.r, temp, "bcs")
        high = resistor_at(point.r, temp, "wcs")
        assert found.r == near(resistor_at(point.r, temp))
        assert found.first_stage == near(item.gmb * low * item.ro1 / (low + item.ro1) / 2)
        assert found.resistor_loop == near(ota3.resistor_loop(item.gm5, high, 0.9 * point.cc2))
        # the gain rule takes rhigh low, so it reads under the same figure at res_typ
        typical = item.gmb * found.r * item.ro1 / (found.r + item.ro1) / 2
        assert found.first_stage < typical


def test_resistor_length_capacitance_and_area(point):
    # 1.36 MOhm of 0.42 um effective width at 1360 Ohm/sq
    assert resistor_length_um(1.36e6) == near(420.0)
    assert resistor_capacitance(1.36e6) == near(420.86 * 0.5 * 90e-18 + 2 * (420.86 + 0.5) * 25e-18)
    assert resistor_capacitance(1.36e6) == near(40.0067e-15)

    area = area_um2(replace(point, r=1.36e6, cc1=1.2e-12, cc2=0.3e-12))
    assert area["capacitors"] == near(1000.0)
    assert area["resistors"] == near(840.0)
    assert area["total"] == near(1840.0)


def rhigh_deck(lines: list[str], analysis: str) -> str:
    return "\n".join(["* rhigh against the hand model", ".lib cornerRES.lib res_typ", *lines,
                      ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                      analysis, "wrdata rhigh.txt i(va)", ".endc", ".end", ""])


def test_resistor_model_matches_ngspice():
    length = f"{resistor_length_um(1e6):.6f}"

    text = run_deck(rhigh_deck(["va a 0 dc 1", f"xr a 0 0 rhigh w=0.5u l={length}u"],
                               "dc temp 27 85 58"), "rhigh.txt")
    rows = [line.split() for line in text.splitlines()[1:] if line.strip()]
    resistance = {float(temp): -1 / float(current) for temp, current in rows}
    assert resistance[27.0] == near(1e6, rel=0.02)
    assert resistance[85.0] == near(resistor_at(1e6, 85), rel=0.02)

    # b floats through 1 TOhm, so the source sees the capacitance of both ends
    text = run_deck(rhigh_deck(["va a 0 dc 0 ac 1", f"xr a b 0 rhigh w=0.5u l={length}u",
                                "rfloat b 0 1e12"], "ac lin 1 10k 10k"), "rhigh.txt")
    frequency, _, imaginary = map(float, text.splitlines()[1].split())
    assert frequency == 10e3
    assert -imaginary / (2 * math.pi * frequency) == near(resistor_capacitance(1e6), rel=0.05)


# Rules on synthetic figures

COLD = Corner("cold", -20.0, 0.8, 1e-11)
TYPICAL = Corner("typical", 27.0, 0.8, 1e-11)
HOT = Corner("hot", 85.0, 0.8, 1e-11)
HOTTER = Corner("hotter", 125.0, 0.8, 1e-11)

BASE = Figures(corner=TYPICAL, r=1e6, first_stage=2.5, dc_gain=10 ** (62 / 20), gbw_hz=1.4e6,
               gbw_top_hz=1.1e6, zero_hz=3e6, damping=0.34, resistor_loop=0.8, cmrr=20.0,
               noise=1e-14, offset=1e-3)


def spread(**values):
    return [replace(BASE, corner=corner, **values) for corner in (COLD, TYPICAL, HOT)]


def test_clean_figures_pass():
    assert violations(spread(), (9.0, 9.0)) == []


LIMITS = [
    ("gbw_hz", ota3.GBW_TARGET_HZ * (1 - 1e-6), ota3.GBW_TARGET_HZ, "GBW by (11) is"),
    ("gbw_top_hz", ota3.GBW_TOP_TARGET_HZ * (1 - 1e-6), ota3.GBW_TOP_TARGET_HZ, "INP at 0.6 V"),
    ("dc_gain", 10 ** (57.5 / 20) * (1 - 1e-6), 10 ** (57.5 / 20), "A0"),
    ("first_stage", ota3.FIRST_STAGE_MIN * (1 - 1e-6), ota3.FIRST_STAGE_MIN, "first-stage"),
    ("damping", ota3.DAMPING_MIN * (1 - 1e-6), ota3.DAMPING_MIN, "damping"),
    ("resistor_loop", ota3.RESISTOR_LOOP_MAX * (1 + 1e-6), ota3.RESISTOR_LOOP_MAX, "resistor loop"),
    ("zero_hz", -1.0, math.inf, "z1"),
]


@pytest.mark.parametrize("field, past, limit, word", LIMITS, ids=[row[0] for row in LIMITS])
def test_rule_past_and_at_its_limit(field, past, limit, word):
    [found] = violations([replace(BASE, corner=HOT, **{field: past})])
    assert word in found and "at hot" in found
    assert violations([replace(BASE, corner=HOT, **{field: limit})]) == []


def test_z1_just_left_of_the_origin_passes():
    assert violations([replace(BASE, corner=HOT, zero_hz=1e-3)]) == []


# first value is the worse one
WORST = [
    ("gbw_hz", 1.0e6, 1.2e6, [COLD, TYPICAL]),
    ("gbw_top_hz", 0.6e6, 0.7e6, [COLD, TYPICAL]),
    ("damping", 0.1, 0.2, [COLD, TYPICAL]),
    ("resistor_loop", 5.0, 3.0, [COLD, TYPICAL]),
    ("dc_gain", 10 ** (50 / 20), 10 ** (55 / 20), [HOT, HOTTER]),
    ("first_stage", 1.0, 1.5, [HOT, HOTTER]),
    ("zero_hz", -1e6, 3e6, [COLD, TYPICAL]),
]


@pytest.mark.parametrize("field, worse, better, pair", WORST, ids=[row[0] for row in WORST])
@pytest.mark.parametrize("order", [0, 1])
def test_rule_names_the_worse_corner(field, worse, better, pair, order):
    first, second = pair if order == 0 else pair[::-1]
    every = [replace(BASE, corner=first, **{field: worse}),
             replace(BASE, corner=second, **{field: better})]
    if HOT not in pair:
        every.append(replace(BASE, corner=HOT))
    [found] = violations(every)
    assert f"at {first.name}," in found or found.endswith(f"at {first.name}")


@pytest.mark.parametrize("order", [0, 1])
def test_z1_names_the_right_half_plane_zero_nearest_the_origin(order):
    first, second = (COLD, TYPICAL) if order == 0 else (TYPICAL, COLD)
    every = [replace(BASE, corner=first, zero_hz=-1e6), replace(BASE, corner=second, zero_hz=-5e6),
             replace(BASE, corner=HOT)]
    [found] = violations(every)
    assert f"at {first.name}," in found


@pytest.mark.parametrize("field, value", [("dc_gain", 10.0), ("first_stage", 0.5)])
def test_hot_rules_ignore_a_worse_cold_corner(field, value):
    every = spread()
    every[0] = replace(every[0], **{field: value})
    assert violations(every) == []


def test_input_width_rule():
    limit = ota3.INPUT_WIDTH_MAX_UM
    assert violations(spread(), (limit, limit)) == []
    [found] = violations(spread(), (limit, limit * (1 + 1e-6)))
    assert "input device" in found


def test_violations_refuse_empty_and_coldish_lists():
    with pytest.raises(SizingError, match="no figures"):
        violations([])
    with pytest.raises(SizingError, match="85 C"):
        violations([replace(BASE, corner=COLD), replace(BASE, corner=TYPICAL)])


# Committed point against the rules

def test_top_of_the_range_matches_input_range(point, biases, tables):
    every = {item.corner.name: item for item in (figures(point, each) for each in biases)}
    pairs = input_range(point, biases, tables, ota3.INPUT_TOP_V)
    assert len(pairs) == 15
    for name, gbw in pairs:
        assert every[name].gbw_top_hz == near(gbw)
        # the pair loses forward bias, so (11) falls from VCM
        assert gbw < 0.5 * every[name].gbw_hz


def test_held_gate_gmb_refuses_a_level_off_the_table(point, biases, tables):
    item = biases[0]
    table = tables[point.pmos_input.model]
    with pytest.raises(TableError):
        held_gate_gmb(table, point.pmos_input, item.corner, item.vgs3, item.vsg_mr, 0.65)


def test_committed_point_stays_in_the_supply_budget(point):
    assert currents(point)["idd"] <= ota3.SUPPLY_BUDGET_A
    assert max(point.pmos_input.width_um(device) for device in ("m1", "m2")) <= 9.0


def test_hand_rules_at_the_passive_corners_find_no_point(corners, tables):
    # the hand search of the committed family breaks its rules at every candidate in the
    # budget, while the simulated window (tests/test_window.py) holds a point
    assert FAMILY.nmos.finger_um == read_point().nmos.finger_um
    with pytest.raises(SizingError, match="no candidate"):
        size(corners, tables)


def test_hand_rules_reject_the_review_ringing_point(point, biases):
    # review case DR2: R of 1 MOhm with CC2 of 100 fF
    found = judge(replace(point, r=1e6, cc2=100e-15), biases)
    loop = [message for message in found if "resistor loop" in message]
    assert loop and float(loop[0].split()[3]) > 2 * ota3.RESISTOR_LOOP_MAX


# Design point file

def test_point_round_trip(tmp_path, point):
    path = tmp_path / "ota3.toml"
    write_point(point, path)
    assert read_point(path) == point


def swap(key, value):
    """An edit that sets the top-level key to value, whatever the committed point holds."""
    return lambda text: re.sub(rf"^{key} = .*$", f"{key} = {value}", text, count=1, flags=re.M)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("r_ohm", "resistance"),
    lambda text: text.replace("l_um = ", "length = ", 1),
    lambda text: text.replace("m5 = 1", "m5 = 0"),
    lambda text: text.replace("m5 = 1", "m5 = 1.5"),
    lambda text: text.replace("m5 = 1", 'm5 = "1"'),
    lambda text: text.replace("[nmos]", "[nmos"),
    swap("ib_a", '"3e-06"'),
    swap("r_ohm", "-850000"),
    swap("cc2_f", "0"),
    lambda text: text.replace("m9 = 1", "m9 = 1\nm11 = 1"),
], ids=["missing key", "missing length", "zero count", "fractional count", "string count", "garbled",
        "string current", "negative resistor", "zero capacitor", "unknown device"])
def test_read_point_refuses_bad_files(tmp_path, point, edit):
    path = tmp_path / "ota3.toml"
    write_point(point, path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(SizingError):
        read_point(path)


def test_read_point_refuses_a_missing_file(tmp_path):
    with pytest.raises(SizingError):
        read_point(tmp_path / "absent.toml")


def test_read_point_refuses_a_missing_count(tmp_path, point):
    path = tmp_path / "ota3.toml"
    write_point(point, path)
    path.write_text(path.read_text().replace("m5 = 1\n", ""))
    with pytest.raises(SizingError):
        read_point(path)


@pytest.mark.parametrize("text", [None, 'kind = "analog"\n', "corner = []\n"],
                         ids=["missing", "no corner table", "empty corner list"])
def test_read_spec_refuses_bad_files(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizingError):
        read_spec(path)


# Rounding

def test_step_down():
    assert step_down(30e-15, 10e-15) == 30e-15
    assert step_down(30e-15 * (1 - 1e-6), 10e-15) == 20e-15
    assert step_down(30e-15 * (1 + 1e-6), 10e-15) == 30e-15
    assert step_down(1.3e-12, 10e-15) == 1.3e-12


# Command line

def test_check_reports_the_committed_point(capsys):
    assert ota3.main(["--check"]) == 0
    out = capsys.readouterr().out
    point = ota3.read_point()
    assert "hand rules:" in out
    assert f"IB {point.ib * 1e6:.2f} uA, R {point.r / 1e3:.0f} kOhm" in out
