"""OTA3 input noise and input bulk current by hand against ngspice at tt, 27 C."""

import math
import re
from itertools import takewhile

import pytest

from bench import PARAMS, bench_text, run
from elect.sizing import equations as eq
from elect.sizing import ota3
from elect.sizing.tables import ngspice_folder
from test_ota3 import (TEMP_C, edit, nets_of, netlist, op, point, small, spice_number, subcircuits,
                       units, with_port)

NOISE_FACTOR = 1.5
BULK_FACTOR = 2.0

# 3 MHz: PSP flicker is 7 % of the noise power at O2 there, and the gain to O2 is flat within 0.01 dB
FIRST_STAGE_HZ = 3e6
LATER_STAGES = ("XSECOND", "XSINK", "XOUTPUT", "XCOMPENSATION")

VINP_LOW = PARAMS["vdd"] - PARAMS["icmr_span"]
KELVIN = 273.15
CHARGE = 1.602176634e-19
MODELS = ngspice_folder() / "models"
PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")
JUNCTION = ("swjuncap", "swjunasym", "trj", "idsatrbot", "idsatrsti", "idsatrgat",
            "phigbot", "phigsti", "phiggat")


def within_factor(hand: float, bench: float, factor: float) -> bool:
    """hand / bench strictly between 1 / factor and factor, both positive and finite."""
    if not factor > 1:
        raise ValueError(f"factor = {factor} must be above 1")
    if not (math.isfinite(hand) and math.isfinite(bench)) or hand <= 0 or bench <= 0:
        return False
    return 1 / factor < hand / bench < factor


# First stage

def first_stage(netlist: str) -> str:
    """ota3 without the later stages, with O1 and O2 as ports."""
    stage, count = re.subn(rf"^(?:{'|'.join(LATER_STAGES)})\s.*\n", "", netlist, flags=re.M | re.I)
    if count != len(LATER_STAGES):
        raise ValueError(f"cut {count} instances of ota3, expected {len(LATER_STAGES)}")

    # M6 stays in the input group, so its drain goes to VDD and it carries nothing
    return with_port(with_port(edit(stage, "XINPUT", N2="VDD"), "O1"), "O2")


def first_stage_deck(ib: float) -> str:
    # (12) refers the noise to O2, the node that drives M5 and M9, so the output is O2 to VSS
    return f"""* OTA3 first stage noise, referred to INP
.param ib={ib:.6g}
VDD vdd 0 {{vdd}}
VCM vcm 0 {{vdd/2}}
IIB ib 0 {{ib}}
VINP inp 0 dc {{vdd/2}} ac 1
VINN inn 0 {{vdd/2}}
XDUT inp inn out vcm ib vdd 0 o1 o2 ota3
.control
noise v(o2) vinp lin 1 {FIRST_STAGE_HZ:g} {FIRST_STAGE_HZ:g}
setplot noise1
let vn_nv = 1e9 * inoise_spectrum
echo "vn_nv = $&vn_nv"
.endc
"""


# Kit junctions

def card(text: str, keyword: str, name: str, names) -> dict:
    """The named values of one .model or .subckt card of a kit file, + lines included."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [keyword, name]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} {keyword} {name} cards, expected one")
    body = takewhile(lambda line: line.startswith("+"), lines[starts[0] + 1:])
    values = {key.lower(): value for key, value in PAIR.findall(" ".join([lines[starts[0]], *body]))}
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{name} gives no {', '.join(missing)}")
    return {name: spice_number(values[name]) for name in names}


def kit_junction() -> dict:
    model = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    wrapper = (MODELS / "sg13g2_moslv_mod.lib").read_text()
    return (card(model, ".model", "sg13g2_lv_pmos_psp", JUNCTION)
            | card(wrapper, ".subckt", "sg13_lv_pmos", ("z1", "z2", "wmin")))


def junction_current(v: float, area: float, sti_edge: float, gate_edge: float, kit: dict,
                     temp_c: float) -> float:
    """Ideal JUNCAP2 current in A of one p+ to n-well junction, forward biased by v in V.

    IDSATRBOT (A/m2) scales the bottom area, IDSATRSTI and IDSATRGAT (A/m) the STI and gate
    edges (m). Each is taken from TRJ to temp_c through its band gap PHIGBOT, PHIGSTI or
    PHIGGAT. JUNCAP2 gives this current unity ideality. Its SRH and trap-assisted parts
    (CSRH*, CTAT*) are left out.
    """
    reference, kelvin = KELVIN + kit["trj"], KELVIN + temp_c
    thermal_reference, thermal = eq.BOLTZMANN * reference / CHARGE, eq.BOLTZMANN * kelvin / CHARGE

    def gap(phig: float, t: float) -> float:
        return phig - 7.02e-4 * t * t / (1108 + t)

    saturation = 0.0
    for density, phig, size in (("idsatrbot", "phigbot", area), ("idsatrsti", "phigsti", sti_edge),
                                ("idsatrgat", "phiggat", gate_edge)):
        scale = (kelvin / reference) ** 3 * math.exp(gap(kit[phig], reference) / thermal_reference
                                                     - gap(kit[phig], kelvin) / thermal)
        saturation += kit[density] * scale * size
    return saturation * math.expm1(v / thermal)


def device_junctions(w: float, fingers: int, kit: dict) -> tuple:
    """(area, STI edge, gate edge) of the source and the drain of one sg13_lv_pmos of width w (m).

    The wrapper gives AS, PS, AD and PD, and with SWJUNCAP 3 PSP takes one finger width a finger
    out of PS and PD as gate edge. PSP uses the effective finger width (4.47 um for 4.5 um drawn),
    which we leave at drawn.
    """
    if kit["swjuncap"] != 3 or kit["swjunasym"] != 0:
        raise ValueError("the junction geometry below holds for SWJUNCAP 3 and SWJUNASYM 0 only")
    finger = max(w / fingers, kit["wmin"])
    z1, z2, inner = kit["z1"], kit["z2"], (fingers - 1) / 2
    if fingers % 2:
        area = finger * (z1 + inner * z2)
        perimeter = 2 * (finger * (inner + 1) + z1 + inner * z2)
        source = drain = (area, perimeter)
    else:
        inner = (fingers - 2) / 2
        source = (finger * (2 * z1 + inner * z2), 2 * (finger * (2 + inner) + 2 * z1 + inner * z2))
        drain = (finger * z2 / 2 * fingers, (finger + z2) * fingers)
    gate = fingers * finger
    return tuple((area, perimeter - gate, gate) for area, perimeter in (source, drain))


# Benches

@pytest.fixture(scope="module")
def low_end(units):
    # i(vinp) is positive for current leaving INP into VINP, as a forward-biased M1 junction drives it
    lines = [".control", "let iinp_na = 1e9 * i(vinp)", "let vo1 = v(xdut.o1)"]
    names = ["iinp_na", "vo1"]
    for index, unit in enumerate(units["m1"]):
        for part in ("ijsbot", "ijssti", "ijsgat", "ijd"):
            lines.append(f"let m1_{index}_{part} = @n.{unit['name']}[{part}]")
            names.append(f"m1_{index}_{part}")
    lines += [f'echo "{name} = $&{name}"' for name in names] + [".endc"]
    return run(bench_text("op"), params={"vinp": VINP_LOW}, extra="\n".join(lines), temp=TEMP_C).figures


@pytest.mark.xfail(strict=True, reason=(
    "(12) takes 2/3 4kT gm for the channel noise, but the kit's sg13_lv_pmos has FNTO 1.85, and PSP "
    "adds induced gate noise. At 3 MHz (12) reads 116.1 nV/rtHz against 158.7 from the first-stage "
    "bench at the design point of window.py, a power ratio of 0.535 (105.9 against 145.2, 0.53, at "
    "the earlier point)"))
def test_input_noise_by_12(netlist, small, point):
    d = small
    r = ota3.resistor_at(point.r, TEMP_C)
    ro1 = 1 / (d["m1"]["gds"] + d["m3"]["gds"])
    hand = eq.input_noise_density(d["m1"]["gm"], d["m3"]["gm"], d["m1"]["gmb"], r, ro1, KELVIN + TEMP_C)
    bench_nv = run(first_stage_deck(point.ib), cells=first_stage(netlist), temp=TEMP_C).figures["vn_nv"]
    bench = (1e-9 * bench_nv) ** 2
    print(f"\ninput noise by (12) {1e9 * math.sqrt(hand):.1f} nV/rtHz, first-stage bench at "
          f"{FIRST_STAGE_HZ / 1e6:g} MHz {bench_nv:.1f} nV/rtHz, power ratio {hand / bench:.3f}")
    assert within_factor(hand, bench, NOISE_FACTOR)


def test_pair_noise_by_13_against_the_amplifier(small):
    pair = eq.pair_noise_density(small["m1"]["gm"], small["m1"]["gmb"], KELVIN + TEMP_C)
    whole_nv = run(bench_text("noise"), temp=TEMP_C).figures["vn_1mhz_nv"]
    print(f"\npair noise by (13) {1e9 * math.sqrt(pair):.1f} nV/rtHz, noise bench at 1 MHz "
          f"{whole_nv:.1f} nV/rtHz, power ratio {pair / (1e-9 * whole_nv) ** 2:.3f}")


@pytest.mark.xfail(strict=True, reason=(
    "the model's M1 source junction passes 30.7 pA at 0.4 V forward, 29.3 pA of it at the gate edge, "
    "which JUNCAP2 draws from its SRH and trap-assisted terms (IDSATRGAT is 0 in the kit). The ideal "
    "bottom and STI parts are 1.33 pA by hand and 1.38 pA in the model, so hand over bench is 0.043"))
def test_bulk_current_by_the_junction(units, low_end):
    kit = kit_junction()
    forward = PARAMS["vdd"] - VINP_LOW
    source_part = bottom_part = drain_part = 0.0
    for w, fingers, parallel in ((1e-6 * unit["instance_w_um"], unit["ng"], unit["m"]) for unit in units["m1"]):
        source, drain = device_junctions(w, fingers, kit)
        source_part += parallel * junction_current(forward, *source, kit, TEMP_C)
        bottom_part += parallel * junction_current(forward, source[0], 0, 0, kit, TEMP_C)

        # O1 sits near 0.31 V under the 0.4 V well, so the drain junction is reverse biased
        # and adds about -1.3e-19 A
        drain_part += parallel * junction_current(low_end["vo1"] - VINP_LOW, *drain, kit, TEMP_C)

    # M2's junction passes as much (1.3 pA by hand, 30.7 pA in the model), but its well is INN,
    # which the follower ties to OUT, so the output stage feeds it and VINP never sees it
    model = {part: sum(value for name, value in low_end.items() if name.endswith(part))
             for part in ("ijsbot", "ijssti", "ijsgat", "ijd")}
    hand_na = 1e9 * (source_part + drain_part)
    print(f"\nINP current at INP {VINP_LOW:g} V: hand {hand_na:.5f} nA (source bottom "
          f"{1e9 * bottom_part:.5f}, source edges {1e9 * (source_part - bottom_part):.5f}, drain "
          f"{1e9 * drain_part:.1e}), op bench {low_end['iinp_na']:.5f} nA; M1 in the model: "
          + ", ".join(f"{part} {1e9 * value:.5f}" for part, value in model.items()) + " nA")
    assert within_factor(hand_na, low_end["iinp_na"], BULK_FACTOR)


# Checks of the helpers

@pytest.mark.parametrize("factor", [NOISE_FACTOR, BULK_FACTOR])
def test_within_factor(factor):
    bench = 0.0307
    assert within_factor(bench * factor * 0.99, bench, factor)
    assert within_factor(bench / factor / 0.99, bench, factor)
    assert not within_factor(bench * factor * 1.01, bench, factor)
    assert not within_factor(bench / factor / 1.01, bench, factor)
    assert not within_factor(2 * bench, bench, factor)
    assert not within_factor(bench / 2, bench, factor)
    assert not within_factor(-bench, bench, factor)
    assert not within_factor(bench, -bench, factor)
    assert not within_factor(math.nan, bench, factor)
    assert not within_factor(bench, math.nan, factor)
    assert not within_factor(0.0, bench, factor)
    assert not within_factor(bench, 0.0, factor)
    for wrong in (1.0, 0.5, math.nan):
        with pytest.raises(ValueError):
            within_factor(bench, bench, wrong)


def test_first_stage(netlist):
    stage = first_stage(netlist)
    assert [words[0] for words in subcircuits(stage)["ota3"][1]] == ["XINPUT", "XLOAD", "XRESISTORS"]
    assert subcircuits(stage)["ota3"][0][-2:] == ["O1", "O2"]
    assert nets_of(stage, "XINPUT")["N2"] == "VDD"
    with pytest.raises(ValueError):
        first_stage(netlist.replace("XSINK ", "XOTHER "))


def test_wrapper_geometry():
    kit = kit_junction()
    # AS, PS, AD and PD as ngspice's show reports them for M1 (9 um, 2 fingers) and M6 (4.5 um, 1)
    source, drain = device_junctions(9e-6, 2, kit)
    assert source == pytest.approx((3.06e-12, 19.36e-6 - 9e-6, 9e-6), rel=1e-6, abs=0)
    assert drain == pytest.approx((1.71e-12, 9.76e-6 - 9e-6, 9e-6), rel=1e-6, abs=0)
    assert device_junctions(4.5e-6, 1, kit)[0] == pytest.approx((1.53e-12, 9.68e-6 - 4.5e-6, 4.5e-6), rel=1e-6, abs=0)


def test_junction_current():
    kit = dict(kit_junction(), trj=TEMP_C, idsatrbot=1e-7, idsatrsti=1e-15, idsatrgat=0.0)
    sizes = (3e-12, 1e-5, 9e-6)
    current = junction_current(0.4, *sizes, kit, TEMP_C)
    thermal = eq.BOLTZMANN * (KELVIN + TEMP_C) / CHARGE
    assert current == pytest.approx(3.1e-19 * math.expm1(0.4 / thermal), rel=1e-12)
    assert junction_current(0.0, *sizes, kit, TEMP_C) == 0.0
    assert junction_current(-0.4, *sizes, kit, TEMP_C) == pytest.approx(-3.1e-19, rel=1e-6)
    assert junction_current(0.4, *sizes, kit, TEMP_C + 60) > 100 * current


def test_kit_card_rejects():
    text = ".model sg13g2_lv_pmos_psp psp103va type = -1\n+ trj = 21.0 idsatrbot = '2e-8*x'\n.model other\n"
    assert card(text, ".model", "sg13g2_lv_pmos_psp", ("trj",)) == {"trj": 21.0}
    for names in (("idsatrbot",), ("phigbot",)):
        with pytest.raises(ValueError):
            card(text, ".model", "sg13g2_lv_pmos_psp", names)
    for text, name in ((text + text, "sg13g2_lv_pmos_psp"), (text, "sg13g2_lv_nmos_psp")):
        with pytest.raises(ValueError):
            card(text, ".model", name, ())
