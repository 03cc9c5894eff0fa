"""R, CC1 and CC2 of OTA3 from ngspice runs of the block netlist at the crossings of the
passive corners, where the hand rules of ota3.py do not track the follower's margin.

``python -m elect.sizing.window`` sizes each family of FAMILIES, prints what it found
and writes the smallest point into ``elect/sizing/ota3.toml``. With ``--hand 40`` it runs
the same cases on the points that the hand rules pass within 40 uA, and writes nothing.
"""

import argparse
import functools
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from elect.blocks.ota3 import capacitor_units
from elect.primitives.capacitor_array import unit_farad
from elect.parasitics import read_couplings
from elect.sizing import ota3, study
from elect.sizing.margins import parse_wrdata
from elect.sizing.study import Passives
from elect.sizing.tables import PROCESSES, TEMPERATURES_C, SimulationError, run_deck

JOBS = 8

# Floors that leave room for the mismatch of a die at its worst crossing: three sigma of
# 200 samples for the margin and the GBW, and for the gain the deepest sample of its long
# low tail (doc/ota3_sizing.rst).
GAIN_FLOOR_DB = 56.2
MARGIN_FLOOR_DEG = 49.0
GBW_FLOOR_HZ = 1.07e6

# Capacitance between the block's nets, from the extracted netlist of the last layout,
# added to every follower run. It takes margin from O2 when hot, while its 5 fF from
# G34 to O2, which bypasses R2, damps the resistor loop when cold (doc/ota3_sizing.rst).
# The DC gain does not move with capacitance.
WIRING = Path(__file__).resolve().parent / "ota3_wiring.csv"

# the crossings that bound the window, each (process, temperature, VDD, res, cap, INP above VCM)
GAIN_CASES = tuple((process, 85.0, 0.76, "bcs", "bcs", 0.15) for process in PROCESSES)
LOOP_CASES = tuple((process, -20.0, 0.84, "wcs", "bcs", 0.0) for process in PROCESSES) + tuple(
    (process, 85.0, vdd, res, "bcs", 0.0) for process in ("ss", "sf") for vdd in (0.76, 0.84)
    for res in ("bcs", "typ"))
GBW_CASES = (("ss", 85.0, 0.76, "bcs", "wcs", 0.15), ("ss", -20.0, 0.76, "bcs", "wcs", 0.15))

R_START_OHM = 600e3
R_MAX_OHM = 1.5e6
CC1_UNITS = range(14, 33)
CC2_UNITS = range(10, 49)

# families searched, each the committed family with these changes, where output is the
# unit count of M7 and of M8
FAMILIES = tuple(
    {"ib": 3e-6, "input_l_um": 1.0, "nmos_finger_um": 1.5, "nmos_l_um": nmos_l, "output": output}
    for output in (4, 6) for nmos_l in (2.0, 2.5, 3.0)) + tuple(
    {"ib": ib, "input_l_um": 1.0, "nmos_finger_um": 1.5, "nmos_l_um": 2.5, "output": 6}
    for ib in (2.5e-6, 3.5e-6))


@dataclass(frozen=True)
class Case:
    process: str
    temp: float
    vdd: float
    res: str
    cap: str
    above: float

    @property
    def name(self) -> str:
        return (f"{self.process} {self.temp:g} C {self.vdd:g} V res_{self.res} cap_{self.cap} "
                f"INP +{self.above:g} V")


@dataclass(frozen=True)
class Window:
    """Simulated figures of one point, each the worst over its cases, with the case."""

    gain_db: tuple
    margin_deg: tuple
    crossings: int
    gbw_hz: tuple

    def misses(self) -> list[str]:
        found = []
        if self.gain_db[0] < GAIN_FLOOR_DB:
            found.append(f"DC gain {self.gain_db[0]:.2f} dB at {self.gain_db[1]}, under "
                         f"{GAIN_FLOOR_DB:g} dB")
        if self.margin_deg[0] < MARGIN_FLOOR_DEG or self.crossings > 1:
            found.append(f"phase margin {self.margin_deg[0]:.1f} deg at {self.margin_deg[1]} with "
                         f"up to {self.crossings} unity crossings, floor {MARGIN_FLOOR_DEG:g} deg "
                         f"and one crossing")
        if self.gbw_hz[0] < GBW_FLOOR_HZ:
            found.append(f"GBW {self.gbw_hz[0] / 1e6:.3f} MHz at {self.gbw_hz[1]}, under "
                         f"{GBW_FLOOR_HZ / 1e6:g} MHz")
        return found


def cases(rows) -> list[Case]:
    return [Case(*row) for row in rows]


@functools.cache
def spec_corners() -> dict:
    return {corner.name: corner for corner in ota3.read_spec()}


def corner_of(case: Case) -> ota3.Corner:
    """The specification's corner of the case's process and temperature, at its supply."""
    suffix = {float(temp): suffix for suffix, temp in TEMPERATURES_C}[case.temp]
    return replace(spec_corners()[case.process + suffix], vdd=case.vdd)


def seed(point: ota3.DesignPoint, case: Case, tables: dict) -> ota3.Bias:
    """The hand bias of the point with each length taken as the nearest in the tables,
    which only gives the operating point its first guess."""
    return study.seed_bias(tabled(point, tables), corner_of(case), tables)


def tabled(point: ota3.DesignPoint, tables: dict) -> ota3.DesignPoint:
    groups = {}
    for name in ("pmos_input", "nmos", "pmos_output"):
        group = getattr(point, name)
        lengths = tables[group.model].lengths()
        groups[name] = replace(group, l_um=min(lengths, key=lambda length: abs(length - group.l_um)))
    return replace(point, **groups)


@functools.cache
def wiring() -> tuple:
    return read_couplings(WIRING)


def gain_deck(point: ota3.DesignPoint, case: Case, bias: ota3.Bias) -> str:
    # LF closes the loop at DC only, and CF holds INN for the AC on INP
    corner = corner_of(case)
    level = case.vdd / 2 + case.above
    lines = study.bench("open-loop gain from INP", point, corner, level,
                        f"VINP inp 0 dc {level:g} ac 1", "inn", bias, Passives(case.res, case.cap))
    lines += [
        "LF out inn 1g",
        "CF inn x 1",
        "VX x 0 0",
        ".control",
        "set num_threads=1",
        "ac dec 10 1 10",
        "let gain = v(out) / v(inp)",
        "wrdata gain.txt gain",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_gain(point: ota3.DesignPoint, case: Case, bias: ota3.Bias) -> float:
    text = run_deck(gain_deck(point, case, bias), "gain.txt")
    try:
        _, gain = parse_wrdata(text, f"gain at {case.name}")
    except ValueError as error:
        raise SimulationError(str(error)) from error
    return float(20 * math.log10(abs(gain[0])))


def run_loop(point: ota3.DesignPoint, case: Case, bias: ota3.Bias) -> study.Loop:
    return study.run_loop(point, corner_of(case), case.vdd / 2 + case.above, bias,
                          Passives(case.res, case.cap, wiring=wiring()))


def evaluate(point: ota3.DesignPoint, tables: dict, pool: ThreadPoolExecutor,
             gain: bool = True, gbw: bool = True) -> Window:
    """The window's figures, leaving out the gain or the GBW cases when asked, which then
    read as infinite."""
    gains = cases(GAIN_CASES) if gain else []
    loops, gbws = cases(LOOP_CASES), cases(GBW_CASES) if gbw else []
    jobs = ([pool.submit(run_gain, point, case, seed(point, case, tables)) for case in gains]
            + [pool.submit(run_loop, point, case, seed(point, case, tables))
               for case in loops + gbws])
    results = [job.result() for job in jobs]
    found_gain, found_loop = results[:len(gains)], results[len(gains):]
    least_gain = min(zip(found_gain, (case.name for case in gains)), default=(math.inf, ""))
    loop_results = list(zip(found_loop[:len(loops)], loops))
    worst = min(loop_results, key=lambda pair: pair[0].pm.value)
    slowest = min(((loop.gbw.value, case.name) for loop, case in zip(found_loop[len(loops):], gbws)),
                  default=(math.inf, ""))
    return Window(least_gain, (worst[0].pm.value, worst[1].name),
                  max(loop.crossings for loop, _ in loop_results), slowest)


def with_units(point: ota3.DesignPoint, cc1_units: int, cc2_units: int) -> ota3.DesignPoint:
    unit = unit_farad(ota3.CAPACITOR_STEP_UM, ota3.CAPACITOR_STEP_UM)
    return replace(point, cc1=ota3.tidy(cc1_units * unit), cc2=ota3.tidy(cc2_units * unit))


def family(changes: dict) -> ota3.DesignPoint:
    base = ota3.FAMILY
    nmos = replace(base.nmos, finger_um=changes["nmos_finger_um"], l_um=changes["nmos_l_um"],
                   counts=base.nmos.counts | {"m7": changes["output"]})
    output = replace(base.pmos_output, counts=base.pmos_output.counts | {"m8": changes["output"]})
    return replace(base, ib=changes["ib"], nmos=nmos, pmos_output=output,
                   pmos_input=replace(base.pmos_input, l_um=changes["input_l_um"]))


def size_family(changes: dict, log=print, jobs: int = JOBS) -> tuple:
    """(point, window) of least capacitor units for one family, or (None, reason)."""
    start = family(changes)
    tables = ota3.tables_for(start)
    with ThreadPoolExecutor(max_workers=jobs) as pool:

        # the least R, in the hand search's steps, that holds the gain floor
        r = R_START_OHM
        while True:
            point = with_units(replace(start, r=r), CC1_UNITS[-1], CC2_UNITS[-1])
            found = evaluate(point, tables, pool, gbw=False)
            if found.gain_db[0] >= GAIN_FLOOR_DB:
                break
            r += ota3.R_STEP_OHM
            if r > R_MAX_OHM:
                return None, f"no R up to {R_MAX_OHM / 1e6:g} MOhm holds {GAIN_FLOOR_DB:g} dB"
        log(f"  R {r / 1e3:.0f} kOhm: DC gain {found.gain_db[0]:.2f} dB at {found.gain_db[1]}")

        # for each CC1, the least CC2 that holds the margin, by bisection over whole units
        best = None
        for cc1 in CC1_UNITS:
            low, high = CC2_UNITS[0], CC2_UNITS[-1]
            if best is not None:
                # only a smaller total can win
                high = min(high, best[1] - cc1 - 1)
                if high < low:
                    break
            top = evaluate(with_units(replace(start, r=r), cc1, high), tables, pool, gain=False,
                           gbw=False)
            if not margin_holds(top):
                continue
            while low < high:
                middle = (low + high) // 2
                if margin_holds(evaluate(with_units(replace(start, r=r), cc1, middle), tables,
                                         pool, gain=False, gbw=False)):
                    high = middle
                else:
                    low = middle + 1
            point = with_units(replace(start, r=r), cc1, high)
            window = evaluate(point, tables, pool)
            log(f"  CC1 {cc1} units, CC2 {high} units: " + ("; ".join(window.misses()) or
                f"PM {window.margin_deg[0]:.1f} deg, GBW {window.gbw_hz[0] / 1e6:.3f} MHz"))
            if window.misses():
                continue
            if best is None or cc1 + high < best[1]:
                best = (point, cc1 + high, window)
        if best is None:
            return None, "no CC1 and CC2 hold both the margin and the GBW floors"
        return best[0], best[2]


def hand_points(budget: float, jobs: int = JOBS, log=print) -> int:
    """Runs the window's cases on every point that the hand rules of ota3.py pass within
    budget (A), and returns how many of them hold the window."""
    corners = ota3.read_spec()
    held = 0
    found = [(point, candidate) for point, candidate, _ in
             ota3.search(corners, ota3.tables_for(ota3.FAMILY), budget=budget) if point is not None]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for point, candidate in found:
            window = evaluate(point, ota3.tables_for(point), pool)
            misses = window.misses()
            held += not misses
            log(f"IB {point.ib * 1e6:.1f} uA, input L {point.pmos_input.l_um:g} um, NMOS L "
                f"{point.nmos.l_um:g} um, R {point.r / 1e3:.0f} kOhm, CC1 {point.cc1 * 1e15:.0f} fF, "
                f"CC2 {point.cc2 * 1e15:.0f} fF: " + ("; ".join(misses) or
                f"holds, PM {window.margin_deg[0]:.1f} deg, GBW {window.gbw_hz[0] / 1e6:.3f} MHz"),
                flush=True)
    log(f"{held} of {len(found)} points of the hand rules hold the window")
    return held


def margin_holds(window: Window) -> bool:
    return window.margin_deg[0] >= MARGIN_FLOOR_DEG and window.crossings <= 1


def committed_family(point: ota3.DesignPoint) -> dict:
    return {"ib": point.ib, "input_l_um": point.pmos_input.l_um, "nmos_finger_um": point.nmos.finger_um,
            "nmos_l_um": point.nmos.l_um, "output": point.nmos.counts["m7"]}


def changed_family(text: str, point: ota3.DesignPoint) -> dict:
    """The committed point's family with the changes of 'key=value,...'."""
    changes = committed_family(point)
    for item in text.split(","):
        key, equals, value = item.partition("=")
        key = key.strip()
        if not equals or key not in changes:
            raise ValueError(f"{item!r} is not one of {', '.join(changes)} = value")
        try:
            number = int(value) if key == "output" else float(value)
        except ValueError:
            raise ValueError(f"{key} = {value!r} is not a number") from None
        if not 0 < number < math.inf:
            raise ValueError(f"{key} = {value!r} is not positive")
        changes[key] = number
    return changes


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elect.sizing.window", description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help="parallel ngspice runs")
    chosen = parser.add_mutually_exclusive_group()
    chosen.add_argument("--committed", action="store_true",
                        help="size only the family of the committed point, and write nothing")
    chosen.add_argument("--family", metavar="KEY=VALUE,...",
                        help="size the committed point's family with these changes of "
                             "ib, input_l_um, nmos_finger_um, nmos_l_um or output, and write nothing")
    chosen.add_argument("--hand", type=float, metavar="UA",
                        help="run the window's cases on the points that the hand rules pass "
                             "within this supply budget in uA, and write nothing")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if arguments.hand is not None:
        if not 0 < arguments.hand < math.inf:
            parser.error(f"--hand {arguments.hand:g} must be a positive current")
        hand_points(arguments.hand * 1e-6, arguments.jobs)
        return 0

    start = time.monotonic()
    families = FAMILIES
    if arguments.committed:
        families = (committed_family(ota3.read_point()),)
    if arguments.family is not None:
        try:
            families = (changed_family(arguments.family, ota3.read_point()),)
        except ValueError as error:
            parser.error(f"--family: {error}")
    sized = []
    for changes in families:
        label = (f"IB {changes['ib'] * 1e6:.1f} uA, input L {changes['input_l_um']:g} um, "
                 f"NMOS finger {changes['nmos_finger_um']:g} by {changes['nmos_l_um']:g} um, "
                 f"M7 and M8 {changes['output']} units")
        print(label, flush=True)
        point, found = size_family(changes, jobs=arguments.jobs)
        if point is None:
            print(f"  {found}")
            continue
        units = sum(capacitor_units(value, ota3.CAPACITOR_STEP_UM) for value in (point.cc1, point.cc2))
        print(f"  sized: R {point.r / 1e3:.0f} kOhm, CC1 {point.cc1 * 1e15:.0f} fF, CC2 "
              f"{point.cc2 * 1e15:.0f} fF, {units} units, supply "
              f"{ota3.currents(point)['idd'] * 1e6:.1f} uA", flush=True)
        sized.append((units, ota3.currents(point)["idd"], point))
    print(f"done in {time.monotonic() - start:.0f} s")
    if not sized:
        print("no family holds the window")
        return 1
    units, _, point = min(sized, key=lambda item: item[:2])
    if arguments.family is not None:
        return 0
    if arguments.committed:
        return 0 if point == ota3.read_point() else 1
    ota3.write_point(point, writer="python -m elect.sizing.window")
    print(f"wrote {ota3.POINT.relative_to(ota3.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
