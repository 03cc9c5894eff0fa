"""Hand sizing of OTA3 from the locked specification and the device tables.

``python -m elect.sizing.ota3`` runs the hand search with its rules at the passive
corners and prints the hand figures of the committed design point at every corner.
With ``--check`` it prints the figures alone. The design point itself is written by
``python -m elect.sizing.window``, because at the passive corners the hand rules do
not track the simulated margin.
"""

import argparse
import functools
import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from fractions import Fraction
from pathlib import Path

from elect.kit import Kit
from elect.sizing import equations as eq
from elect.sizing.devices import DeviceTable, OperatingPoint, TableError, load_table

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "signoff" / "ota3.limits.toml"
POINT = Path(__file__).resolve().parent / "ota3.toml"

# design targets, each with margin over its row
GBW_TARGET_HZ = 1.3e6
DC_GAIN_HOT_DB = 57.5
FIRST_STAGE_MIN = 2.0
INPUT_WIDTH_MAX_UM = 9.0
SUPPLY_BUDGET_A = 20e-6
HOT_C = 85

# GBW by (11) at the top of the input range, with the gate of M1 held at
# MR's. The input-range rows stop at INP 0.55 V, but the tables hold forward
# body bias of 0, 0.2 and 0.4 V only, so the rule is read at 0.6 V, just past
# the top of the range.
INPUT_TOP_V = 0.6

# The gbw row itself. In python -m elect.sizing.study --inp 0.55,0.6 of
# 25 December 2026 at 02:12 UTC (study_range.csv) the follower ran 1.22 to
# 1.38 times faster than (11) at 0.6 V, least at ff_cold, and its lowest GBW
# was 1.29 MHz (fs_cold) there and 1.53 MHz (ss_hot) at 0.55 V.
GBW_TOP_TARGET_HZ = 1.0e6

# Stability floors. The damping of (10) holds neither R nor the path through
# M9, M10 and M8, so it does not track the follower's phase margin and is
# only held to a floor. The resistor loop does track it. In python -m
# elect.sizing.study of 25 December 2026 at 02:12 UTC on the block netlist
# (study.csv, R of 850 to 1150 kOhm and CC2 of 380 to 1000 fF at tt, tt_cold,
# tt_hot and ff_cold), every run with a resistor loop of at most 1 kept at
# least 59.8 deg and one unity crossing, and from 1.03 on some runs crossed
# 0 dB again and fell to 37.7 deg and below. The bound was 2 against one long
# rhigh, whose model lumps half its substrate capacitance at each end. The
# block's 16 segments spread that capacitance along R, as the layout does,
# and damp the loop much less.
DAMPING_MIN = 0.25
RESISTOR_LOOP_MAX = 1.0

# CC1 and CC2 are sized in whole steps of one 5.3 um MIM unit, 43.0 fF, the unit
# that the drawn block builds them from.
CAPACITOR_STEP_UM = 5.3

# rhigh as the kit's resistors_mod.lib and cornerRES.lib (res_typ) model it
RHIGH_SHEET_OHM = 1360.0
RHIGH_WIDTH_UM = 0.5
RHIGH_NARROWING_UM = 0.08
RHIGH_HEAD_UM = 0.86
RHIGH_AREA_F_PER_UM2 = 90e-18
RHIGH_EDGE_F_PER_UM = 25e-18
RHIGH_TC1 = -2300e-6
RHIGH_TC2 = 2.1e-6
RHIGH_TNOM_C = 27.0

# cap_cmim, cornerCAP.lib (cap_typ)
CMIM_F_PER_UM2 = 1.5e-15

# Passive corners, rhigh sheet resistance (cornerRES.lib) and MIM capacitance
# against cap_typ (cornerCAP.lib). The end resistance of rhigh does not move
# with the corner, and the hand figures scale the whole resistor, which is off
# by under 1 % for the block's segments.
RHIGH_SHEET_CORNER_OHM = {"bcs": 1020.0, "typ": RHIGH_SHEET_OHM, "wcs": 1700.0}
CMIM_CORNER = {"bcs": 0.9, "typ": 1.0, "wcs": 1.1}

# The gain rules take rhigh low, where R // ro1 is least, and the resistor
# loop takes rhigh high against low capacitors, where it grows most.
GAIN_RES = "bcs"
LOOP_RES = "wcs"
LOOP_CAP = "bcs"

# area estimate before layout, one rhigh strip every micron
RHIGH_PITCH_UM = 1.0

# search
IB_CHOICES_A = tuple(step * 0.5e-6 for step in range(2, 14))
R_STEP_OHM = 50e3
R_MAX_OHM = 4e6
CAP_STEP_F = 10e-15
CAP_MAX_F = 5e-12


@dataclass(frozen=True)
class Group:
    """Devices built from one unit finger.

    model: the kit's device
    finger_um: width of the unit finger
    l_um: gate length
    counts: unit fingers of each device, by device name
    """

    model: str
    finger_um: float
    l_um: float
    counts: dict

    def width_um(self, device: str) -> float:
        return self.finger_um * self.counts[device]


@dataclass(frozen=True)
class DesignPoint:
    ib: float
    r: float
    cc1: float
    cc2: float
    pmos_input: Group
    nmos: Group
    pmos_output: Group


# MR, M1, M2 and M6 share the input finger, with the bodies of MR and M6 at
# VCM. M3 and M4 carry the pair current, M5 and M7 copy it through the
# pseudo-mirror, and M9 feeds M10 into M8. Lengths are chosen by the search.
FAMILY = DesignPoint(
    ib=0.0, r=0.0, cc1=0.0, cc2=0.0,
    pmos_input=Group("sg13_lv_pmos", 4.5, 1.0, {"mr": 2, "m1": 2, "m2": 2, "m6": 1}),
    nmos=Group("sg13_lv_nmos", 1.5, 2.0, {"m3": 2, "m4": 2, "m5": 1, "m7": 4, "m9": 1}),
    pmos_output=Group("sg13_lv_pmos", 2.0, 1.0, {"m10": 1, "m8": 4}),
)


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    vdd: float
    cload: float


@dataclass(frozen=True)
class Bias:
    """Small-signal values at one corner, which R and the capacitors do not move."""

    corner: Corner
    i1: float
    vgs3: float
    vsg_mr: float
    gmb: float
    gm1: float
    gm3: float
    gm5: float
    gm7: float
    ro1: float
    ro2: float
    ro3: float
    gmb_top: float


@dataclass(frozen=True)
class Figures:
    """Hand figures at one corner, SI units."""

    corner: Corner
    r: float
    first_stage: float
    dc_gain: float
    gbw_hz: float
    gbw_top_hz: float
    zero_hz: float
    damping: float
    resistor_loop: float
    cmrr: float
    noise: float
    offset: float


class SizingError(RuntimeError):
    pass


def read_spec(path: Path = SPEC) -> list[Corner]:
    try:
        spec = tomllib.loads(path.read_text())
        corners = [Corner(row["name"], float(row["temp"]), float(row["vdd"]),
                          float(row["params"]["cload"])) for row in spec["corner"]]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the corners of {path}: {error!r}") from error
    if not corners:
        raise SizingError(f"{path} holds no corners")
    return corners


def currents(point: DesignPoint) -> dict:
    """Branch currents in A, exact to the unit counts."""
    p, n, q = point.pmos_input.counts, point.nmos.counts, point.pmos_output.counts
    if p["m1"] != p["m2"] or n["m3"] != n["m4"]:
        raise SizingError("the input pair and its load must be symmetric")
    ib = Fraction(point.ib).limit_denominator(10**12)
    i1 = ib * Fraction(p["m1"], p["mr"])
    i6 = ib * Fraction(p["m6"], p["mr"])
    i5 = i1 * Fraction(n["m5"], n["m3"])
    i7 = i1 * Fraction(n["m7"], n["m3"])
    i9 = i1 * Fraction(n["m9"], n["m3"])
    i8 = i9 * Fraction(q["m8"], q["m10"])
    if i5 != i6:
        raise SizingError(f"M5 copies {float(i5):.4g} A but M6 gives {float(i6):.4g} A")
    if i8 != i7:
        raise SizingError(f"M8 gives {float(i8):.4g} A but M7 sinks {float(i7):.4g} A")
    supply = {"mr": ib, "m1": i1, "m2": i1, "m6": i6, "m10": i9, "m8": i8}
    return {name: float(value) for name, value in supply.items()} | {
        "m3": float(i1), "m4": float(i1), "m5": float(i5), "m7": float(i7), "m9": float(i9),
        "idd": float(sum(supply.values()))}


def resistor_at(r: float, temp_c: float, res: str = "typ") -> float:
    """R drawn for r at res_typ and 27 C, at the temperature and rhigh corner given."""
    rise = temp_c - RHIGH_TNOM_C
    sheet = RHIGH_SHEET_CORNER_OHM[res] / RHIGH_SHEET_CORNER_OHM["typ"]
    return r * sheet * (1 + RHIGH_TC1 * rise + RHIGH_TC2 * rise**2)


def resistor_length_um(r: float) -> float:
    return r * (RHIGH_WIDTH_UM - RHIGH_NARROWING_UM) / RHIGH_SHEET_OHM


def resistor_capacitance(r: float) -> float:
    """Capacitance of one rhigh resistor to the substrate, both ends together."""
    length = resistor_length_um(r) + RHIGH_HEAD_UM
    area = length * RHIGH_WIDTH_UM
    edge = 2 * (length + RHIGH_WIDTH_UM)
    return area * RHIGH_AREA_F_PER_UM2 + edge * RHIGH_EDGE_F_PER_UM


def resistor_loop(gm5: float, r: float, cc2: float) -> float:
    """gm5 / CC2 against the resistor's own time constant R C_R.

    gm5 / CC2 is the unity-gain frequency of the second stage with its Miller
    capacitor, and R C_R grows with the square of R. When the first outruns
    the second, the loop OUT, CC1, O1, R, O2, M5, N2 rings.
    """
    return gm5 / cc2 * r * resistor_capacitance(r)


def area_um2(point: DesignPoint) -> dict:
    capacitors = (point.cc1 + point.cc2) / CMIM_F_PER_UM2
    resistors = 2 * resistor_length_um(point.r) * RHIGH_PITCH_UM
    return {"capacitors": capacitors, "resistors": resistors, "total": capacitors + resistors}


def diode(table: DeviceTable, group: Group, corner: str, vsb: float, id_finger: float) -> OperatingPoint:
    """A diode-connected finger, where VDS equals VGS."""
    vds = 0.3
    for _ in range(50):
        point = table.at(corner, group.l_um, group.finger_um, vsb, vds, id_finger)
        if abs(point.vgs - vds) < 1e-5:
            return point
        vds = point.vgs
    raise SizingError(f"{group.model} diode at {corner} did not settle")


def scaled(point: OperatingPoint, count: int) -> OperatingPoint:
    return OperatingPoint(point.id * count, point.vgs, point.gm * count, point.gmb * count,
                          point.gds * count)


def bias(point: DesignPoint, corner: Corner, tables: dict) -> Bias:
    """Operating point at VCM, from the tables, one device after the other."""
    pmos, nmos = tables["sg13_lv_pmos"], tables["sg13_lv_nmos"]
    p, n, q = point.pmos_input, point.nmos, point.pmos_output
    i = currents(point)
    vcm = corner.vdd / 2
    forward = corner.vdd - vcm

    def device(table, group, name, vsb, vds):
        finger = table.at(corner.name, group.l_um, group.finger_um, vsb, vds,
                          i[name] / group.counts[name])
        return scaled(finger, group.counts[name])

    # O1, O2 and G34 sit one VGS of M3 above VSS, and so does N2
    m3 = scaled(diode(nmos, n, corner.name, 0.0, i["m3"] / n.counts["m3"]), n.counts["m3"])
    mr = diode(pmos, p, corner.name, forward, i["mr"] / p.counts["mr"])
    m1 = device(pmos, p, "m1", forward, corner.vdd - m3.vgs)
    m5 = device(nmos, n, "m5", 0.0, m3.vgs)
    m6 = device(pmos, p, "m6", forward, corner.vdd - m3.vgs)
    m7 = device(nmos, n, "m7", 0.0, vcm)
    m8 = device(pmos, q, "m8", 0.0, corner.vdd - vcm)
    return Bias(corner=corner, i1=i["m1"], vgs3=m3.vgs, vsg_mr=mr.vgs, gmb=m1.gmb, gm1=m1.gm, gm3=m3.gm,
                gm5=m5.gm, gm7=m7.gm, ro1=1 / (m1.gds + m3.gds), ro2=1 / (m5.gds + m6.gds),
                ro3=1 / (m7.gds + m8.gds),
                gmb_top=held_gate_gmb(pmos, p, corner, m3.vgs, mr.vgs, INPUT_TOP_V))


def held_gate_gmb(table: DeviceTable, group: Group, corner: Corner, vgs3: float, vsg_mr: float,
                  inp: float) -> float:
    """gmb of M1 with INP at inp, its gate at MR's and its drain one VGS of M3 above VSS."""
    finger = table.at_vgs(corner.name, group.l_um, group.finger_um, corner.vdd - inp,
                          corner.vdd - vgs3, vsg_mr)
    return finger.gmb * group.counts["m1"]


def figures(point: DesignPoint, bias: Bias) -> Figures:
    """Hand figures at the corner, the gains with rhigh at GAIN_RES and the resistor
    loop with rhigh at LOOP_RES and the capacitors at LOOP_CAP."""
    corner = bias.corner
    r = resistor_at(point.r, corner.temp)
    low = resistor_at(point.r, corner.temp, GAIN_RES)
    high = resistor_at(point.r, corner.temp, LOOP_RES)
    return Figures(
        corner=corner, r=r,
        first_stage=eq.first_stage_gain(bias.gmb, low, bias.ro1),
        dc_gain=eq.dc_gain(bias.gmb, bias.gm5, bias.gm7, low, bias.ro1, bias.ro2, bias.ro3),
        gbw_hz=eq.gain_bandwidth(bias.gmb, point.cc1) / (2 * math.pi),
        gbw_top_hz=eq.gain_bandwidth(bias.gmb_top, point.cc1) / (2 * math.pi),
        zero_hz=eq.zero(bias.gm3, bias.gm5, point.cc1, point.cc2) / (2 * math.pi),
        damping=eq.damping(bias.gm3, bias.gm5, bias.gm7, bias.ro2, point.cc1, point.cc2,
                           corner.cload),
        resistor_loop=resistor_loop(bias.gm5, high, point.cc2 * CMIM_CORNER[LOOP_CAP]),
        cmrr=eq.first_stage_cmrr(bias.gm3, r),
        noise=eq.input_noise_density(bias.gm1, bias.gm3, bias.gmb, r, bias.ro1,
                                     corner.temp + 273.15),
        offset=offset_sigma(point, bias),
    )


@functools.cache
def kit_mismatch() -> dict:
    """The kit's mismatch constants, per sqrt(um2) of gate, by model and name."""
    path = Kit().root / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read the kit's mismatch constants: {error}") from error
    found = {}
    for model in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            match = re.search(rf"^\.param\s+sg13g2_lv_{model}_{name}_mm\s*=\s*(\S+)", text, re.M)
            if match is None:
                raise SizingError(f"{path} gives no sg13g2_lv_{model}_{name}_mm")
            found[(f"sg13_lv_{model}", name)] = float(match.group(1))
    return found


def offset_sigma(point: DesignPoint, bias: Bias, mismatch: dict | None = None) -> float:
    """Input offset spread of the first stage from the kit's threshold and mobility mismatch.

    Each device of a pair varies on its own, so a pair's difference spreads by
    sqrt(2) times one device. M1 and M2 reach the input through gm1 / gmb, and
    M3 and M4 through gm3 / gmb. The later stages are left out.
    """
    mismatch = kit_mismatch() if mismatch is None else mismatch
    terms = []
    for group, device, gm in ((point.pmos_input, "m1", bias.gm1), (point.nmos, "m3", bias.gm3)):
        area = group.width_um(device) * group.l_um
        threshold = mismatch[(group.model, "delvto")] / math.sqrt(area)
        mobility = mismatch[(group.model, "factuo")] / math.sqrt(area)
        terms += [threshold * gm / bias.gmb, mobility * bias.i1 / bias.gmb]
    return math.sqrt(2) * math.sqrt(sum(term**2 for term in terms))


def violations(every: list[Figures], input_widths_um: tuple = ()) -> list[str]:
    """Every sizing rule that the figures break, each named at its worst corner."""
    if not every:
        raise SizingError("no figures to judge")
    found = [f"an input device is {width:g} um wide, above {INPUT_WIDTH_MAX_UM:g} um"
             for width in input_widths_um if width > INPUT_WIDTH_MAX_UM + 1e-9]
    hot = [item for item in every if item.corner.temp >= HOT_C]
    if not hot:
        raise SizingError(f"no corner at {HOT_C} C to judge the gain at")

    least = min(every, key=lambda item: item.gbw_hz)
    if least.gbw_hz < GBW_TARGET_HZ:
        found.append(f"GBW by (11) is {least.gbw_hz / 1e6:.3f} MHz at {least.corner.name}, "
                     f"under {GBW_TARGET_HZ / 1e6:g} MHz")
    least = min(every, key=lambda item: item.gbw_top_hz)
    if least.gbw_top_hz < GBW_TOP_TARGET_HZ:
        found.append(f"GBW by (11) with INP at {INPUT_TOP_V:g} V is {least.gbw_top_hz / 1e6:.3f} "
                     f"MHz at {least.corner.name}, under {GBW_TOP_TARGET_HZ / 1e6:g} MHz")
    least = min(hot, key=lambda item: item.dc_gain)
    if eq.to_db(least.dc_gain) < DC_GAIN_HOT_DB:
        found.append(f"A0 by (8a) is {eq.to_db(least.dc_gain):.2f} dB at {least.corner.name}, "
                     f"under {DC_GAIN_HOT_DB:g} dB")
    least = min(hot, key=lambda item: item.first_stage)
    if least.first_stage < FIRST_STAGE_MIN:
        found.append(f"first-stage gain by (2-8) is {least.first_stage:.3f} at "
                     f"{least.corner.name}, under {FIRST_STAGE_MIN:g}")
    least = min(every, key=lambda item: item.damping)
    if least.damping < DAMPING_MIN:
        found.append(f"damping by (10) is {least.damping:.3f} at {least.corner.name}, "
                     f"under {DAMPING_MIN:g}")
    most = max(every, key=lambda item: item.resistor_loop)
    if most.resistor_loop > RESISTOR_LOOP_MAX:
        found.append(f"resistor loop is {most.resistor_loop:.2f} at {most.corner.name}, "
                     f"above {RESISTOR_LOOP_MAX:g}")
    # a right-half-plane zero costs the more phase the nearer it sits to the origin
    right = [item for item in every if item.zero_hz <= 0]
    if right:
        nearest = max(right, key=lambda item: item.zero_hz)
        found.append(f"z1 by (8c) lies in the right half plane at {nearest.corner.name}, "
                      f"{nearest.zero_hz / 1e6:.2f} MHz")
    return found


def input_widths(point: DesignPoint) -> tuple:
    return tuple(point.pmos_input.width_um(device) for device in ("m1", "m2"))


def judge(point: DesignPoint, biases: list[Bias]) -> list[str]:
    return violations([figures(point, item) for item in biases], input_widths(point))


def size_family(family: DesignPoint, corners: list[Corner], tables: dict) -> DesignPoint:
    """The least R, CC1 and CC2 that meet every rule for one family and IB."""
    biases = [bias(family, corner, tables) for corner in corners]
    hot = [item for item in biases if item.corner.temp >= HOT_C]

    # CC1 from the lowest gmb at VCM and at the top of the input range,
    # rounded down so that (11) keeps both targets
    cc1 = min(min(item.gmb for item in biases) / (2 * math.pi * GBW_TARGET_HZ),
              min(item.gmb_top for item in biases) / (2 * math.pi * GBW_TOP_TARGET_HZ))
    point = replace(family, cc1=step_down(cc1, CAP_STEP_F), cc2=CAP_STEP_F)

    # the least R that holds both gains at every hot corner, with rhigh at 85 C
    r = R_STEP_OHM
    while True:
        each = [figures(replace(point, r=r), item) for item in hot]
        if all(item.first_stage >= FIRST_STAGE_MIN and eq.to_db(item.dc_gain) >= DC_GAIN_HOT_DB
               for item in each):
            break
        r += R_STEP_OHM
        if r > R_MAX_OHM:
            raise SizingError(f"no R up to {R_MAX_OHM / 1e6:g} MOhm reaches the gain targets")
    point = replace(point, r=r)

    # the least CC2 that damps the output poles and holds the resistor loop
    cc2 = CAP_STEP_F
    while judge(replace(point, cc2=cc2), biases):
        cc2 = tidy(cc2 + CAP_STEP_F)
        if cc2 > CAP_MAX_F:
            left = judge(replace(point, cc2=CAP_MAX_F), biases)
            raise SizingError("no CC2 meets the rules: " + "; ".join(left))
    return replace(point, cc2=cc2)


def candidates(tables: dict, family: DesignPoint = FAMILY):
    """Every family of the search: input and NMOS lengths from the tables, and IB."""
    for input_l in tables[family.pmos_input.model].lengths():
        for nmos_l in tables[family.nmos.model].lengths():
            for ib in IB_CHOICES_A:
                yield replace(family, ib=ib,
                              pmos_input=replace(family.pmos_input, l_um=input_l),
                              nmos=replace(family.nmos, l_um=nmos_l))


def search(corners: list[Corner], tables: dict, family: DesignPoint = FAMILY,
           budget: float = SUPPLY_BUDGET_A) -> list:
    """(point, reason) for every candidate, where point is None when it is out of reach."""
    found = []
    for candidate in candidates(tables, family):
        if currents(candidate)["idd"] > budget + 1e-12:
            found.append((None, candidate, f"supply current above {budget * 1e6:g} uA"))
            continue
        try:
            found.append((size_family(candidate, corners, tables), candidate, ""))
        except (SizingError, TableError) as error:
            found.append((None, candidate, str(error)))
    return found


def size(corners: list[Corner], tables: dict, family: DesignPoint = FAMILY,
         budget: float = SUPPLY_BUDGET_A) -> DesignPoint:
    """The design point of least capacitor and resistor area, then least current."""
    sized = [point for point, _, _ in search(corners, tables, family, budget) if point is not None]
    if not sized:
        raise SizingError("no candidate meets the sizing rules")
    return min(sized, key=lambda point: (round(area_um2(point)["total"], 3), currents(point)["idd"]))


def step_down(value: float, step: float) -> float:
    """The largest whole number of steps that does not exceed value."""
    count = math.floor(value / step)
    if (count + 1) * step <= value:
        count += 1
    return tidy(count * step)


def tidy(value: float) -> float:
    """The value as the design point file writes it, so that it reads back the same."""
    return float(f"{value:.6g}")


def tables_for(point: DesignPoint) -> dict:
    models = {point.pmos_input.model, point.nmos.model, point.pmos_output.model}
    return {model: load_table(model) for model in sorted(models)}


def write_point(point: DesignPoint, path: Path = POINT,
                writer: str = "python -m elect.sizing.ota3") -> None:
    lines = [
        f"# OTA3 design point, written by {writer}; do not edit",
        f"ib_a = {point.ib:.6g}",
        f"r_ohm = {point.r:.6g}",
        f"cc1_f = {point.cc1:.6g}",
        f"cc2_f = {point.cc2:.6g}",
    ]
    for name, group in (("pmos_input", point.pmos_input), ("nmos", point.nmos),
                        ("pmos_output", point.pmos_output)):
        lines += ["", f"[{name}]", f'model = "{group.model}"', f"finger_um = {group.finger_um:g}",
                  f"l_um = {group.l_um:g}"]
        lines += [f"{device} = {count}" for device, count in group.counts.items()]
    path.write_text("\n".join(lines) + "\n")


def read_point(path: Path = POINT) -> DesignPoint:
    try:
        data = tomllib.loads(path.read_text())
        groups = {}
        for name in ("pmos_input", "nmos", "pmos_output"):
            section = dict(data[name])
            model, finger, length = section.pop("model"), section.pop("finger_um"), section.pop("l_um")
            expected = getattr(FAMILY, name).counts.keys()
            if section.keys() != expected:
                raise ValueError(f"[{name}] gives {', '.join(sorted(section))}, "
                                 f"expected {', '.join(sorted(expected))}")
            for device, count in section.items():
                if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                    raise ValueError(f"{name}.{device} = {count!r} is not a whole count")
            if not isinstance(model, str):
                raise ValueError(f"{name}.model = {model!r} is not a name")
            groups[name] = Group(model, positive(f"{name}.finger_um", finger),
                                 positive(f"{name}.l_um", length), section)
        values = [positive(key, data[key]) for key in ("ib_a", "r_ohm", "cc1_f", "cc2_f")]
        return DesignPoint(*values, **groups)
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the design point {path}: {error!r}") from error


def positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise ValueError(f"{name} = {value!r} is not a positive number")
    return float(value)


def input_range(point: DesignPoint, biases: list[Bias], tables: dict, inp: float) -> list[tuple]:
    """(corner, GBW by (11) in Hz) with INP at inp and MR's gate voltage unchanged."""
    pmos, group = tables[point.pmos_input.model], point.pmos_input
    found = []
    for item in biases:
        gmb = held_gate_gmb(pmos, group, item.corner, item.vgs3, item.vsg_mr, inp)
        found.append((item.corner.name, eq.gain_bandwidth(gmb, point.cc1) / (2 * math.pi)))
    return found


def report(point: DesignPoint, corners: list[Corner], tables: dict) -> str:
    biases = [bias(point, corner, tables) for corner in corners]
    every = [figures(point, item) for item in biases]
    i = currents(point)
    area = area_um2(point)
    lines = [
        f"IB {point.ib * 1e6:.2f} uA, R {point.r / 1e3:.0f} kOhm "
        f"({resistor_length_um(point.r):.0f} um of {RHIGH_WIDTH_UM:g} um rhigh), "
        f"CC1 {point.cc1 * 1e15:.0f} fF, CC2 {point.cc2 * 1e15:.0f} fF",
    ]
    for name, group in (("pmos_input", point.pmos_input), ("nmos", point.nmos),
                        ("pmos_output", point.pmos_output)):
        counts = ", ".join(f"{device.upper()} {count}" for device, count in group.counts.items())
        lines.append(f"{name}: {group.model} {group.finger_um:g} um x {group.l_um:g} um fingers, {counts}")
    lines.append("branch currents from VDD (uA): " + ", ".join(
        f"{name.upper()} {i[name] * 1e6:.2f}" for name in ("mr", "m1", "m2", "m6", "m10", "m8")))
    lines.append(f"supply current {i['idd'] * 1e6:.2f} uA")
    lines.append(f"area: capacitors {area['capacitors']:.0f} um2, resistors {area['resistors']:.0f} um2")
    lines.append("")
    lines.append(f"{'corner':8s} {'VGS3':>5s} {'gmb':>5s} {'gm1':>5s} {'gm3':>5s} {'gm5':>5s} "
                 f"{'gm7':>5s} {'ro1':>5s} {'R':>5s} {'Ad1':>4s} {'A0':>4s} {'GBW':>4s} "
                 f"{'GBWt':>4s} {'z1':>4s} {'zeta':>4s} {'RL':>4s} {'CMRR':>4s} {'noise':>5s} "
                 f"{'Vos':>4s}")
    lines.append(f"{'':8s} {'V':>5s} {'uA/V':>5s} {'uA/V':>5s} {'uA/V':>5s} {'uA/V':>5s} "
                 f"{'uA/V':>5s} {'kOhm':>5s} {'kOhm':>5s} {'':>4s} {'dB':>4s} {'MHz':>4s} "
                 f"{'MHz':>4s} {'MHz':>4s} {'':>4s} {'':>4s} {'dB':>4s} {'nV':>5s} {'mV':>4s}")
    for item, fig in zip(biases, every):
        lines.append(
            f"{item.corner.name:8s} {item.vgs3:5.3f} {item.gmb * 1e6:5.2f} {item.gm1 * 1e6:5.1f} "
            f"{item.gm3 * 1e6:5.1f} {item.gm5 * 1e6:5.1f} {item.gm7 * 1e6:5.1f} "
            f"{item.ro1 / 1e3:5.0f} {fig.r / 1e3:5.0f} {fig.first_stage:4.2f} "
            f"{eq.to_db(fig.dc_gain):4.1f} {fig.gbw_hz / 1e6:4.2f} {fig.gbw_top_hz / 1e6:4.2f} "
            f"{fig.zero_hz / 1e6:4.2f} {fig.damping:4.2f} {fig.resistor_loop:4.2f} {eq.to_db(fig.cmrr):4.1f} "
            f"{math.sqrt(fig.noise) * 1e9:5.0f} {fig.offset * 1e3:4.1f}")
    lines.append(f"GBWt is GBW by (11) with INP at {INPUT_TOP_V:g} V and MR's gate held")
    for inp in (INPUT_TOP_V, 0.8):
        pairs = input_range(point, biases, tables, inp)
        low = min(pairs, key=lambda pair: pair[1])
        lines.append(f"GBW by (11) with INP at {inp:g} V: {low[1] / 1e6:.2f} MHz at {low[0]}, "
                     f"{dict(pairs)['tt'] / 1e6:.2f} MHz at tt")
    broken = judge(point, biases)
    lines.append("hand rules: " + ("all met" if not broken else "; ".join(broken)))
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elect.sizing.ota3")
    parser.add_argument("--check", action="store_true",
                        help="hand figures of the committed design point, without the search")
    parser.add_argument("--budget", type=float, default=SUPPLY_BUDGET_A * 1e6,
                        help=f"supply current budget of the search in uA "
                             f"(default {SUPPLY_BUDGET_A * 1e6:g})")
    args = parser.parse_args(argv)
    if not 0 < args.budget < math.inf:
        parser.error(f"--budget {args.budget:g} must be a positive current")
    corners = read_spec()
    if not args.check:
        tables = tables_for(FAMILY)
        for sized, candidate, reason in search(corners, tables, budget=args.budget * 1e-6):
            label = (f"input L {candidate.pmos_input.l_um:g}, NMOS L {candidate.nmos.l_um:g}, "
                     f"IB {candidate.ib * 1e6:.1f} uA")
            if sized is None:
                print(f"{label}: {reason}")
            else:
                area = area_um2(sized)
                print(f"{label}: R {sized.r / 1e3:.0f} kOhm, CC1 {sized.cc1 * 1e15:.0f} fF, "
                      f"CC2 {sized.cc2 * 1e15:.0f} fF, {area['total']:.0f} um2")
        print()
    point = read_point()
    print(report(point, corners, tables_for(point)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
