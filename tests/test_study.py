import math
import re

import pytest

from elect.sizing import ota3, study
from elect.sizing.tables import SimulationError

NODES = {
    "XMR": ("IB IB VDD VCM", "pmos_input", "mr"),
    "XM1": ("O1 IB VDD INP", "pmos_input", "m1"),
    "XM2": ("O2 IB VDD INN", "pmos_input", "m2"),
    "XM3": ("O1 G34 VSS VSS", "nmos", "m3"),
    "XM4": ("O2 G34 VSS VSS", "nmos", "m4"),
    "XM5": ("N2 O2 VSS VSS", "nmos", "m5"),
    "XM6": ("N2 IB VDD VCM", "pmos_input", "m6"),
    "XM7": ("OUT N2 VSS VSS", "nmos", "m7"),
    "XM8": ("OUT N10 VDD VDD", "pmos_output", "m8"),
    "XM9": ("N10 O2 VSS VSS", "nmos", "m9"),
    "XM10": ("N10 N10 VDD VDD", "pmos_output", "m10"),
}


@pytest.fixture(scope="module")
def point():
    return ota3.read_point()


@pytest.fixture(scope="module")
def tt():
    return {corner.name: corner for corner in ota3.read_spec()}["tt"]


def instances(text):
    lines = text.splitlines()
    assert lines[0] == ".subckt ota3_study INP INN OUT VCM IB VDD VSS"
    assert lines[-1] == ".ends ota3_study"
    found = {}
    for line in lines[1:-1]:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=") for word in words[1:] if "=" in word)
        assert words[0] not in found
        found[words[0]] = (nodes, values)
    return found


def micrometres(text):
    assert text.endswith("u")
    return float(text[:-1])


def kit_cmim(kit):
    """Area and edge capacitance of cap_cmim at cap_typ, read from the kit."""
    models = kit.root / "libs.tech" / "ngspice" / "models"
    corners = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"\.LIB cap_typ\n(.*?)\.ENDL", corners, re.S).group(1)
    area = float(re.search(r"cap_carea\s*=\s*(\S+)", typical).group(1))
    edge = float(re.search(r"CJSW=(\S+?)\)", (models / "capacitors_mod.lib").read_text()).group(1))
    return area, edge


# Netlist

def test_netlist_devices(point):
    found = instances(study.netlist(point))
    assert len(found) == 15
    for name, (nodes, group_name, device) in NODES.items():
        group = getattr(point, group_name)
        words, values = found[name]
        assert " ".join(words[:4]) == nodes, name
        assert words[4] == group.model
        assert micrometres(values["w"]) == group.finger_um
        assert micrometres(values["l"]) == group.l_um
        assert values["ng"] == "1"
        assert int(values["m"]) == group.counts[device]


def test_netlist_resistors(point):
    found = instances(study.netlist(point))
    for name, end in (("XR1", "O1"), ("XR2", "O2")):
        words, values = found[name]
        assert words == [end, "G34", "VSS", "rhigh"]
        assert micrometres(values["w"]) == 0.5
        assert micrometres(values["l"]) == pytest.approx(ota3.resistor_length_um(point.r), rel=1e-5)
        assert "m" not in values


def test_netlist_capacitors(point, kit):
    area, edge = kit_cmim(kit)
    found = instances(study.netlist(point))
    for name, nodes, design in (("XCC1", ["OUT", "O1"], point.cc1),
                                ("XCC2", ["N2", "OUT"], point.cc2)):
        words, values = found[name]
        assert words == nodes + ["cap_cmim"]
        width, length = micrometres(values["w"]), micrometres(values["l"])
        assert width == length
        kit_value = area * width * length + edge * 2 * (width + length)
        assert kit_value == pytest.approx(design, rel=1e-3, abs=0)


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


def test_hand_figures_against_the_follower_at_tt(point, tt):
    # (8a) against the loop gain at 100 Hz, which sits a decade under the
    # dominant pole, and (11) against the follower's unity crossing
    hand = ota3.figures(point, ota3.bias(point, tt, ota3.tables_for(point)))
    loop = study.run_loop(point, tt)
    assert 20 * math.log10(hand.dc_gain) == pytest.approx(loop.a0_db, abs=3)
    assert hand.gbw_hz == pytest.approx(loop.gbw.value, rel=0.3)
