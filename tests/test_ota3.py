import cmath
import math
import re

import numpy as np
import pytest

from bench import BENCHES, CELLS, PARAMS, ROOT, BenchError, bench_text, figures, run
from elect.sizing import equations as eq
from elect.sizing import ota3
from elect.sizing.margins import crossings as margin_crossings
from elect.sizing.margins import gain_bandwidth, parse_wrdata, phase_margin

TEMP_C = 27.0
VCM = PARAMS["vdd"] / 2

# DC sweep of INP around VCM in open loop
SWEEP_SPAN_V = 0.005
SWEEP_STEP_V = 10e-6

# between the first pole and GBW
RETURN_RATIO_HZ = 100e3

# hand against bench
GAIN_TOLERANCE_DB = 3.0
GBW_TOLERANCE = 0.30
IDD_TOLERANCE = 0.10
SLEW_TOLERANCE = 0.30
STEP_MEAS_TOLERANCE = 0.02

# study break against the Tian probe
LOOP_GBW_TOLERANCE = 0.05
LOOP_PM_TOLERANCE_DEG = 5.0

# drain and gate of each device, which with the model of its group pick out its units
ROLES = {
    "mr": ("IB", "IB"),
    "m1": ("O1", "IB"),
    "m2": ("O2", "IB"),
    "m3": ("O1", "G34"),
    "m4": ("O2", "G34"),
    "m5": ("N2", "O2"),
    "m6": ("N2", "IB"),
    "m7": ("OUT", "N2"),
    "m8": ("OUT", "N10"),
    "m9": ("N10", "O2"),
    "m10": ("N10", "N10"),
}
DEVICE_PARAMETERS = ("gm", "gmb", "gds", "ids")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)


# Netlist reading and editing

def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def subcircuits(netlist: str) -> dict:
    """Ports and instance lines of every subcircuit, by name."""
    found, name = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(words)
    return found


def edit(netlist: str, instance: str, **nets) -> str:
    """The netlist with the given ports of one instance of ota3 moved to other nets."""
    subckts = subcircuits(netlist)
    lines = netlist.splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "ota3"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower() == instance.lower():
            ports = subckts[words[-1]][0]
            for port, net in nets.items():
                words[1 + ports.index(port)] = net
            lines[index] = " ".join(words)
            return "\n".join(lines) + "\n"
    raise ValueError(f"ota3 has no instance {instance}")


def nets_of(netlist: str, instance: str) -> dict:
    """The net on each port of one instance of ota3."""
    subckts = subcircuits(netlist)
    for words in subckts["ota3"][1]:
        if words[0].lower() == instance.lower():
            return dict(zip(subckts[words[-1]][0], words[1:-1]))
    raise ValueError(f"ota3 has no instance {instance}")


def with_port(netlist: str, port: str) -> str:
    pattern = re.compile(r"^(\.subckt ota3 .*)$", re.M)
    if len(pattern.findall(netlist)) != 1:
        raise ValueError("the netlist holds no single .subckt ota3 line")
    return pattern.sub(rf"\1 {port}", netlist)


def devices(netlist: str) -> list[dict]:
    """Every kit MOS inside ota3, with its ngspice name and its nets seen from ota3's ports."""
    subckts = subcircuits(netlist)
    found = []
    for words in subckts["ota3"][1]:
        instance, nets, cell = words[0], words[1:-1], words[-1]
        ports, body = subckts[cell]
        outside = dict(zip(ports, nets))
        for unit in body:
            nodes = [word for word in unit[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in unit[1:] if "=" in word)
            model = nodes[-1]
            if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                continue
            drain, gate, source, bulk = (outside.get(node, f"{instance}.{node}") for node in nodes[:4])
            found.append({
                "name": f"xdut.{instance}.{unit[0]}.n{model}".lower(),
                "model": model, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                "w_um": spice_number(values["w"]) * 1e6 * int(values.get("m", "1")),
                "l_um": spice_number(values["l"]) * 1e6,
                "instance_w_um": spice_number(values["w"]) * 1e6,
                "ng": int(values.get("ng", "1")),
                "m": int(values.get("m", "1")),
            })
    return found


def group_of(point: ota3.DesignPoint, role: str) -> ota3.Group:
    for group in (point.pmos_input, point.nmos, point.pmos_output):
        if role in group.counts:
            return group
    raise KeyError(role)


def roles(netlist: str, point: ota3.DesignPoint) -> dict:
    """The units of each device of the design point, by drain, gate and model."""
    units = devices(netlist)
    found = {}
    for role, (drain, gate) in ROLES.items():
        model = group_of(point, role).model
        found[role] = [unit for unit in units
                       if (unit["model"], unit["drain"], unit["gate"]) == (model, drain, gate)]
    return found


def bench_ib(text: str) -> float:
    values = re.findall(r"^\.param\s+ib\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(values) != 1:
        raise ValueError(f"the deck sets .param ib {len(values)} times, expected once")
    return spice_number(values[0])


# Checks

def mid_rail(inp, out, mid: float) -> tuple[float, float]:
    """INP level where OUT crosses mid, and the slope of OUT there, from one DC sweep."""
    inp, out = np.asarray(inp, dtype=float), np.asarray(out, dtype=float)
    if inp.ndim != 1 or inp.shape != out.shape or len(inp) < 2:
        raise ValueError("INP and OUT must be two sweeps of equal length")
    if not (np.all(np.isfinite(inp)) and np.all(np.isfinite(out))) or np.any(np.diff(inp) <= 0):
        raise ValueError("the sweep must be finite with INP rising")
    above = out > mid
    edges = np.flatnonzero(above[1:] != above[:-1])
    if len(edges) != 1:
        raise ValueError(f"OUT crosses {mid:g} V {len(edges)} times, expected once")
    index = edges[0]
    slope = (out[index + 1] - out[index]) / (inp[index + 1] - inp[index])
    return float(inp[index] + (mid - out[index]) / slope), float(slope)


def out_rises(inp, out, mid: float) -> bool:
    return mid_rail(inp, out, mid)[1] > 0


def negative_loop(ratio: complex) -> bool:
    """A return ratio -v(out)/v(test) of negative feedback lies within 90 deg of 0."""
    if not cmath.isfinite(ratio) or ratio.real == 0:
        raise ValueError(f"the return ratio {ratio} decides no sign")
    return ratio.real > 0


def within_db(hand: float, bench_db: float, tolerance_db: float) -> bool:
    """A gain in V/V against a bench gain in dB."""
    if not (math.isfinite(hand) and math.isfinite(bench_db)) or hand <= 0:
        return False
    return abs(20 * math.log10(hand) - bench_db) <= tolerance_db


def within_fraction(hand: float, bench: float, tolerance: float) -> bool:
    if not (math.isfinite(hand) and math.isfinite(bench)) or hand <= 0 or bench <= 0:
        return False
    return abs(hand / bench - 1) <= tolerance


def within_degrees(first: float, second: float, tolerance_deg: float) -> bool:
    if not (math.isfinite(first) and math.isfinite(second)):
        return False
    return abs(first - second) <= tolerance_deg


# Decks

def supplies(ib: float) -> str:
    return f""".param ib={ib:.6g}
VDD vdd 0 {{vdd}}
VCM vcm 0 {{vdd/2}}
IIB ib 0 {{ib}}
CL out 0 {{cload}}
"""


def transfer_deck(point: ota3.DesignPoint) -> str:
    low, high = VCM - SWEEP_SPAN_V, VCM + SWEEP_SPAN_V
    return f"""* OTA3 open-loop DC transfer, INN held at VCM
{supplies(point.ib)}VINP inp 0 {VCM:g}
VINN inn 0 {VCM:g}
XDUT inp inn out vcm ib vdd 0 ota3
.control
dc vinp {low:g} {high:g} {SWEEP_STEP_V:g}
wrdata transfer.txt v(out)
.endc
"""


def return_ratio_deck(point: ota3.DesignPoint) -> str:
    # LF and CF close the follower at DC only, so the outer loop is open at the test frequency
    return f"""* OTA3 return ratio of CC1, its bottom plate on TEST
{supplies(point.ib)}VINP inp 0 {VCM:g}
XDUT inp inn out vcm ib vdd 0 test ota3
LF out inn 1g
CF inn 0 1
VTEST test 0 dc {VCM:g} ac 1
.control
ac lin 1 {RETURN_RATIO_HZ:g} {RETURN_RATIO_HZ:g}
let ratio = -v(out) / v(test)
let ratio_real = real(ratio)
let ratio_imag = imag(ratio)
echo "ratio_real = $&ratio_real"
echo "ratio_imag = $&ratio_imag"
.endc
"""


def study_loop_deck(ib: float) -> str:
    return f"""* OTA3 follower loop gain, broken by LF and CF as in the sizing study
{supplies(ib)}VINP inp 0 {VCM:g}
XDUT inp inn out vcm ib vdd 0 ota3
LF out inn 1g
CF inn x 1
VX x 0 dc 0 ac 1
.control
ac dec 200 1 1g
let loop = -v(out) / v(inn)
wrdata study.txt loop
.endc
"""


def device_control(units: list[dict]) -> str:
    lines = [".control"]
    for index, unit in enumerate(units):
        for parameter in DEVICE_PARAMETERS:
            vector = f"p{index}_{parameter}"
            lines += [f"let {vector} = @n.{unit['name']}[{parameter}]",
                      f'echo "{unit["name"]}.{parameter} = $&{vector}"']
    lines.append(".endc")
    return "\n".join(lines)


def transfer(cells: str | None, point) -> tuple[np.ndarray, np.ndarray]:
    result = run(transfer_deck(point), outputs=("transfer.txt",), cells=cells, temp=TEMP_C)
    table = np.loadtxt(result.files["transfer.txt"].splitlines(), ndmin=2)
    if table.shape[1] != 2:
        raise BenchError(f"transfer.txt holds {table.shape[1]} columns, expected 2")
    return table[:, 0], table[:, 1]


def return_ratio(cells: str, point) -> complex:
    found = run(return_ratio_deck(point), cells=cells, temp=TEMP_C).figures
    return complex(found["ratio_real"], found["ratio_imag"])


def cc1_on_test(netlist: str, top: str = "O1") -> str:
    return edit(with_port(netlist, "TEST"), "XCOMPENSATION", T1=top, B1="TEST")


# Fixtures

@pytest.fixture(scope="module")
def point():
    return ota3.read_point()


@pytest.fixture(scope="module")
def netlist():
    return CELLS.read_text()


@pytest.fixture(scope="module")
def transfer_committed(point):
    return transfer(None, point)


@pytest.fixture(scope="module")
def ac():
    return run(bench_text("ac"), outputs=("ac_inp.txt", "ac_inn.txt"), post_bench="ac",
               temp=TEMP_C).figures


@pytest.fixture(scope="module")
def loop():
    return run(bench_text("loop"), outputs=("loop.txt",), post_bench="loop", temp=TEMP_C).figures


@pytest.fixture(scope="module")
def units(netlist, point):
    return roles(netlist, point)


@pytest.fixture(scope="module")
def op(units):
    every = [unit for found in units.values() for unit in found]
    return run(bench_text("op"), extra=device_control(every), temp=TEMP_C).figures


@pytest.fixture(scope="module")
def small(op, units):
    """Each device's gm, gmb, gds and ids at the follower's operating point, summed over its units."""
    return {role: {parameter: sum(op[f"{unit['name']}.{parameter}"] for unit in found)
                   for parameter in DEVICE_PARAMETERS}
            for role, found in units.items()}


# Signs

def test_out_rises_with_inp(transfer_committed):
    inp, out = transfer_committed
    level, slope = mid_rail(inp, out, VCM)
    print(f"\nOUT at mid-rail with INP {1e3 * (level - VCM):+.3f} mV from VCM, "
          f"slope {slope:.0f} V/V ({20 * math.log10(abs(slope)):.1f} dB)")
    assert out_rises(inp, out, VCM)


def test_swapped_inputs_make_out_fall(netlist, point):
    swapped = edit(netlist, "XINPUT", INP="INN", INN="INP")
    assert (nets_of(swapped, "XINPUT")["INP"], nets_of(swapped, "XINPUT")["INN"]) == ("INN", "INP")
    inp, out = transfer(swapped, point)
    assert not out_rises(inp, out, VCM)


def test_cc1_closes_a_negative_loop(netlist, point, ac):
    first_pole_hz = 1e6 * ac["gbw_inp_mhz"] / 10 ** (ac["dc_gain_db"] / 20)
    assert first_pole_hz < RETURN_RATIO_HZ < 1e6 * min(ac["gbw_inp_mhz"], ac["gbw_inn_mhz"])

    ratio = return_ratio(cc1_on_test(netlist), point)
    print(f"\nreturn ratio of CC1 at {RETURN_RATIO_HZ / 1e3:g} kHz: {abs(ratio):.2f} at "
          f"{math.degrees(cmath.phase(ratio)):.1f} deg")
    assert negative_loop(ratio)


def test_cc1_on_o2_closes_a_positive_loop(netlist, point):
    ratio = return_ratio(cc1_on_test(netlist, top="O2"), point)
    assert not negative_loop(ratio)


def test_mid_rail_crossing():
    inp = np.linspace(0.39, 0.41, 5)
    level, slope = mid_rail(inp, [0.0, 0.1, 0.5, 0.7, 0.8], 0.4)
    assert level == pytest.approx(0.39875)
    assert slope == pytest.approx(80.0)
    assert out_rises(inp, [0.0, 0.1, 0.5, 0.7, 0.8], 0.4)
    assert not out_rises(inp, [0.8, 0.7, 0.5, 0.1, 0.0], 0.4)


@pytest.mark.parametrize("inp, out", [
    ([0.39, 0.40, 0.41], [0.0, 0.1, 0.2]),
    ([0.39, 0.40, 0.41], [0.0, 0.8, 0.0]),
    ([0.39, 0.40, 0.41], [0.0, math.nan, 0.8]),
    ([0.41, 0.40, 0.39], [0.0, 0.4, 0.8]),
    ([0.39, 0.40], [0.0, 0.4, 0.8]),
    ([], []),
])
def test_mid_rail_rejects(inp, out):
    with pytest.raises(ValueError):
        mid_rail(inp, out, 0.4)


@pytest.mark.parametrize("ratio, negative", [
    (cmath.rect(7.4, math.radians(-12)), True),
    (cmath.rect(7.4, math.radians(89)), True),
    (cmath.rect(7.4, math.radians(91)), False),
    (cmath.rect(7.4, math.radians(168)), False),
])
def test_negative_loop(ratio, negative):
    assert negative_loop(ratio) is negative


@pytest.mark.parametrize("ratio", [complex(math.nan, 0), complex(0, 7.4), complex(math.inf, 0)])
def test_negative_loop_rejects(ratio):
    with pytest.raises(ValueError):
        negative_loop(ratio)


# Hand figures against the benches

def test_devices_of_the_netlist(units, point):
    for role, found in units.items():
        group = group_of(point, role)
        assert found, role
        assert sum(unit["w_um"] for unit in found) == pytest.approx(group.width_um(role)), role
        assert all(unit["l_um"] == pytest.approx(group.l_um) for unit in found), role
    assert {unit["bulk"] for unit in units["m1"]} == {"INP"}
    assert {unit["bulk"] for unit in units["m2"]} == {"INN"}


def test_dc_gain_by_8a(small, point, ac):
    d = small
    a0 = eq.dc_gain(d["m1"]["gmb"], d["m5"]["gm"], d["m7"]["gm"], ota3.resistor_at(point.r, TEMP_C),
                    1 / (d["m1"]["gds"] + d["m3"]["gds"]), 1 / (d["m5"]["gds"] + d["m6"]["gds"]),
                    1 / (d["m7"]["gds"] + d["m8"]["gds"]))
    print(f"\nA0 by (8a) {eq.to_db(a0):.2f} dB, ac bench {ac['dc_gain_db']:.2f} dB")
    assert within_db(a0, ac["dc_gain_db"], GAIN_TOLERANCE_DB)


def test_gbw_by_11(small, point, ac, loop):
    hand_mhz = eq.gain_bandwidth(small["m1"]["gmb"], point.cc1) / (2 * math.pi) / 1e6
    print(f"\nGBW by (11) {hand_mhz:.3f} MHz (gmb {1e6 * small['m1']['gmb']:.2f} uA/V), "
          f"loop bench {loop['gbw_mhz']:.3f} MHz, ac bench INP path {ac['gbw_inp_mhz']:.3f} MHz, "
          f"INN path {ac['gbw_inn_mhz']:.3f} MHz")
    assert within_fraction(hand_mhz, loop["gbw_mhz"], GBW_TOLERANCE)


def test_supply_current(point, op):
    hand_ua = 1e6 * ota3.currents(point)["idd"]
    print(f"\nIDD by the mirror ratios {hand_ua:.2f} uA, op bench {op['idd_ua']:.2f} uA, "
          f"vos_sys {op['vos_sys_mv']:+.3f} mV")
    assert within_fraction(hand_ua, op["idd_ua"], IDD_TOLERANCE)


@pytest.mark.parametrize("hand, bench_db, agrees", [
    (10 ** (64 / 20), 64.0, True),
    (10 ** (64 / 20), 66.99, True),
    (10 ** (64 / 20), 67.01, False),
    (10 ** (64 / 20), 60.99, False),
    (2 * 10 ** (64 / 20), 64.0, False),
    (10 ** (64 / 20) / 2, 64.0, False),
    (-(10 ** (64 / 20)), 64.0, False),
    (10 ** (64 / 20), -64.0, False),
    (math.nan, 64.0, False),
])
def test_within_db(hand, bench_db, agrees):
    assert within_db(hand, bench_db, GAIN_TOLERANCE_DB) is agrees


@pytest.mark.parametrize("tolerance", [GBW_TOLERANCE, IDD_TOLERANCE, LOOP_GBW_TOLERANCE, SLEW_TOLERANCE,
                                       STEP_MEAS_TOLERANCE])
def test_within_fraction(tolerance):
    bench = 1.6
    assert within_fraction(bench * (1 + 0.99 * tolerance), bench, tolerance)
    assert within_fraction(bench * (1 - 0.99 * tolerance), bench, tolerance)
    assert not within_fraction(bench * (1 + 1.01 * tolerance), bench, tolerance)
    assert not within_fraction(bench * (1 - 1.01 * tolerance), bench, tolerance)
    assert not within_fraction(2 * bench, bench, tolerance)
    assert not within_fraction(bench / 2, bench, tolerance)
    assert not within_fraction(-bench, bench, tolerance)
    assert not within_fraction(bench, -bench, tolerance)
    assert not within_fraction(math.nan, bench, tolerance)
    assert not within_fraction(bench, math.inf, tolerance)


def test_within_degrees():
    assert within_degrees(96.0, 100.99, LOOP_PM_TOLERANCE_DEG)
    assert within_degrees(100.99, 96.0, LOOP_PM_TOLERANCE_DEG)
    assert not within_degrees(96.0, 101.01, LOOP_PM_TOLERANCE_DEG)
    assert not within_degrees(101.01, 96.0, LOOP_PM_TOLERANCE_DEG)
    assert not within_degrees(96.0, 48.0, LOOP_PM_TOLERANCE_DEG)
    assert not within_degrees(96.0, -96.0, LOOP_PM_TOLERANCE_DEG)
    assert not within_degrees(math.nan, 96.0, LOOP_PM_TOLERANCE_DEG)


# Second loop gain

def test_study_break_matches_the_probe(loop):
    # biased as the loop bench, so that only the break differs
    result = run(study_loop_deck(bench_ib(bench_text("loop"))), outputs=("study.txt",), temp=TEMP_C)
    freq, gain = parse_wrdata(result.files["study.txt"], "study.txt")
    gbw, pm = gain_bandwidth(freq, gain), phase_margin(freq, gain)
    assert not gbw.at_bound and not pm.at_bound
    print(f"\nstudy break GBW {gbw.value / 1e6:.3f} MHz, PM {pm.value:.1f} deg; "
          f"probe GBW {loop['gbw_mhz']:.3f} MHz, PM {loop['pm_deg']:.1f} deg")
    assert within_fraction(gbw.value / 1e6, loop["gbw_mhz"], LOOP_GBW_TOLERANCE)
    assert within_degrees(pm.value, loop["pm_deg"], LOOP_PM_TOLERANCE_DEG)


# Both the design point and the earlier one cross 0 dB three times there (review case
# DR23), the design point with its loop gain peaking just over 0 dB near 7 MHz.
EARLIER_POINT = ROOT / "tests" / "cases" / "ota3_earlier_point.spice"


@pytest.mark.parametrize("netlist, crossings", [(None, 3), (EARLIER_POINT, 3)],
                         ids=["design_point", "earlier_point"])
def test_study_break_matches_the_probe_cold_with_high_rhigh(netlist, crossings):
    # tt at -20 C with rhigh at res_wcs, where the resistor loop of the first stage is strongest
    cells = None if netlist is None else netlist.read_text()
    corner = {"process": "tt", "temp": -20.0, "res": "wcs", "cap": "typ", "cells": cells}
    probe = run(bench_text("loop"), outputs=("loop.txt",), post_bench="loop", **corner).figures
    result = run(study_loop_deck(bench_ib(bench_text("loop"))), outputs=("study.txt",), **corner)
    freq, gain = parse_wrdata(result.files["study.txt"], "study.txt")
    gbw, pm = gain_bandwidth(freq, gain), phase_margin(freq, gain)
    print(f"\ntt -20 C res_wcs: study break GBW {gbw.value / 1e6:.3f} MHz, PM {pm.value:.2f} deg, "
          f"{len(margin_crossings(freq, gain))} crossings; probe GBW {probe['gbw_mhz']:.3f} MHz, "
          f"PM {probe['pm_deg']:.2f} deg, {probe['crossings']:g} crossings")
    assert probe["crossings"] == crossings
    assert len(margin_crossings(freq, gain)) == crossings
    assert within_fraction(gbw.value / 1e6, probe["gbw_mhz"], LOOP_GBW_TOLERANCE)
    assert within_degrees(pm.value, probe["pm_deg"], LOOP_PM_TOLERANCE_DEG)


# Bias of the benches

@pytest.mark.parametrize("path", sorted(BENCHES.glob("*.sp")), ids=lambda path: path.stem)
def test_bench_ib_is_the_design_point(path, point):
    assert bench_ib(path.read_text()) == pytest.approx(point.ib, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("2e-6", 2e-6), ("2.5uA", 2.5e-6), ("1MEG", 1e6), ("1m", 1e-3), (".5p", 0.5e-12),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u2", "2 u", "{ib}", "two"])
def test_spice_number_rejects(text):
    with pytest.raises(ValueError):
        spice_number(text)


@pytest.mark.parametrize("text", [
    "* no bias\nVDD vdd 0 0.8\n",
    ".param ib=2u\n.param ib=3u\n",
    ".param ib={2u}\n",
])
def test_bench_ib_rejects(text):
    with pytest.raises(ValueError):
        bench_ib(text)


# Netlist edits and the bench runner

def test_edits_of_the_netlist(netlist):
    before = nets_of(netlist, "XCOMPENSATION")
    assert (before["T1"], before["B1"]) == ("O1", "OUT")
    edited = cc1_on_test(netlist)
    assert nets_of(edited, "XCOMPENSATION") == before | {"B1": "TEST"}
    assert subcircuits(edited)["ota3"][0] == subcircuits(netlist)["ota3"][0] + ["TEST"]
    assert nets_of(cc1_on_test(netlist, top="O2"), "XCOMPENSATION") == before | {"T1": "O2", "B1": "TEST"}
    with pytest.raises(ValueError):
        edit(netlist, "XNOTHING", T1="O2")
    with pytest.raises(ValueError):
        edit(netlist, "XCOMPENSATION", T9="O2")
    with pytest.raises(ValueError):
        with_port(netlist.replace(".subckt ota3 ", ".subckt other "), "TEST")


def test_figures_of_stdout():
    assert figures("idd_ua = 12.5\nring_max = 0.4 at= 1e-05\nNo. of Data Rows : 1\n") == {"idd_ua": 12.5}
    for garbled in ("idd_ua = nan", "idd_ua = inf", "idd_ua = 12.5uA"):
        with pytest.raises(BenchError):
            figures(garbled)


def test_run_fails_on_an_error_line():
    text = bench_text("op").replace("\nop\n", "\nop\nlet broken = @n.xdut.xnothing.nsg13_lv_pmos[gm]\n")
    assert text != bench_text("op")
    with pytest.raises(BenchError, match="no such device"):
        run(text, temp=TEMP_C)


def test_run_fails_on_a_missing_output():
    with pytest.raises(BenchError, match="absent.txt"):
        run(bench_text("op"), outputs=("absent.txt",), temp=TEMP_C)


# Common-mode rejection

CMRR_TOLERANCE_DB = 3.0


@pytest.fixture(scope="module")
def cmrr():
    return run(bench_text("cmrr"), temp=TEMP_C).figures


def test_cmrr_by_2_10(small, point, cmrr):
    # The common mode reaches O2 through 1 / gm3 and the differential signal
    # through R // ro1, so ro1 enters as it does in (2-8).
    d = small
    r = ota3.resistor_at(point.r, TEMP_C)
    ro1 = 1 / (d["m1"]["gds"] + d["m3"]["gds"])
    hand = eq.first_stage_cmrr(d["m3"]["gm"], eq.parallel(r, ro1))
    printed = eq.first_stage_cmrr(d["m3"]["gm"], r)
    print(f"\nCMRR by (2-10) with R // ro1 {eq.to_db(hand):.2f} dB, with R alone {eq.to_db(printed):.2f} dB "
          f"(gm3 {1e6 * d['m3']['gm']:.2f} uA/V, R {r / 1e3:.0f} kOhm, ro1 {ro1 / 1e3:.0f} kOhm), "
          f"cmrr bench {cmrr['cmrr_db']:.2f} dB (Ad {cmrr['ad_db']:.2f} dB, Acm {cmrr['acm_db']:.2f} dB)")
    assert within_db(hand, cmrr["cmrr_db"], CMRR_TOLERANCE_DB)


# Step response

CLOAD_F = PARAMS["cload"]

# ngspice's own measures of the two edges, put after the wrdata line of the step deck
STEP_MEASURES = """
meas tran down_begin find v(out) at=0.99u
meas tran down_final find v(out) at=20.99u
meas tran up_final find v(out) at=40.99u
let down_step = down_final - down_begin
let up_step = up_final - down_final
let d10 = down_begin + 0.1 * down_step
let d90 = down_begin + 0.9 * down_step
let u10 = down_final + 0.1 * up_step
let u90 = down_final + 0.9 * up_step
meas tran td10 when v(out)=$&d10 fall=1 from=1u to=21u
meas tran td90 when v(out)=$&d90 fall=1 from=1u to=21u
meas tran tu10 when v(out)=$&u10 rise=1 from=21u to=41u
meas tran tu90 when v(out)=$&u90 rise=1 from=21u to=41u
let meas_sr_minus = 0.8 * abs(down_step) / (td90 - td10) / 1e6
let meas_sr_plus = 0.8 * abs(up_step) / (tu90 - tu10) / 1e6
echo "meas_sr_minus = $&meas_sr_minus"
echo "meas_sr_plus = $&meas_sr_plus"
let down_band = 0.01 * abs(down_step)
let up_band = 0.01 * abs(up_step)
let down_error = abs(v(out) - down_final)
let up_error = abs(v(out) - up_final)
meas tran td_settle when down_error=$&down_band cross=last from=1u to=20.99u
meas tran tu_settle when up_error=$&up_band cross=last from=21u to=40.99u
let meas_settle_minus = 1e9 * (td_settle - 1u)
let meas_settle_plus = 1e9 * (tu_settle - 21u)
echo "meas_settle_minus = $&meas_settle_minus"
echo "meas_settle_plus = $&meas_settle_plus"
"""


@pytest.fixture(scope="module")
def step():
    text = bench_text("step")
    anchor = "wrdata step.txt v(in) v(out)\n"
    assert text.count(anchor) == 1
    return run(text.replace(anchor, anchor + STEP_MEASURES.lstrip()), outputs=("step.txt",),
               post_bench="step", temp=TEMP_C).figures


def test_step_figures_by_meas(step):
    print(f"\nstep post: SR+ {step['sr_plus_vus']:.3f} V/us, SR- {step['sr_minus_vus']:.3f} V/us, "
          f"settling+ {step['settle_plus_ns']:.0f} ns, settling- {step['settle_minus_ns']:.0f} ns; "
          f"meas: SR+ {step['meas_sr_plus']:.3f}, SR- {step['meas_sr_minus']:.3f}, "
          f"settling+ {step['meas_settle_plus']:.0f}, settling- {step['meas_settle_minus']:.0f}")

    # the edges differ by more than the tolerance, so that a swap is caught
    for name in ("sr", "settle"):
        plus, minus = step[f"meas_{name}_plus"], step[f"meas_{name}_minus"]
        assert not within_fraction(plus, minus, 2 * STEP_MEAS_TOLERANCE)

    for name in ("sr_plus", "sr_minus", "settle_plus", "settle_minus"):
        unit = "vus" if name.startswith("sr") else "ns"
        assert within_fraction(step[f"{name}_{unit}"], step[f"meas_{name}"], STEP_MEAS_TOLERANCE), name


@pytest.mark.xfail(strict=True, reason=(
    "the output stage is class AB, so its current is not its quiescent 6 uA during an edge; at the "
    "design point of window.py 6 uA / 10 pF gives 0.6 V/us against 1.246 (rising) and 1.075 V/us "
    "(falling) from the step bench at tt"))
def test_slew_rate_by_output_current(point, step):
    hand_vus = ota3.currents(point)["m7"] / CLOAD_F / 1e6
    print(f"\nslew rate by the output stage's current over CL {hand_vus:.3f} V/us, step bench "
          f"SR+ {step['sr_plus_vus']:.3f}, SR- {step['sr_minus_vus']:.3f} V/us")
    assert within_fraction(hand_vus, step["sr_plus_vus"], SLEW_TOLERANCE)
    assert within_fraction(hand_vus, step["sr_minus_vus"], SLEW_TOLERANCE)


def test_within_db_of_the_cmrr():
    hand = 10 ** (17.6 / 20)
    assert within_db(hand, 17.6 + 0.99 * CMRR_TOLERANCE_DB, CMRR_TOLERANCE_DB)
    assert within_db(hand, 17.6 - 0.99 * CMRR_TOLERANCE_DB, CMRR_TOLERANCE_DB)
    assert not within_db(hand, 17.6 + 1.01 * CMRR_TOLERANCE_DB, CMRR_TOLERANCE_DB)
    assert not within_db(hand, 17.6 - 1.01 * CMRR_TOLERANCE_DB, CMRR_TOLERANCE_DB)
    assert not within_db(2 * hand, 17.6, CMRR_TOLERANCE_DB)
    assert not within_db(hand / 2, 17.6, CMRR_TOLERANCE_DB)
    assert not within_db(-hand, 17.6, CMRR_TOLERANCE_DB)
    assert not within_db(hand, -17.6, CMRR_TOLERANCE_DB)
