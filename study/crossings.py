"""Crossings of OTA3's corners with the passive corners and the supply, for signoff sim.

    python3 study/crossings.py write              # study/ota3_crossings.toml, 405 corners
    python3 study/crossings.py names              # the corner names, with commas, for --corner
    python3 study/crossings.py worst DIR [DIR..]  # worst case of each row in spec/values.csv
    python3 study/crossings.py misses DIR [DIR..] # every value past its row's limit
"""

import sys
from pathlib import Path

from elect import values
from elect.sizing.tables import PROCESSES, TEMPERATURES_C

HERE = Path(__file__).resolve().parent
CONFIG = HERE / "ota3_crossings.toml"
LIMIT_FILES = (HERE.parent / "signoff" / "ota3.limits.toml", HERE.parent / "signoff" / "ota3_benches.toml")

PASSIVES = ("typ", "bcs", "wcs")
SUPPLIES = (0.76, 0.8, 0.84)
PARAMS = "{cload = 1e-11, icmr_span = 0.4}"

def name(process: str, suffix: str, vdd: float, res: str, cap: str) -> str:
    return f"{process}{suffix}_{vdd:.2f}".replace(".", "v") + f"_r{res}_c{cap}"


def corners() -> list[tuple]:
    return [(name(process, suffix, vdd, res, cap), process, temp, vdd, res, cap)
            for process in PROCESSES for suffix, temp in TEMPERATURES_C for vdd in SUPPLIES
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
        try:
            rows += values.read(Path(folder) / "spec" / "values.csv")
        except values.ValuesError as error:
            raise SystemExit(f"crossings: {error}")
    return rows


def worst(rows: list[dict], limits: dict) -> dict:
    """The worst value of each row with its place, as elect.values.worst picks it."""
    found = {}
    for row in rows:
        if row["row"] not in limits:
            raise SystemExit(f"crossings: no limit for row {row['row']!r}")
        found.setdefault(row["row"], []).append(row)
    return {key: values.worst(group, *limits[key]) for key, group in found.items()}


def read_limits(paths=LIMIT_FILES) -> dict:
    """(min, max) of every [[spec]] row of the files, None where a side has no limit."""
    try:
        found = values.limits(paths)
    except values.ValuesError as error:
        raise SystemExit(f"crossings: {error}")
    return {name: (low, high) for name, (low, high, _) in found.items()}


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
        for key, row in sorted(worst(rows, read_limits()).items()):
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
