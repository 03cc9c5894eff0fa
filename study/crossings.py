"""Crossings of OTA3's corners with the passive corners and the supply, for signoff sim.

    python3 study/crossings.py write              # study/ota3_crossings.toml, 405 corners
    python3 study/crossings.py names              # the corner names, with commas, for --corner
    python3 study/crossings.py worst DIR [DIR..]  # worst case of each row in spec/values.csv
    python3 study/crossings.py misses DIR [DIR..] # every value past its row's limit
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
CONFIG = HERE / "ota3_crossings.toml"
LIMIT_FILES = (HERE.parent / "signoff" / "ota3.limits.toml", HERE.parent / "signoff" / "ota3.toml")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (("", 27), ("_cold", -20), ("_hot", 85))
PASSIVES = ("typ", "bcs", "wcs")
SUPPLIES = (0.76, 0.8, 0.84)
PARAMS = "{cload = 1e-11, icmr_span = 0.4}"

# rows whose limit is a floor; the rest are ceilings, and systematic_offset has both
FLOORS = {"dc_gain", "gbw", "phase_margin", "dc_gain_input_range", "gbw_input_range",
          "phase_margin_input_range", "cmrr", "psrr_plus"}


def name(process: str, suffix: str, vdd: float, res: str, cap: str) -> str:
    return f"{process}{suffix}_{vdd:.2f}".replace(".", "v") + f"_r{res}_c{cap}"


def corners() -> list[tuple]:
    return [(name(process, suffix, vdd, res, cap), process, temp, vdd, res, cap)
            for process in PROCESSES for suffix, temp in TEMPERATURES for vdd in SUPPLIES
            for res in PASSIVES for cap in PASSIVES]


def config() -> str:
    lines = ["# OTA3 at every crossing of process, temperature, supply, rhigh and cap_cmim,",
             "# for signoff sim only; written by python3 study/crossings.py write, do not edit",
             'include = "signoff/ota3.toml"']
    for corner, process, temp, vdd, res, cap in corners():
        lines += ["", "[[corner]]", f'name = "{corner}"', f'process = "{process}"',
                  f"vdd = {vdd:g}", f"temp = {temp}"]
        if res != "typ":
            lines.append(f'res = "{res}"')
        if cap != "typ":
            lines.append(f'cap = "{cap}"')
        lines.append(f"params = {PARAMS}")
    return "\n".join(lines) + "\n"


def read_values(folders) -> list[dict]:
    rows = []
    for folder in folders:
        path = Path(folder) / "spec" / "values.csv"
        try:
            with path.open(newline="") as handle:
                found = list(csv.DictReader(handle))
        except OSError as error:
            raise SystemExit(f"crossings: cannot read {path}: {error}")
        if not found or set(found[0]) != {"row", "where", "value", "unit", "netlist"}:
            raise SystemExit(f"crossings: {path} is not a values table of signoff")
        for row in found:
            try:
                row["value"] = float(row["value"])
            except (TypeError, ValueError):
                row["value"] = math.nan
            if not math.isfinite(row["value"]):
                raise SystemExit(f"crossings: {path}: the value of {row['row']} at {row['where']} "
                                 "is not a number")
        rows += found
    return rows


def worst(rows: list[dict]) -> dict:
    """The worst value of each row with its place, least for a floor and greatest otherwise."""
    found = {}
    for row in rows:
        key = row["row"]
        pick = min if key in FLOORS else max
        if key == "systematic_offset":
            best = found.get(key)
            if best is None or abs(row["value"]) > abs(best["value"]):
                found[key] = row
            continue
        best = found.get(key)
        found[key] = row if best is None else pick(best, row, key=lambda item: item["value"])
    return found


def read_limits(paths=LIMIT_FILES) -> dict:
    """(min, max) of every [[spec]] row of the files, None where a side has no limit."""
    limits = {}
    for path in paths:
        try:
            specs = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SystemExit(f"crossings: cannot read the limits of {path}: {error}")
        for spec in specs:
            if "min" not in spec and "max" not in spec:
                raise SystemExit(f"crossings: row {spec.get('name')!r} of {path} has no limit")
            limits[spec["name"]] = (spec.get("min"), spec.get("max"))
    return limits


def misses(rows: list[dict], limits: dict) -> list[dict]:
    """The rows whose value lies past a limit of its row; a row without limits fails."""
    found = []
    for row in rows:
        if row["row"] not in limits:
            raise SystemExit(f"crossings: no limit for row {row['row']!r}")
        low, high = limits[row["row"]]
        if (low is not None and row["value"] < low) or (high is not None and row["value"] > high):
            found.append(row)
    return found


def main(argv: list[str]) -> int:
    if argv[:1] == ["write"]:
        CONFIG.write_text(config())
        print(f"{CONFIG}: {len(corners())} corners")
        return 0
    if argv[:1] == ["names"]:
        print(",".join(corner[0] for corner in corners()))
        return 0
    if argv[:1] == ["worst"] and len(argv) > 1:
        rows = read_values(argv[1:])
        for key, row in sorted(worst(rows).items()):
            print(f"{key}: {row['value']:g} {row['unit']} at {row['where']} ({len([r for r in rows if r['row'] == key])} values)")
        return 0
    if argv[:1] == ["misses"] and len(argv) > 1:
        rows = read_values(argv[1:])
        found = misses(rows, read_limits())
        for row in found:
            print(f"{row['row']}: {row['value']:g} {row['unit']} at {row['where']}")
        print(f"{len(found)} of {len(rows)} values past their limits")
        return 0
    print(__doc__.strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
