"""Spread of the mismatch samples in a signoff sim run, against the limits of each row.

    python3 study/mismatch.py DIR [DIR..]   # every row that has samples in DIR/spec/values.csv
"""

import sys
from pathlib import Path

from elect import values

HERE = Path(__file__).resolve().parent
LIMIT_FILES = (HERE.parent / "signoff" / "ota3.limits.toml", HERE.parent / "signoff" / "ota3.toml")


def samples(rows: list[dict]) -> dict:
    """The sample values of each row and corner, keyed by (row, where without the sample)."""
    found = {}
    for row in rows:
        where, marker, _ = row["where"].rpartition(" sample ")
        if marker:
            found.setdefault((row["row"], where), []).append(row["value"])
    return found


def lines(rows: list[dict], limits: dict) -> list[str]:
    found = samples(rows)
    if not found:
        raise values.ValuesError("no mismatch sample in the run")
    printed = []
    for (name, where), group in sorted(found.items()):
        if name not in limits:
            raise values.ValuesError(f"no limit for row {name!r}")
        low, high, unit = limits[name]
        spread = values.spread(group)
        printed.append(
            f"{name} at {where}: {spread.count} samples, mean {spread.mean:.4g} {unit}, sigma "
            f"{spread.sigma:.3g} {unit} (95 % {spread.sigma_low:.3g} to {spread.sigma_high:.3g}), "
            f"{spread.least:.4g} to {spread.greatest:.4g}, {spread.margin(low, high):.2f} sigma "
            f"from the limit")
    return printed


def main(argv: list[str]) -> int:
    if not argv or argv[0].startswith("-"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        rows = [row for folder in argv for row in values.read(Path(folder) / "spec" / "values.csv")]
        for line in lines(rows, values.limits(LIMIT_FILES)):
            print(line)
    except values.ValuesError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
