"""Runs one OTA3 testbench deck through ngspice at one process corner and temperature."""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from elect import post
from elect.kit import Kit
from elect.sizing.tables import ngspice_folder

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells" / "ota3.spice"

# the parameters that sign-off gives every bench
PARAMS = {"vdd": 0.8, "cload": 1e-11, "icmr_span": 0.4}

FIGURE = re.compile(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*")
ERROR = re.compile(r"\berror\b", re.I)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    """The name = value figures of stdout and of elect.post, and the text of each output file."""

    figures: dict
    files: dict


def bench_text(name: str) -> str:
    return (BENCHES / f"{name}.sp").read_text()


def figures(stdout: str) -> dict:
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.fullmatch(line)
        if match is None:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"cannot read {line.strip()!r} as a figure") from None
        if not math.isfinite(value):
            raise BenchError(f"{line.strip()!r} is not a finite figure")
        found[match.group(1)] = value
    return found


def deck(bench: str, netlist: Path, process: str, temp: float, params: dict, extra: str = "",
         res: str = "typ", cap: str = "typ") -> str:
    models = ngspice_folder() / "models"
    values = ".param " + " ".join(f"{name}={value:g}" for name, value in params.items())
    body = bench.rstrip().splitlines()
    if body and body[-1].strip().lower() == ".end":
        body.pop()

    # Sign-off writes the parameters again after the bench, where they win over the bench's own.
    return "\n".join([
        f"* OTA3 bench at {process}, {temp:g} C, res_{res}, cap_{cap}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        ".option seed=1",
        f".temp {temp:g}",
        values,
        f".include {netlist}",
        *body,
        *extra.rstrip().splitlines(),
        values,
        ".end",
        "",
    ])


def run(bench: str, outputs=(), post_bench: str | None = None, process: str = "tt",
        temp: float = 27.0, params: dict | None = None, cells: str | None = None,
        extra: str = "", res: str = "typ", cap: str = "typ") -> Result:
    """Runs bench (deck text) on the committed netlist, or on cells (netlist text) when given.

    extra: lines put after the bench, such as a second .control block
    post_bench: the elect.post figures (ac or loop) to read from the run folder
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    kit = Kit()
    setup = ngspice_folder()
    with tempfile.TemporaryDirectory(prefix="ota3_bench_") as name:
        folder = Path(name)
        shutil.copy(setup / ".spiceinit", folder / ".spiceinit")
        netlist = CELLS
        if cells is not None:
            netlist = folder / "cells.spice"
            netlist.write_text(cells)
        text = deck(bench, netlist, process, temp, PARAMS | (params or {}), extra, res, cap)
        (folder / "run.sp").write_text(text)

        # HOME is the run folder, so that no user .spiceinit is read
        environment = dict(os.environ, HOME=name, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root.parent),
                           OMP_NUM_THREADS="1")
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)

        lines = result.stdout.splitlines() + result.stderr.splitlines()
        errors = [line for line in lines if ERROR.search(line)]
        if result.returncode != 0 or errors:
            raise BenchError(f"ngspice exited with {result.returncode}:\n"
                             + "\n".join(errors or result.stderr.splitlines()[-5:])
                             + f"\ndeck:\n{text}")
        missing = [output for output in outputs if not (folder / output).is_file()]
        if missing:
            raise BenchError(f"ngspice wrote no {', '.join(missing)}")

        found = figures(result.stdout)
        if post_bench is not None:
            try:
                found |= post.BENCHES[post_bench](folder)
            except ValueError as error:
                raise BenchError(f"elect.post {post_bench}: {error}") from error
        return Result(found, {output: (folder / output).read_text() for output in outputs})


def study_script(name: str):
    """The script study/NAME.py as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "study" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


VALUES_HEADER = "row,where,value,unit,netlist\n"


def values_file(folder: Path, lines: list[str]) -> Path:
    """A run folder whose spec/values.csv holds the lines under the table's header."""
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(VALUES_HEADER + "".join(line + "\n" for line in lines))
    return folder
