import math
import re
from dataclasses import replace

import pytest

from elect.blocks import Ota3
from elect.blocks.ota3 import CAPACITOR_UNIT_UM, RESISTOR_SEGMENTS, RHIGH_END_OHM_UM
from elect.sizing import ota3, study
from elect.sizing.margins import Reading
from elect.sizing.tables import SimulationError


@pytest.fixture(scope="module")
def point():
    return ota3.read_point()


@pytest.fixture(scope="module")
def tt():
    return {corner.name: corner for corner in ota3.read_spec()}["tt"]


@pytest.fixture(scope="module")
def tt_bias(point, tt):
    return ota3.bias(point, tt, ota3.tables_for(point))


def subcircuits(text):
    """Ports and instance words of every subcircuit, by name."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            assert words[1] not in found
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        else:
            assert name is not None, line
            found[name][1].append(words)
    return found


def primitive(found, role):
    """Nets of the top's instance of one primitive, by the primitive's own ports."""
    [words] = [words for words in found[study.SUBCIRCUIT][1] if words[0] == f"X{role.upper()}"]
    ports, devices = found[words[-1]]
    assert len(ports) == len(words) - 2
    return dict(zip(ports, words[1:-1])), devices


def micrometres(text):
    assert text.endswith("u")
    return float(text[:-1])


def sizes(words):
    return {key: value for key, value in (word.split("=") for word in words if "=" in word)}


def kit_cmim(kit):
    """Area and edge capacitance of cap_cmim at cap_typ, read from the kit."""
    models = kit.root / "libs.tech" / "ngspice" / "models"
    corners = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"\.LIB cap_typ\n(.*?)\.ENDL", corners, re.S).group(1)
    area = float(re.search(r"cap_carea\s*=\s*(\S+)", typical).group(1))
    edge = float(re.search(r"CJSW=(\S+?)\)", (models / "capacitors_mod.lib").read_text()).group(1))
    return area, edge


# Netlist

GRID_EDGE = {"r": 1150e3, "cc2": 1000e-15}


def test_netlist_is_the_block(point):
    text = study.netlist(point)
    assert text == Ota3(point, name=study.SUBCIRCUIT, unit_um=ota3.CAPACITOR_STEP_UM).netlist()
    found = subcircuits(text)
    ports, lines = found[study.SUBCIRCUIT]
    assert ports == ["INP", "INN", "OUT", "VCM", "IB", "VDD", "VSS"]
    assert lines and all(words[-1] in found for words in lines)


@pytest.mark.parametrize("change", [{}, GRID_EDGE], ids=["point", "grid edge"])
def test_netlist_resistors_are_segmented(point, change):
    variant = replace(point, **change)
    nets, devices = primitive(subcircuits(study.netlist(variant)), "resistors")
    ends = {net: port for port, net in nets.items()}
    assert nets["VSS"] == "VSS"
    for resistor, start in ((1, "O1"), (2, "O2")):
        segments = {words[1]: words for words in devices if words[0].startswith(f"XR{resistor}_")}
        assert len(segments) == RESISTOR_SEGMENTS

        # one chain from O1 or O2 to G34, every segment on the substrate
        node, ohms = ends[start], 0.0
        for _ in range(RESISTOR_SEGMENTS):
            words = segments.pop(node)
            assert words[3:5] == ["VSS", "rhigh"]
            width, length = micrometres(sizes(words)["w"]), micrometres(sizes(words)["l"])
            assert width == ota3.RHIGH_WIDTH_UM
            ohms += (ota3.RHIGH_SHEET_OHM * length / (width - ota3.RHIGH_NARROWING_UM)
                     + RHIGH_END_OHM_UM / width)
            node = words[2]
        assert nets[node] == "G34" and not segments
        assert ohms == pytest.approx(variant.r, rel=1e-3)


@pytest.mark.parametrize("change", [{}, GRID_EDGE], ids=["point", "grid edge"])
def test_netlist_capacitors_are_unit_arrays(point, kit, change):
    variant = replace(point, **change)
    area, edge = kit_cmim(kit)
    nets, devices = primitive(subcircuits(study.netlist(variant)), "compensation")
    units = {}
    for words in devices:
        pair = frozenset(nets.get(port, port) for port in words[1:3])
        width, length = micrometres(sizes(words)["w"]), micrometres(sizes(words)["l"])
        assert words[3] == "cap_cmim"
        units[pair] = units.get(pair, 0) + area * width * length + edge * 2 * (width + length)

    unit = area * CAPACITOR_UNIT_UM**2 + edge * 4 * CAPACITOR_UNIT_UM
    assert set(units) <= {frozenset({"O1", "OUT"}), frozenset({"N2", "OUT"}), frozenset({"VSS"})}
    for pair, design in (({"O1", "OUT"}, variant.cc1), ({"N2", "OUT"}, variant.cc2)):
        assert abs(units[frozenset(pair)] - design) <= unit / 2


def test_decks_hold_the_block_and_its_nets(point, tt, tt_bias):
    deck = study.loop_deck(point, tt, None, tt_bias)
    assert f"\n{study.netlist(point)}\n" in deck
    assert f"\nXOTA inp inn out vcm ib vdd 0 {study.SUBCIRCUIT}\n" in deck

    # every guess names a net of the top subcircuit
    top = subcircuits(study.netlist(point))[study.SUBCIRCUIT][1]
    nets = {net for words in top for net in words[1:-1]}
    [line] = [line for line in deck.splitlines() if line.startswith(".nodeset")]
    inside = re.findall(r"v\(xota\.(\w+)\)", line)
    assert inside and {name.upper() for name in inside} <= nets


# ngspice

def test_follower_at_tt(point, tt):
    # T near +A0 at 100 Hz, so the loop is closed with negative feedback
    freq, gain = study.loop_gain(point, tt)
    assert freq[0] == 100
    assert gain[0].real > 0
    assert abs(gain[0].imag) < 0.5 * gain[0].real

    loop = study.run_loop(point, tt)
    assert 55 < loop.a0_db < 80
    assert 0.5e6 < loop.gbw.value < 5e6
    assert not loop.gbw.at_bound
    assert loop.pm.value > 0
    assert study.run_step(point, tt) < 1


@pytest.mark.parametrize("run", [study.run_loop, study.run_step])
def test_rejected_deck_raises(point, run):
    with pytest.raises(SimulationError, match="mos_nokit"):
        run(point, ota3.Corner("nokit", 27.0, 0.8, 10e-12))


def test_hand_gain_against_the_follower_at_tt(point, tt):
    # (8a) against the loop gain at 100 Hz, which sits a decade under the dominant pole
    hand = ota3.figures(point, ota3.bias(point, tt, ota3.tables_for(point)))
    loop = study.run_loop(point, tt)
    assert 20 * math.log10(hand.dc_gain) == pytest.approx(loop.a0_db, abs=3)


def test_hand_gbw_against_the_follower_at_tt(point, tt):
    # (11) against the follower's unity crossing
    hand = ota3.figures(point, ota3.bias(point, tt, ota3.tables_for(point)))
    loop = study.run_loop(point, tt)
    assert hand.gbw_hz == pytest.approx(loop.gbw.value, rel=0.3)


# INP level

def test_input_level(tt):
    assert study.input_level(tt, None) == 0.4
    assert study.input_level(tt, 0.6) == 0.6
    assert study.input_level(tt, 0.79) == 0.79


@pytest.mark.parametrize("level", [0.79 + 1e-6, 0.8, 0.0, -0.1, math.nan, math.inf])
def test_input_level_refuses_levels_out_of_range(tt, level):
    with pytest.raises(ValueError, match="INP"):
        study.input_level(tt, level)


def test_decks_carry_the_level(point, tt, tt_bias):
    loop = study.loop_deck(point, tt, 0.6, tt_bias)
    assert loop.splitlines()[0].startswith("* OTA3 follower loop gain, tt, INP 0.6 V,")
    assert "\nVINP inp 0 0.6\n" in loop
    [nodeset] = [line for line in loop.splitlines() if line.startswith(".nodeset")]
    assert nodeset.endswith(" v(out)=0.6")
    assert f"v(xota.o2)={tt_bias.vgs3:.4g} " in nodeset
    assert f"v(ib)={tt.vdd - tt_bias.vsg_mr:.4g} " in nodeset

    step = study.step_deck(point, tt, 0.6, tt_bias)
    assert "\nVINP inp 0 pwl(0 0.6 1e-06 0.6 1.01e-06 0.61)\n" in step
    assert " v(out)=0.6" in step


def test_decks_default_to_vcm(point, tt):
    loop = study.loop_deck(point, tt)
    assert "\nVINP inp 0 0.4\n" in loop
    assert "v(xota.o1)=0.3 " in loop and " v(out)=0.4" in loop
    assert "pwl(0 0.4 1e-06 0.4 1.01e-06 0.41)" in study.step_deck(point, tt)


@pytest.mark.parametrize("deck", [study.loop_deck, study.step_deck])
def test_decks_refuse_a_level_past_the_supply(point, tt, deck):
    with pytest.raises(ValueError, match="INP"):
        deck(point, tt, 0.8)


def test_study_refuses_a_bad_level_before_running(point, tt):
    with pytest.raises(ValueError, match="INP"):
        study.study(point, [point.r], [point.cc2], [tt], jobs=1, levels=[0.6, 0.8])


@pytest.mark.parametrize("argument", ["0.6,abc", "-0.1", "0", "nan", ",", "0.8"])
def test_command_line_refuses_bad_levels(tmp_path, argument):
    out = tmp_path / "study.csv"
    with pytest.raises(SystemExit) as stop:
        study.main([f"--inp={argument}", "--corners", "tt", "--out", str(out)])
    assert stop.value.code == 2
    assert not out.exists()


def test_command_line_runs_at_passive_corners_and_another_supply(tmp_path):
    # the hand bias that seeds the run is read at the nominal supply, whose VCM the tables hold
    out = tmp_path / "study.csv"
    assert study.main(["--corners", "ff_cold", "--res", "wcs", "--cap", "bcs", "--vdd", "0.84",
                       "--node-cap", "G34=20e-15", "--jobs", "1", "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == ("# written by python -m elect.sizing.study from ota3.toml at res_wcs, cap_bcs, "
                        "G34 + 2e-14 F, VDD 0.84 V; do not edit")
    [found] = [dict(zip(study.HEADER.split(","), line.split(","), strict=True)) for line in lines[2:]]
    assert found["corner"] == "ff_cold" and found["inp_v"] == "0.42"


@pytest.mark.parametrize("arguments", [["--vdd", "-0.8"], ["--vdd", "nan"], ["--node-cap", "G34=-1e-15"],
                                       ["--node-cap", "X9=1e-15"], ["--node-cap", "G34"],
                                       ["--node-cap", "G34=abc"], ["--res", "nokit"]])
def test_command_line_refuses_bad_passives_and_supplies(tmp_path, arguments):
    out = tmp_path / "study.csv"
    with pytest.raises(SystemExit) as stop:
        study.main(arguments + ["--corners", "tt", "--out", str(out)])
    assert stop.value.code == 2
    assert not out.exists()


def row(inp, corner, gbw, pm=80.0):
    loop = study.Loop(60.0, Reading(gbw, False), Reading(pm, False), 1)
    return study.Row(1e6, 4e-13, inp, corner, loop, 0.0, 1.5, 0.3)


def test_row_line_holds_the_level():
    line = row(0.6, "tt", 1.2e6).line()
    fields = line.split(",")
    assert len(fields) == len(study.HEADER.split(","))
    assert study.HEADER.split(",")[2] == "inp_v"
    assert fields[2:4] == ["0.6", "tt"]


@pytest.mark.parametrize("order", [0, 1])
def test_summary_keeps_levels_apart_and_names_the_worse_corner(order):
    pair = [row(0.6, "ss_hot", 1.0e6, pm=60.0), row(0.6, "ff_cold", 1.1e6, pm=70.0)]
    rows = [row(0.4, "tt", 2.0e6, pm=90.0)] + (pair if order == 0 else pair[::-1])
    vcm, top = study.summary(rows)
    assert vcm.startswith("INP 0.4 V,") and "gbw 2.000 MHz (tt)" in vcm
    assert top.startswith("INP 0.6 V,")
    assert "gbw 1.000 MHz (ss_hot)" in top and "pm 60.0 deg (ss_hot)" in top


def committed(name):
    lines = (study.OUT.parent / name).read_text().splitlines()
    assert lines[0].startswith("# written by python -m elect.sizing.study from ota3.toml at res_")
    assert lines[0].endswith("; do not edit")
    assert lines[1] == study.HEADER
    return [dict(zip(study.HEADER.split(","), line.split(","), strict=True)) for line in lines[2:]]


@pytest.mark.parametrize("name, levels", [("study_point.csv", ["0.4"]),
                                          ("study_range.csv", ["0.55", "0.6"])])
def test_committed_runs_of_the_point(point, name, levels):
    rows = committed(name)
    every = sorted(corner.name for corner in ota3.read_spec())
    for level in levels:
        assert sorted(row["corner"] for row in rows if row["inp_v"] == level) == every
    for row in rows:
        assert float(row["r_ohm"]) == point.r and float(row["cc2_f"]) == point.cc2
        assert row["inp_v"] in levels


def test_committed_grid_holds_the_resistor_loop_bound(point):
    rows = committed("study.csv")
    assert point.r in {float(row["r_ohm"]) for row in rows}
    assert point.cc2 in {float(row["cc2_f"]) for row in rows}
    assert {row["inp_v"] for row in rows} == {"0.4"}

    inside = [row for row in rows if float(row["resistor_loop"]) <= ota3.RESISTOR_LOOP_MAX]
    assert inside
    assert all(float(row["pm_deg"]) >= 45 and row["crossings"] == "1" for row in inside)


def holds(row) -> bool:
    return float(row["pm_deg"]) >= 45 and row["crossings"] == "1"


@pytest.mark.xfail(strict=True, reason=(
    "in the committed grid at res_wcs and cap_bcs, R of 900 kOhm with CC2 of 731 fF holds 71.2 deg "
    "at a resistor loop of 1.61 (ss_cold), while R of 900 kOhm with CC2 of 989 fF reads 38.5 deg at "
    "1.23 with two downward crossings (ff_cold), so the ratio does not part the runs that hold from "
    "those that miss"))
def test_resistor_loop_parts_the_grid():
    rows = committed("study.csv")
    held = [float(row["resistor_loop"]) for row in rows if holds(row)]
    missed = [float(row["resistor_loop"]) for row in rows if not holds(row)]
    assert held and missed
    assert max(held) < min(missed)


def test_follower_at_the_top_of_the_range(point, tt, tt_bias):
    # the pair loses forward bias above VCM, the follower slows and stays free of ringing
    loop = study.run_loop(point, tt, ota3.INPUT_TOP_V, tt_bias)
    assert not loop.gbw.at_bound
    assert loop.gbw.value < 0.7 * study.run_loop(point, tt, None, tt_bias).gbw.value
    assert study.run_step(point, tt, ota3.INPUT_TOP_V, tt_bias) < 1


def test_follower_at_the_top_of_the_range_against_11(point, tt, tt_bias):
    hand = ota3.figures(point, tt_bias)
    loop = study.run_loop(point, tt, ota3.INPUT_TOP_V, tt_bias)
    print(f"follower GBW at {ota3.INPUT_TOP_V} V {loop.gbw.value / 1e6:.3f} MHz, "
          f"(11) {hand.gbw_top_hz / 1e6:.3f} MHz")
    assert hand.gbw_top_hz < loop.gbw.value < 2 * hand.gbw_top_hz
