"""Follower loop gain and step response of OTA3 over R, CC2 and corners, in ngspice.

Each row of the CSV puts the simulated margin beside the resistor loop and
damping that the sizing in ota3.py computes for the same R and CC2.
"""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from elect.sizing import ota3
from elect.sizing.margins import Reading, crossings, gain_bandwidth, parse_wrdata, phase_margin
from elect.sizing.tables import SimulationError, run_deck

OUT = Path(__file__).resolve().parent / "study.csv"
HEADER = "r_ohm,cc2_f,corner,a0_db,gbw_hz,pm_deg,crossings,ring_mv,resistor_loop,damping"
JOBS = 6

# cap_cmim sidewall, cornerCAP.lib and capacitors_mod.lib (CJSW)
CMIM_EDGE_F_PER_UM = 40e-18

# benches
AC_POINTS_PER_DECADE = 200
AC_START_HZ = 100
AC_STOP_HZ = 1e9
STEP_V = 0.01
STEP_AT_S = 1e-6
STEP_EDGE_S = 10e-9
TRAN_STEP_S = 5e-9
TRAN_STOP_S = 20e-6
RING_FROM_S = 19e-6

# name, group, drain, gate, source, bulk
DEVICES = (
    ("mr", "pmos_input", "IB", "IB", "VDD", "VCM"),
    ("m1", "pmos_input", "O1", "IB", "VDD", "INP"),
    ("m2", "pmos_input", "O2", "IB", "VDD", "INN"),
    ("m3", "nmos", "O1", "G34", "VSS", "VSS"),
    ("m4", "nmos", "O2", "G34", "VSS", "VSS"),
    ("m5", "nmos", "N2", "O2", "VSS", "VSS"),
    ("m6", "pmos_input", "N2", "IB", "VDD", "VCM"),
    ("m7", "nmos", "OUT", "N2", "VSS", "VSS"),
    ("m8", "pmos_output", "OUT", "N10", "VDD", "VDD"),
    ("m9", "nmos", "N10", "O2", "VSS", "VSS"),
    ("m10", "pmos_output", "N10", "N10", "VDD", "VDD"),
)


@dataclass(frozen=True)
class Loop:
    """Follower loop gain, where crossings counts the downward unity crossings."""

    a0_db: float
    gbw: Reading
    pm: Reading
    crossings: int


@dataclass(frozen=True)
class Row:
    r: float
    cc2: float
    corner: str
    loop: Loop
    ring_mv: float
    resistor_loop: float
    damping: float

    def line(self) -> str:
        return ",".join([
            f"{self.r:.6g}", f"{self.cc2:.6g}", self.corner, f"{self.loop.a0_db:.3f}",
            f"{self.loop.gbw.value:.6g}", f"{self.loop.pm.value:.3f}", str(self.loop.crossings),
            f"{self.ring_mv:.4g}", f"{self.resistor_loop:.4f}", f"{self.damping:.4f}"])


def cmim_side_um(capacitance: float) -> float:
    """Side of the square cap_cmim plate whose area and edge give the capacitance."""
    area, edge = ota3.CMIM_F_PER_UM2, 4 * CMIM_EDGE_F_PER_UM
    return (-edge + math.sqrt(edge**2 + 4 * area * capacitance)) / (2 * area)


def netlist(point: ota3.DesignPoint) -> str:
    lines = [".subckt ota3_study INP INN OUT VCM IB VDD VSS"]
    for name, group_name, drain, gate, source, bulk in DEVICES:
        group = getattr(point, group_name)
        lines.append(f"X{name.upper()} {drain} {gate} {source} {bulk} {group.model} "
                     f"w={group.finger_um:g}u l={group.l_um:g}u ng=1 m={group.counts[name]}")

    length = ota3.resistor_length_um(point.r)
    for name, end in (("XR1", "O1"), ("XR2", "O2")):
        lines.append(f"{name} {end} G34 VSS rhigh w={ota3.RHIGH_WIDTH_UM:g}u l={length:.6g}u")

    for name, plus, minus, capacitance in (("XCC1", "OUT", "O1", point.cc1),
                                           ("XCC2", "N2", "OUT", point.cc2)):
        side = cmim_side_um(capacitance)
        lines.append(f"{name} {plus} {minus} cap_cmim w={side:.6g}u l={side:.6g}u")
    lines.append(".ends ota3_study")
    return "\n".join(lines)


def process(corner: ota3.Corner) -> str:
    return corner.name.split("_")[0]


def bench(title: str, point: ota3.DesignPoint, corner: ota3.Corner, inp: str, inn: str) -> list[str]:
    """Title, models, the amplifier as a follower around INP, and its supplies."""
    return [
        f"* OTA3 {title}, {corner.name}, R {point.r:.6g} ohm, CC2 {point.cc2:.6g} F",
        f".lib cornerMOSlv.lib mos_{process(corner)}",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        f".temp {corner.temp:g}",
        "",
        netlist(point),
        "",
        f"VDD vdd 0 {corner.vdd:g}",
        f"VCM vcm 0 {corner.vdd / 2:g}",
        f"IIB ib 0 {point.ib:.6g}",
        inp,
        f"XOTA inp {inn} out vcm ib vdd 0 ota3_study",
        f"CL out 0 {corner.cload:.6g}",

        # Without a guess near the bias the operating point falls back on gmin
        # stepping, whose notes on stderr run_deck takes for a failure.
        f".nodeset v(xota.o1)=0.3 v(xota.o2)=0.3 v(xota.g34)=0.3 v(xota.n2)=0.3 "
        f"v(xota.n10)={corner.vdd - 0.45:g} v(ib)={corner.vdd - 0.3:g} v(out)={corner.vdd / 2:g}",
    ]


def loop_deck(point: ota3.DesignPoint, corner: ota3.Corner) -> str:
    # LF closes the follower at DC only, and CF drives INN from VX for the AC
    lines = bench("follower loop gain", point, corner, f"VINP inp 0 {corner.vdd / 2:g}", "inn")
    lines += [
        "LF out inn 1g",
        "CF inn x 1",
        "VX x 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "let t = -v(out)/v(inn)",
        "wrdata loop.txt t",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def step_deck(point: ota3.DesignPoint, corner: ota3.Corner) -> str:
    low = corner.vdd / 2
    pwl = (f"pwl(0 {low:g} {STEP_AT_S:g} {low:g} {STEP_AT_S + STEP_EDGE_S:g} "
           f"{low + STEP_V:g})")
    lines = bench("follower step", point, corner, f"VINP inp 0 {pwl}", "out")
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {TRAN_STEP_S:g} {TRAN_STOP_S:g}",
        f"meas tran ring_max max v(out) from={RING_FROM_S:g} to={TRAN_STOP_S:g}",
        f"meas tran ring_min min v(out) from={RING_FROM_S:g} to={TRAN_STOP_S:g}",

        # max and min read zero without a word when the window lies past the
        # data, but find reports an error there
        f"meas tran ring_end find v(out) at={TRAN_STOP_S:g}",
        "let ring_mv = 1000 * (ring_max - ring_min)",
        "print ring_mv > step.txt",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def loop_gain(point: ota3.DesignPoint, corner: ota3.Corner):
    text = run_deck(loop_deck(point, corner), "loop.txt")
    try:
        return parse_wrdata(text, f"loop gain at {corner.name}")
    except ValueError as error:
        raise SimulationError(str(error)) from error


def run_loop(point: ota3.DesignPoint, corner: ota3.Corner) -> Loop:
    freq, gain = loop_gain(point, corner)
    down = sum(1 for item in crossings(freq, gain) if item.down)
    return Loop(a0_db=float(20 * math.log10(abs(gain[0]))), gbw=gain_bandwidth(freq, gain),
                pm=phase_margin(freq, gain), crossings=down)


def run_step(point: ota3.DesignPoint, corner: ota3.Corner) -> float:
    text = run_deck(step_deck(point, corner), "step.txt")
    found = re.fullmatch(r"\s*ring_mv\s*=\s*(\S+)\s*", text)
    try:
        ring = float(found.group(1)) if found else math.nan
    except ValueError:
        ring = math.nan
    if not math.isfinite(ring) or ring < 0:
        raise SimulationError(f"cannot read ring_mv at {corner.name} from {text!r}")
    return ring


def study(point: ota3.DesignPoint, resistors, capacitors, corners, jobs: int = JOBS) -> list[Row]:
    tables = ota3.tables_for(point)
    biases = {corner.name: ota3.bias(point, corner, tables) for corner in corners}
    cases = [(r, cc2, corner) for r in resistors for cc2 in capacitors for corner in corners]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = []
        for r, cc2, corner in cases:
            variant = replace(point, r=r, cc2=cc2)
            futures.append((pool.submit(run_loop, variant, corner),
                            pool.submit(run_step, variant, corner)))
        try:
            results = [(loop.result(), step.result()) for loop, step in futures]
        except BaseException:
            for pair in futures:
                for future in pair:
                    future.cancel()
            raise

    rows = []
    for (r, cc2, corner), (loop, ring) in zip(cases, results):
        figures = ota3.figures(replace(point, r=r, cc2=cc2), biases[corner.name])
        rows.append(Row(r, cc2, corner.name, loop, ring, figures.resistor_loop, figures.damping))
    return rows


def summary(rows: list[Row]) -> list[str]:
    lines = []
    for r, cc2 in dict.fromkeys((row.r, row.cc2) for row in rows):
        group = [row for row in rows if (row.r, row.cc2) == (r, cc2)]
        pm = min(group, key=lambda row: row.loop.pm.value)
        gbw = min(group, key=lambda row: row.loop.gbw.value)
        ring = max(group, key=lambda row: row.ring_mv)
        a0 = min(group, key=lambda row: row.loop.a0_db)
        rl = max(group, key=lambda row: row.resistor_loop)
        line = (f"R {r / 1e3:.0f} kOhm, CC2 {cc2 * 1e15:.0f} fF: "
                f"pm {pm.loop.pm.value:.1f} deg ({pm.corner}), "
                f"gbw {gbw.loop.gbw.value / 1e6:.3f} MHz ({gbw.corner}), "
                f"ring {ring.ring_mv:.3g} mV ({ring.corner}), "
                f"a0 {a0.loop.a0_db:.1f} dB ({a0.corner}), "
                f"RL {rl.resistor_loop:.2f} ({rl.corner})")
        unbounded = [row.corner for row in group if row.loop.gbw.at_bound]
        if unbounded:
            line += f", no unity crossing at {', '.join(unbounded)}"
        lines.append(line)
    return lines


def write_rows(rows: list[Row], path: Path, point_path: Path) -> None:
    comment = f"# written by python -m elect.sizing.study from {point_path.name}; do not edit"
    path.write_text("\n".join([comment, HEADER] + [row.line() for row in rows]) + "\n")


def values(text: str) -> list[float]:
    try:
        found = [float(word) for word in text.split(",") if word.strip()]
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from error
    if not found or not all(math.isfinite(value) and value > 0 for value in found):
        raise argparse.ArgumentTypeError(f"{text!r} must hold positive numbers")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elect.sizing.study", description=__doc__)
    parser.add_argument("--point", type=Path, default=ota3.POINT, help="design point TOML")
    parser.add_argument("--r", type=values, help="R values in ohm, comma separated")
    parser.add_argument("--cc2", type=values, help="CC2 values in F, comma separated")
    parser.add_argument("--corners", help="corner names, comma separated (default every corner)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="parallel ngspice runs")
    parser.add_argument("--out", type=Path, default=OUT, help="CSV to write")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    point = ota3.read_point(arguments.point)
    known = ota3.read_spec()
    corners = known
    if arguments.corners:
        names = [name.strip() for name in arguments.corners.split(",") if name.strip()]
        by_name = {corner.name: corner for corner in known}
        unknown = [name for name in names if name not in by_name]
        if unknown or not names:
            parser.error(f"unknown corners {', '.join(unknown)}, expected some of "
                         f"{', '.join(by_name)}")
        corners = [by_name[name] for name in names]

    start = time.monotonic()
    rows = study(point, arguments.r or [point.r], arguments.cc2 or [point.cc2], corners,
                 arguments.jobs)
    write_rows(rows, arguments.out, arguments.point)
    for line in summary(rows):
        print(line)
    print(f"{len(rows)} runs into {arguments.out} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
