"""Follower loop gain and step response of the OTA3 block netlist in ngspice, over R, CC2,
INP levels and corners.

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

from elect.blocks import Ota3
from elect.blocks.ota3 import PORTS
from elect.sizing import ota3
from elect.sizing.margins import Reading, crossings, gain_bandwidth, parse_wrdata, phase_margin
from elect.sizing.tables import VDD_V, SimulationError, run_deck

OUT = Path(__file__).resolve().parent / "study.csv"
HEADER = "r_ohm,cc2_f,inp_v,corner,a0_db,gbw_hz,pm_deg,crossings,ring_mv,resistor_loop,damping"
JOBS = 6
SUBCIRCUIT = "ota3_study"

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
    inp: float
    corner: str
    loop: Loop
    ring_mv: float
    resistor_loop: float
    damping: float

    def line(self) -> str:
        return ",".join([
            f"{self.r:.6g}", f"{self.cc2:.6g}", f"{self.inp:.6g}", self.corner,
            f"{self.loop.a0_db:.3f}", f"{self.loop.gbw.value:.6g}", f"{self.loop.pm.value:.3f}",
            str(self.loop.crossings), f"{self.ring_mv:.4g}", f"{self.resistor_loop:.4f}",
            f"{self.damping:.4f}"])


def netlist(point: ota3.DesignPoint, node_caps: tuple = (), wiring: tuple = ()) -> str:
    """The block netlist under the name the benches instantiate, with any added
    capacitors and wiring capacitors inside its top subcircuit."""
    text = Ota3(point, name=SUBCIRCUIT, unit_um=ota3.CAPACITOR_STEP_UM).netlist()
    if not node_caps and not wiring:
        return text
    head, tail = text.rsplit(".ends", 1)
    added = "".join(f"CADDED{index} {net} VSS {farad:.6g}\n"
                    for index, (net, farad) in enumerate(node_caps))
    added += "".join(f"CWIRE{index} {first} {second} {farad:.6g}\n"
                     for index, (first, second, farad) in enumerate(wiring))
    return head + added + ".ends" + tail


def process(corner: ota3.Corner) -> str:
    return corner.name.split("_")[0]


def input_level(corner: ota3.Corner, inp: float | None) -> float:
    """INP in V, VCM when inp is None."""
    level = corner.vdd / 2 if inp is None else inp
    if not (math.isfinite(level) and 0 < level and level + STEP_V <= corner.vdd + 1e-12):
        raise ValueError(f"INP of {level!r} V at {corner.name} must lie above 0 V and leave "
                         f"room under VDD for the {STEP_V * 1e3:g} mV step, so at most "
                         f"{corner.vdd - STEP_V:g} V")
    return level


def nodeset(corner: ota3.Corner, level: float, bias: ota3.Bias | None) -> str:
    """Starting guesses for the operating point, from the hand bias where there is one.

    Without a guess near the bias the operating point falls back on gmin
    stepping, whose notes on stderr run_deck takes for a failure. The fixed
    guesses did so at ss_cold with IB at 3 uA and INP at 0.6 V. The hand bias
    also settles closer to a run at tight tolerances, within 0.01 % in GBW
    where the fixed guesses were up to 0.9 % off.
    """
    first = 0.3 if bias is None else bias.vgs3
    gate = corner.vdd - (0.3 if bias is None else bias.vsg_mr)
    return (f".nodeset v(xota.o1)={first:.4g} v(xota.o2)={first:.4g} v(xota.g34)={first:.4g} "
            f"v(xota.n2)={first:.4g} v(xota.n10)={corner.vdd - 0.45:g} v(ib)={gate:.4g} "
            f"v(out)={level:g}")


@dataclass(frozen=True)
class Passives:
    """Corner sections of rhigh (cornerRES.lib) and cap_cmim (cornerCAP.lib), capacitors
    to VSS added at inner nets of the block, as (net, farad) pairs, and the wiring of a
    layout as (net, net, farad) rows between any nets of the block."""

    res: str = "typ"
    cap: str = "typ"
    node_caps: tuple = ()
    wiring: tuple = ()

    def __post_init__(self):
        for name, value in (("res", self.res), ("cap", self.cap)):
            if value not in PASSIVE_CORNERS:
                raise ValueError(f"{name} = {value!r}, expected one of {', '.join(PASSIVE_CORNERS)}")
        for net, farad in self.node_caps:
            if net not in INNER_NETS or not (math.isfinite(farad) and farad > 0):
                raise ValueError(f"node_caps: {net} = {farad!r} F, expected a positive capacitance "
                                 f"at one of {', '.join(INNER_NETS)}")
        for first, second, farad in self.wiring:
            if (first not in BLOCK_NETS or second not in BLOCK_NETS or first == second
                    or not (math.isfinite(farad) and farad >= 0)):
                raise ValueError(f"wiring: {first} to {second} = {farad!r} F, expected a capacitance "
                                 f"between two of {', '.join(BLOCK_NETS)}")


PASSIVE_CORNERS = ("typ", "bcs", "wcs")
INNER_NETS = ("O1", "O2", "G34", "N2", "N10")
BLOCK_NETS = PORTS + INNER_NETS
TYPICAL = Passives()


def bench(title: str, point: ota3.DesignPoint, corner: ota3.Corner, level: float, inp: str,
          inn: str, bias: ota3.Bias | None, passives: Passives = TYPICAL) -> list[str]:
    """Title, models, the amplifier as a follower around INP, and its supplies."""
    return [
        f"* OTA3 {title}, {corner.name}, INP {level:g} V, R {point.r:.6g} ohm, "
        f"CC2 {point.cc2:.6g} F, res_{passives.res}, cap_{passives.cap}",
        f".lib cornerMOSlv.lib mos_{process(corner)}",
        f".lib cornerRES.lib res_{passives.res}",
        f".lib cornerCAP.lib cap_{passives.cap}",
        f".temp {corner.temp:g}",
        "",
        netlist(point, passives.node_caps, passives.wiring),
        "",
        f"VDD vdd 0 {corner.vdd:g}",
        f"VCM vcm 0 {corner.vdd / 2:g}",
        f"IIB ib 0 {point.ib:.6g}",
        inp,
        f"XOTA inp {inn} out vcm ib vdd 0 {SUBCIRCUIT}",
        f"CL out 0 {corner.cload:.6g}",
        nodeset(corner, level, bias),
    ]


def loop_deck(point: ota3.DesignPoint, corner: ota3.Corner, inp: float | None = None,
              bias: ota3.Bias | None = None, passives: Passives = TYPICAL) -> str:
    # LF closes the follower at DC only, and CF drives INN from VX for the AC
    level = input_level(corner, inp)
    lines = bench("follower loop gain", point, corner, level, f"VINP inp 0 {level:g}", "inn",
                  bias, passives)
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


def step_deck(point: ota3.DesignPoint, corner: ota3.Corner, inp: float | None = None,
              bias: ota3.Bias | None = None, passives: Passives = TYPICAL) -> str:
    low = input_level(corner, inp)
    pwl = (f"pwl(0 {low:g} {STEP_AT_S:g} {low:g} {STEP_AT_S + STEP_EDGE_S:g} "
           f"{low + STEP_V:g})")
    lines = bench("follower step", point, corner, low, f"VINP inp 0 {pwl}", "out", bias,
                  passives)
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


def loop_gain(point: ota3.DesignPoint, corner: ota3.Corner, inp: float | None = None,
              bias: ota3.Bias | None = None, passives: Passives = TYPICAL):
    text = run_deck(loop_deck(point, corner, inp, bias, passives), "loop.txt")
    try:
        return parse_wrdata(text, f"loop gain at {corner.name}")
    except ValueError as error:
        raise SimulationError(str(error)) from error


def run_loop(point: ota3.DesignPoint, corner: ota3.Corner, inp: float | None = None,
             bias: ota3.Bias | None = None, passives: Passives = TYPICAL) -> Loop:
    freq, gain = loop_gain(point, corner, inp, bias, passives)
    down = sum(1 for item in crossings(freq, gain) if item.down)
    return Loop(a0_db=float(20 * math.log10(abs(gain[0]))), gbw=gain_bandwidth(freq, gain),
                pm=phase_margin(freq, gain), crossings=down)


def run_step(point: ota3.DesignPoint, corner: ota3.Corner, inp: float | None = None,
             bias: ota3.Bias | None = None, passives: Passives = TYPICAL) -> float:
    text = run_deck(step_deck(point, corner, inp, bias, passives), "step.txt")
    found = re.fullmatch(r"\s*ring_mv\s*=\s*(\S+)\s*", text)
    try:
        ring = float(found.group(1)) if found else math.nan
    except ValueError:
        ring = math.nan
    if not math.isfinite(ring) or ring < 0:
        raise SimulationError(f"cannot read ring_mv at {corner.name} from {text!r}")
    return ring


def seed_bias(point: ota3.DesignPoint, corner: ota3.Corner, tables: dict) -> ota3.Bias:
    """The hand bias that seeds a run's operating point, read at the supply of the tables
    whatever the corner's, because the tables hold only that supply's VCM."""
    return ota3.bias(point, replace(corner, vdd=VDD_V), tables)


def study(point: ota3.DesignPoint, resistors, capacitors, corners, jobs: int = JOBS,
          levels=(None,), passives: Passives = TYPICAL) -> list[Row]:
    """One row for every INP level, R, CC2 and corner, where a level of None is VCM.

    The resistor loop and damping are the sizing's figures at VCM, whatever the level
    and the passives.
    """
    tables = ota3.tables_for(point)
    biases = {corner.name: seed_bias(point, corner, tables) for corner in corners}
    cases = [(input_level(corner, inp), r, cc2, corner) for inp in levels for r in resistors
             for cc2 in capacitors for corner in corners]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = []
        for level, r, cc2, corner in cases:
            variant = replace(point, r=r, cc2=cc2)
            seed = biases[corner.name]
            futures.append((pool.submit(run_loop, variant, corner, level, seed, passives),
                            pool.submit(run_step, variant, corner, level, seed, passives)))
        try:
            results = [(loop.result(), step.result()) for loop, step in futures]
        except BaseException:
            for pair in futures:
                for future in pair:
                    future.cancel()
            raise

    rows = []
    for (level, r, cc2, corner), (loop, ring) in zip(cases, results):
        figures = ota3.figures(replace(point, r=r, cc2=cc2), biases[corner.name])
        rows.append(Row(r, cc2, level, corner.name, loop, ring, figures.resistor_loop,
                        figures.damping))
    return rows


def summary(rows: list[Row]) -> list[str]:
    lines = []
    for inp, r, cc2 in dict.fromkeys((row.inp, row.r, row.cc2) for row in rows):
        group = [row for row in rows if (row.inp, row.r, row.cc2) == (inp, r, cc2)]
        pm = min(group, key=lambda row: row.loop.pm.value)
        gbw = min(group, key=lambda row: row.loop.gbw.value)
        ring = max(group, key=lambda row: row.ring_mv)
        a0 = min(group, key=lambda row: row.loop.a0_db)
        rl = max(group, key=lambda row: row.resistor_loop)
        line = (f"INP {inp:g} V, R {r / 1e3:.0f} kOhm, CC2 {cc2 * 1e15:.0f} fF: "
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


def write_rows(rows: list[Row], path: Path, point_path: Path, note: str = "") -> None:
    comment = f"# written by python -m elect.sizing.study from {point_path.name}{note}; do not edit"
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
    parser.add_argument("--inp", type=values,
                        help="INP levels of the follower in V, comma separated (default VCM)")
    parser.add_argument("--res", choices=PASSIVE_CORNERS, default="typ",
                        help="rhigh corner section (default typ)")
    parser.add_argument("--cap", choices=PASSIVE_CORNERS, default="typ",
                        help="cap_cmim corner section (default typ)")
    parser.add_argument("--vdd", type=float, help="supply in V in place of each corner's")
    parser.add_argument("--node-cap", action="append", default=[], metavar="NET=F",
                        help="a capacitor from an inner net to VSS, such as G34=30e-15")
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
    if arguments.vdd is not None:
        if not (math.isfinite(arguments.vdd) and 0 < arguments.vdd):
            parser.error(f"--vdd {arguments.vdd:g} must be a positive supply")
        corners = [replace(corner, vdd=arguments.vdd) for corner in corners]
    levels = arguments.inp or [None]
    for corner in corners:
        for inp in levels:
            try:
                input_level(corner, inp)
            except ValueError as error:
                parser.error(f"--inp: {error}")

    start = time.monotonic()
    try:
        added = tuple((text.split("=")[0], float(text.split("=")[1])) for text in arguments.node_cap)
        passives = Passives(arguments.res, arguments.cap, added)
    except (IndexError, ValueError) as error:
        parser.error(f"--node-cap: {error}")
    rows = study(point, arguments.r or [point.r], arguments.cc2 or [point.cc2], corners,
                 arguments.jobs, levels, passives)
    note = f" at res_{passives.res}, cap_{passives.cap}"
    note += "".join(f", {net} + {farad:g} F" for net, farad in passives.node_caps)
    if arguments.vdd is not None:
        note += f", VDD {arguments.vdd:g} V"
    write_rows(rows, arguments.out, arguments.point, note)
    for line in summary(rows):
        print(line)
    print(f"{len(rows)} runs into {arguments.out} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
