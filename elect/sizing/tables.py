"""Sweeps the kit's low-voltage MOSFETs in ngspice and writes the device tables."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from elect.kit import Kit

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES_C = (("", 27), ("_cold", -20), ("_hot", 85))
LENGTHS_UM = {"sg13_lv_nmos": (0.5, 1.0, 2.0, 2.5), "sg13_lv_pmos": (0.5, 1.0, 2.0)}
WIDTHS_UM = {"sg13_lv_nmos": (1.5, 2.0, 4.5), "sg13_lv_pmos": (2.0, 4.5)}
VDS_V = (0.15, 0.3, 0.45, 0.6, 0.75)
VSB_V = {"sg13_lv_nmos": (0.0,), "sg13_lv_pmos": (0.0, 0.2, 0.4)}

VDD_V = 0.8
VGS_STEP_V = 0.002
VGS_POINTS = round(VDD_V / VGS_STEP_V) + 1

# Drain current per finger, 6 points a decade from 10 nA, decade-aligned so
# the last point below 20 uA is 14.68 uA.
ID_GRID_A = tuple(float(f"{10 ** (-8 + step / 6):.4g}") for step in range(20))

LIBRARY = "cornerMOSlv.lib"
HEADER = "corner,temp_c,l_um,w_um,vds_v,vsb_v,id_a,vgs_v,gm_s,gmb_s,gds_s"
OUT = Path(__file__).resolve().parent / "tables"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float


CORNERS = tuple(Corner(f"{process}{suffix}", process, temp)
                for process in PROCESSES for suffix, temp in TEMPERATURES_C)


def corner(name: str) -> Corner:
    for known in CORNERS:
        if known.name == name:
            return known
    raise ValueError(f"unknown corner {name!r}, expected one of {', '.join(c.name for c in CORNERS)}")


@dataclass(frozen=True)
class Sweep:
    model: str
    corner: Corner
    l_um: float
    w_um: float
    vsb_v: float

    @property
    def polarity(self) -> int:
        return -1 if self.model.endswith("pmos") else 1

    @property
    def source_v(self) -> float:
        return VDD_V if self.polarity < 0 else 0.0

    def node(self, magnitude: float) -> str:
        return _volts(self.source_v + self.polarity * magnitude)

    @property
    def device(self) -> str:
        return f"@n.xm1.n{self.model}"


def _volts(value: float) -> str:
    return f"{round(value, 6):g}"


def sweep_deck(sweep: Sweep) -> str:
    device = sweep.device
    vectors = [f"{device}[{name}]" for name in ("ids", "gm", "gmb", "gds")]
    vectors += ["i(vs)", "i(vg)", "i(vb)"]
    step = _volts(sweep.polarity * VGS_STEP_V)
    drain_step = _volts(sweep.polarity * (VDS_V[1] - VDS_V[0]))
    return "\n".join([
        f"* {sweep.model} {sweep.corner.name} l={sweep.l_um:g}u w={sweep.w_um:g}u vsb={sweep.vsb_v:g}",
        f".lib {LIBRARY} mos_{sweep.corner.process}",
        f".temp {sweep.corner.temp_c:g}",
        f"vs s 0 {_volts(sweep.source_v)}",
        f"vg g 0 {sweep.node(0)}",
        f"vd d 0 {sweep.node(VDS_V[0])}",
        f"vb b 0 {sweep.node(sweep.vsb_v)}",
        f"xm1 d g s b {sweep.model} w={sweep.w_um:g}u l={sweep.l_um:g}u ng=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10 reltol=1e-6",
        "save " + " ".join(vectors),
        f"dc vg {sweep.node(0)} {sweep.node(VDD_V)} {step} "
        f"vd {sweep.node(VDS_V[0])} {sweep.node(VDS_V[-1])} {drain_step}",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])


def ngspice_folder() -> Path:
    folder = Kit().root / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise SimulationError(f"the kit has no ngspice setup at {folder / '.spiceinit'}")
    return folder


def run_deck(deck: str, output: str = "sweep.txt") -> str:
    """Runs one deck in a fresh folder and returns the text of its output file."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    kit = ngspice_folder()
    with tempfile.TemporaryDirectory(prefix="elect_ngspice_") as folder:
        run = Path(folder)
        shutil.copy(kit / ".spiceinit", run / ".spiceinit")
        (run / "deck.cir").write_text(deck)

        # HOME points at the run folder so that no user .spiceinit is read.
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", HOME=folder)
        # ngspice bounds each analysis by its own iteration and step counts
        result = subprocess.run([ngspice, "-b", "deck.cir"], cwd=run, env=environment,
                                capture_output=True, text=True)

        complaints = [line for line in result.stderr.splitlines() if line.strip()]
        complaints += [line for line in result.stdout.splitlines()
                       if any(word in line.lower() for word in ("error", "warning", "abort"))]
        if result.returncode != 0 or complaints:
            raise SimulationError(f"ngspice exited with {result.returncode}:\n"
                                  + "\n".join(complaints or result.stdout.splitlines()[-5:])
                                  + f"\ndeck:\n{deck}")
        path = run / output
        if not path.is_file():
            raise SimulationError(f"ngspice wrote no {output} for:\n{deck}")
        return path.read_text()


def read_columns(text: str, names: list[str], rows: int) -> np.ndarray:
    """Parses wrdata output with one sweep column and the named vectors."""
    lines = [line for line in text.splitlines() if line.strip()]
    expected = ["v-sweep"] + names
    if not lines or lines[0].split() != expected:
        raise SimulationError(f"ngspice output header {lines[:1]} is not {expected}")
    if len(lines) - 1 != rows:
        raise SimulationError(f"ngspice wrote {len(lines) - 1} rows, expected {rows}")
    values = np.empty((rows, len(expected)))
    for index, line in enumerate(lines[1:]):
        words = line.split()
        if len(words) != len(expected):
            raise SimulationError(f"cannot read the ngspice output line {line!r}")
        try:
            values[index] = [float(word) for word in words]
        except ValueError as error:
            raise SimulationError(f"cannot read the ngspice output line {line!r}") from error
    if not np.all(np.isfinite(values)):
        raise SimulationError("ngspice output holds a value that is not finite")
    return values


def run_sweep(sweep: Sweep) -> dict:
    """Operating points on the current grid, as {vds: [(id, vgs, gm, gmb, gds), ...]}."""
    names = [f"{sweep.device}[{name}]" for name in ("ids", "gm", "gmb", "gds")]
    names += ["i(vs)", "i(vg)", "i(vb)"]
    values = read_columns(run_deck(sweep_deck(sweep)), names, VGS_POINTS * len(VDS_V))

    vgs = np.arange(VGS_POINTS) * VGS_STEP_V
    found = {}
    for block, vds in enumerate(VDS_V):
        where = (f"{sweep.model} {sweep.corner.name} l={sweep.l_um:g} w={sweep.w_um:g} "
                 f"vsb={sweep.vsb_v:g} vds={vds:g}")
        part = values[block * VGS_POINTS:(block + 1) * VGS_POINTS]
        gate = sweep.polarity * (part[:, 0] - sweep.source_v)
        if np.max(np.abs(gate - vgs)) > 1e-6:
            raise SimulationError(f"{where}: the gate sweep does not follow the expected steps")
        ids, gm, gmb, gds, source, gate_current, body = part[:, 1:].T
        if np.any(ids <= 0) or np.any(np.diff(ids) <= 0):
            raise SimulationError(f"{where}: ids is not positive and rising with vgs")
        for name, column in (("gm", gm), ("gmb", gmb), ("gds", gds)):
            if np.any(column <= 0):
                raise SimulationError(f"{where}: {name} is not positive over the sweep")

        # The source terminal also carries its own junction current. The body
        # current bounds it only while the drain junction is off, and with
        # the drain near VSS and the body forward biased the two junction
        # currents cancel in the body, so 100 pA is allowed on top. Only the
        # part of the sweep that reaches the table is checked. The tight
        # reltol sharpens this check alone, because every node is held by a
        # source and the operating point values do not depend on it.
        mismatch = np.abs(np.abs(source) - ids)
        allowed = 1e-4 * ids + np.abs(body) + np.abs(gate_current) + 1e-10
        tabled = ids >= ID_GRID_A[0] / 2
        if np.any((mismatch > allowed) & tabled):
            worst = int(np.argmax(np.where(tabled, mismatch - allowed, -np.inf)))
            raise SimulationError(f"{where}: ids {ids[worst]:.4e} does not match the source "
                                  f"current {source[worst]:.4e} at vgs={vgs[worst]:g}")

        log_id = np.log(ids)
        points = []
        for target in ID_GRID_A:
            if not ids[0] <= target <= ids[-1]:
                continue
            x = math.log(target)
            points.append((target,
                           float(np.interp(x, log_id, vgs)),
                           math.exp(np.interp(x, log_id, np.log(gm))),
                           math.exp(np.interp(x, log_id, np.log(gmb))),
                           math.exp(np.interp(x, log_id, np.log(gds)))))
        found[vds] = points
    return found


def _number(value: float) -> str:
    return f"{value:.5g}"


def table_lines(model: str, corners, lengths, widths, results: dict) -> list[str]:
    lines = []
    for known in corners:
        for length in lengths:
            for width in widths:
                for vds in VDS_V:
                    for vsb in VSB_V[model]:
                        points = results[Sweep(model, known, length, width, vsb)][vds]
                        for id_a, vgs, gm, gmb, gds in points:
                            fields = [known.name, f"{known.temp_c:g}", f"{length:g}", f"{width:g}",
                                      f"{vds:g}", f"{vsb:g}", f"{id_a:.4g}",
                                      _number(vgs), _number(gm), _number(gmb), _number(gds)]
                            lines.append(",".join(fields))
    return lines


def generate(out: Path = OUT, jobs: int | None = None, models=MODELS, corners=None,
             lengths=None, widths=None) -> list[Path]:
    chosen = CORNERS if corners is None else tuple(corner(name) for name in corners)
    swept = {model: LENGTHS_UM[model] if lengths is None else lengths for model in models}
    sweeps = [Sweep(model, known, length, width, vsb)
              for model in models
              for known in chosen
              for length in swept[model]
              for width in (WIDTHS_UM[model] if widths is None else widths)
              for vsb in VSB_V[model]]
    ngspice_folder()

    results = {}
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        futures = {sweep: pool.submit(run_sweep, sweep) for sweep in sweeps}
        try:
            for sweep, future in futures.items():
                results[sweep] = future.result()
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for model in models:
        lines = table_lines(model, chosen, swept[model],
                            WIDTHS_UM[model] if widths is None else widths, results)
        path = out / f"{model}.csv"
        comment = f"# written by python -m elect.sizing.tables from ihp-sg13g2 {LIBRARY}; do not edit"
        path.write_text("\n".join([comment, HEADER] + lines) + "\n")
        written.append(path)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m elect.sizing.tables", description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the CSV files")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = time.monotonic()
    for path in generate(arguments.out, arguments.jobs):
        rows = path.read_text().count("\n") - 2
        print(f"{path}: {rows} rows, {path.stat().st_size} bytes")
    print(f"done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
