import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import pytest

from elect.blocks.ota3 import capacitor_units
from elect.sizing import ota3, study, window
from elect.sizing.margins import Reading
from elect.sizing.tables import PROCESSES, SimulationError
from elect.sizing.window import Window
from elect import values
from bench import ROOT

VALUES = ROOT / "doc" / "ota3_values.csv"
CROSSING = "ss_hot_0v84_clow"


def steps(farad):
    return capacitor_units(farad, ota3.CAPACITOR_STEP_UM)


@pytest.fixture(scope="module")
def point():
    return ota3.read_point()


@pytest.fixture(scope="module")
def tables(point):
    return ota3.tables_for(point)


@pytest.fixture(scope="module")
def pool():
    with ThreadPoolExecutor(max_workers=4) as executor:
        yield executor


def evaluate(point, tables, pool):
    return window.evaluate(point, tables, pool)


# the committed point against its window

def test_committed_point_holds_the_window(point, tables, pool):
    found = evaluate(point, tables, pool)
    assert found.misses() == [], found
    assert found.crossings == 1


def test_one_unit_less_cc2_misses_the_margin(point, tables, pool):
    smaller = window.with_units(point, steps(point.cc1), steps(point.cc2) - 1)
    [miss] = evaluate(smaller, tables, pool).misses()
    assert miss.startswith("phase margin")


def test_one_step_less_r_misses_the_gain(point, tables, pool):
    shorter = replace(point, r=point.r - ota3.R_STEP_OHM)
    assert any(miss.startswith("DC gain") for miss in evaluate(shorter, tables, pool).misses())


def test_ringing_point_from_the_review_misses_the_margin(point, tables, pool):
    # review case DR2: R of 1 MOhm with CC2 of 100 fF
    found = evaluate(replace(point, r=1e6, cc2=100e-15), tables, pool)
    assert any(miss.startswith("phase margin") for miss in found.misses())


def test_quarter_cc1_misses_the_margin(point, tables, pool):
    found = evaluate(replace(point, cc1=point.cc1 / 4), tables, pool)
    assert any(miss.startswith("phase margin") for miss in found.misses())


def test_units_round_trip(point):
    assert window.with_units(point, steps(point.cc1), steps(point.cc2)) == point


# floors

CLEAN = Window((60.0, "gain case"), (60.0, "loop case"), 1, (1.5e6, "gbw case"))


@pytest.mark.parametrize("field, past, limit, word", [
    ("gain_db", window.GAIN_FLOOR_DB - 1e-6, window.GAIN_FLOOR_DB, "DC gain"),
    ("margin_deg", window.MARGIN_FLOOR_DEG - 1e-6, window.MARGIN_FLOOR_DEG, "phase margin"),
    ("gbw_hz", window.GBW_FLOOR_HZ * (1 - 1e-6), window.GBW_FLOOR_HZ, "GBW"),
])
def test_floor_just_past_and_at_its_limit(field, past, limit, word):
    [miss] = replace(CLEAN, **{field: (past, "the case")}).misses()
    assert miss.startswith(word) and "at the case" in miss
    assert replace(CLEAN, **{field: (limit, "the case")}).misses() == []


def test_second_crossing_misses_the_margin_whatever_its_figure():
    [miss] = replace(CLEAN, crossings=2).misses()
    assert miss.startswith("phase margin") and "2 unity crossings" in miss


# worst case of each kind, in both orders

def loop(pm_deg, gbw_hz, crossings=1):
    return study.Loop(a0_db=60.0, gbw=Reading(gbw_hz, False), pm=Reading(pm_deg, False),
                      crossings=crossings)


@pytest.mark.parametrize("order", [0, 1])
def test_evaluate_names_the_worst_case(monkeypatch, point, tables, pool, order):
    gains = [56.0, 58.0][::1 if order == 0 else -1]
    margins = [48.0, 70.0][::1 if order == 0 else -1]
    speeds = [1.2e6, 1.6e6][::1 if order == 0 else -1]
    gain_cases = [window.Case(process, 85.0, 0.76, "bcs", "bcs", 0.15) for process in ("tt", "ss")]
    loop_cases = [window.Case(process, -20.0, 0.84, "wcs", "bcs", 0.0) for process in ("tt", "ss")]
    gbw_cases = [window.Case(process, 85.0, 0.76, "bcs", "wcs", 0.15) for process in ("tt", "ss")]
    monkeypatch.setattr(window, "GAIN_CASES", [tuple(vars(case).values()) for case in gain_cases])
    monkeypatch.setattr(window, "LOOP_CASES", [tuple(vars(case).values()) for case in loop_cases])
    monkeypatch.setattr(window, "GBW_CASES", [tuple(vars(case).values()) for case in gbw_cases])
    monkeypatch.setattr(window, "run_gain", lambda _, case, __: gains[gain_cases.index(case)])

    def fake_loop(_, case, __):
        if case in loop_cases:
            return loop(margins[loop_cases.index(case)], 2e6, crossings=1 + loop_cases.index(case))
        return loop(80.0, speeds[gbw_cases.index(case)])

    monkeypatch.setattr(window, "run_loop", fake_loop)
    found = window.evaluate(point, tables, pool)
    worst = 0 if order == 0 else 1
    assert found.gain_db == (56.0, gain_cases[worst].name)
    assert found.margin_deg == (48.0, loop_cases[worst].name)
    assert found.gbw_hz == (1.2e6, gbw_cases[worst].name)
    assert found.crossings == 2


def test_a_garbled_gain_file_fails(monkeypatch, point, tables):
    monkeypatch.setattr(window, "run_deck", lambda deck, output: "not a table\n")
    case = window.Case(*window.GAIN_CASES[0])
    with pytest.raises(SimulationError):
        window.run_gain(point, case, window.seed(point, case, tables))


def test_gain_deck_takes_the_case(point, tables):
    case = window.Case("ff", 85.0, 0.76, "bcs", "wcs", 0.15)
    deck = window.gain_deck(point, case, window.seed(point, case, tables))
    assert ".lib cornerMOSlv.lib mos_ff" in deck
    assert ".lib cornerRES.lib res_bcs" in deck and ".lib cornerCAP.lib cap_wcs" in deck
    assert ".temp 85" in deck and "VDD vdd 0 0.76" in deck
    assert f"VINP inp 0 dc {0.38 + 0.15:g} ac 1" in deck


def test_cases_cover_every_process():
    for cases in (window.GAIN_CASES, window.LOOP_CASES):
        assert {row[0] for row in cases} == set(PROCESSES)
    assert math.isclose(max(row[2] for row in window.LOOP_CASES), 0.84)
    assert math.isclose(min(row[2] for row in window.GAIN_CASES), 0.76)


# the hand rules' points against the window

def test_hand_points_counts_the_points_that_hold(monkeypatch, point):
    held = Window((57.0, "a"), (60.0, "b"), 1, (1.2e6, "c"))
    missed = Window((57.0, "a"), (40.0, "b"), 3, (1.2e6, "c"))
    points = [replace(point, r=600e3), replace(point, r=700e3), replace(point, r=800e3)]
    monkeypatch.setattr(ota3, "search", lambda corners, tables, budget: [
        (points[0], points[0], ""), (None, points[1], "no CC2 meets the rules"),
        (points[1], points[1], ""), (points[2], points[2], "")])
    monkeypatch.setattr(window, "evaluate",
                        lambda found, tables, pool: missed if found.r == 700e3 else held)
    lines = []
    assert window.hand_points(40e-6, jobs=1, log=lambda text, **_: lines.append(text)) == 2
    assert lines[-1] == "2 of 3 points of the hand rules hold the window"
    assert "R 700 kOhm" in lines[1] and "phase margin 40.0 deg" in lines[1]


@pytest.mark.parametrize("budget", ["0", "-5", "nan", "inf", "forty"])
def test_hand_budget_refused(budget):
    with pytest.raises(SystemExit):
        window.main(["--hand", budget])


# the wiring of the last layout

def test_every_follower_run_carries_the_wiring(monkeypatch, point, tables):
    seen = []
    monkeypatch.setattr(study, "run_loop", lambda *arguments: seen.append(arguments[-1]))
    case = window.Case(*window.LOOP_CASES[0])
    window.run_loop(point, case, window.seed(point, case, tables))
    assert seen == [study.Passives(case.res, case.cap, wiring=window.wiring())]
    nets = {net for first, second, _ in window.wiring() for net in (first, second)}
    assert {"O1", "O2", "N2", "OUT", "G34", "N10"} <= nets


def test_wiring_brings_the_schematic_to_the_extracted_margin(point, tables):
    # The extracted block of doc/ota3_values.csv is the layout that ota3_wiring.csv was
    # read from. Its margin at this hot crossing must come out within 1 deg, which the
    # schematic alone misses by about 3 deg and twice the wiring by about 2 deg.
    extracted = {row["where"]: row["value"] for row in values.read(VALUES)
                 if row["row"] == "phase_margin"}[CROSSING]
    case = window.Case("ss", 85.0, 0.84, "typ", "bcs", 0.0)
    seed = window.seed(point, case, tables)

    def margin(wiring):
        return study.run_loop(point, window.corner_of(case), 0.42, seed,
                              study.Passives("typ", "bcs", wiring=wiring)).pm.value
    doubled = tuple((first, second, 2 * farad) for first, second, farad in window.wiring())
    assert margin(window.wiring()) == pytest.approx(extracted, abs=1.0)
    assert margin(()) > extracted + 1.0
    assert margin(doubled) < extracted - 1.0


def test_wiring_refuses_unknown_nets_and_negative_values():
    with pytest.raises(ValueError, match="wiring: O1 to X9"):
        study.Passives(wiring=(("O1", "X9", 1e-15),))
    with pytest.raises(ValueError, match="wiring: O1 to O1"):
        study.Passives(wiring=(("O1", "O1", 1e-15),))
    with pytest.raises(ValueError, match="wiring: O1 to O2"):
        study.Passives(wiring=(("O1", "O2", -1e-15),))


def test_wiring_lands_between_its_nets_in_the_netlist(point):
    text = study.netlist(point, wiring=(("O1", "O2", 12e-15), ("N2", "VSS", 3e-15)))
    top = text[text.index(f".subckt {study.SUBCIRCUIT} "):]
    assert "CWIRE0 O1 O2 1.2e-14\n" in top and "CWIRE1 N2 VSS 3e-15\n" in top


def test_cold_margin_leans_on_the_coupling_from_g34_to_o2(point, tables):
    # doc/ota3_sizing.rst: the coupling across R2 damps the resistor loop at this crossing,
    # which holds the row with three quarters of it and falls far under it without it
    case = window.Case("ff", -20.0, 0.84, "wcs", "bcs", 0.0)
    seed = window.seed(point, case, tables)

    def margin(scale):
        wiring = tuple((first, second, farad * scale if {first, second} == {"G34", "O2"} else farad)
                       for first, second, farad in window.wiring())
        return study.run_loop(point, window.corner_of(case), 0.42, seed,
                              study.Passives("wcs", "bcs", wiring=wiring)).pm.value

    assert margin(0.75) >= 45
    assert margin(0.0) < 30


# a family other than the committed one

def test_changed_family_keeps_what_is_not_named(point):
    changes = window.changed_family("nmos_l_um=5,input_l_um=2", point)
    assert changes == window.committed_family(point) | {"nmos_l_um": 5.0, "input_l_um": 2.0}
    assert window.changed_family("output=6", point)["output"] == 6


@pytest.mark.parametrize("text, message", [
    ("nmos_w_um=3", "is not one of"), ("nmos_l_um", "is not one of"), ("nmos_l_um=five", "not a number"),
    ("output=4.5", "not a number"), ("nmos_l_um=-1", "not positive"), ("ib=inf", "not positive"), ("", "is not one of"),
])
def test_changed_family_refuses_a_garbled_change(point, text, message):
    with pytest.raises(ValueError, match=message):
        window.changed_family(text, point)


def test_family_option_sizes_one_family_and_writes_nothing(monkeypatch, capsys, point):
    sized = []
    monkeypatch.setattr(window, "size_family", lambda changes, jobs: sized.append(changes) or (None, "no CC"))
    monkeypatch.setattr(ota3, "write_point", lambda *args, **kwargs: pytest.fail("the point was written"))
    assert window.main(["--family", "nmos_l_um=5"]) == 1
    assert sized == [window.committed_family(point) | {"nmos_l_um": 5.0}]
    assert "NMOS finger 1.5 by 5 um" in capsys.readouterr().out

    monkeypatch.setattr(window, "size_family", lambda changes, jobs: (point, None))
    assert window.main(["--family", "nmos_l_um=2.5"]) == 0


def test_family_option_refuses_a_garbled_change():
    with pytest.raises(SystemExit):
        window.main(["--family", "nmos_l_um=five"])


@pytest.mark.parametrize("options", [["--committed", "--family", "nmos_l_um=5"], ["--hand", "40", "--family", "nmos_l_um=5"]])
def test_one_choice_of_families_at_a_time(options):
    with pytest.raises(SystemExit):
        window.main(options)
