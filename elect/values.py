"""The values table, spec/values.csv, that signoff sim and signoff run leave in their folder."""

import csv
import math
from pathlib import Path

COLUMNS = {"row", "where", "value", "unit", "netlist"}


class ValuesError(ValueError):
    pass


def read(path: Path) -> list[dict]:
    """Every row of the table with its value as a finite float. A missing, empty or garbled
    table, or a value that is not a finite number, raises ValuesError."""
    try:
        with Path(path).open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ValuesError(f"cannot read {path}: {error}") from error
    if not rows or set(rows[0]) != COLUMNS:
        raise ValuesError(f"{path} is not a values table of signoff")
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise ValuesError(f"{path}: cannot read the value of {row['row']} at {row['where']!r}")
        row["value"] = value
    return rows
