"""The values table, spec/values.csv, that signoff sim and signoff run leave in their folder,
and the limits of the [[spec]] rows that judge it."""

import csv
import math
import tomllib
from dataclasses import dataclass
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


def limits(paths) -> dict[str, tuple]:
    """(min, max, unit) of every [[spec]] row of the files, None where a side has no limit.
    An unreadable file, a row without a name or a limit, or a row given twice raises ValuesError."""
    found = {}
    for path in paths:
        try:
            rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ValuesError(f"cannot read {path}: {error}") from error
        for row in rows:
            name = row.get("name")
            if name is None or name in found:
                raise ValuesError(f"{path}: the row {name} has no name or comes twice")
            if "min" not in row and "max" not in row:
                raise ValuesError(f"{path}: the row {name} has no limit")
            found[name] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return found


def worst(rows: list[dict], low, high) -> dict:
    """The value farthest on the failing side: the least against a minimum alone, the
    greatest against a maximum alone, the farthest from the middle of a window. The
    first of equal values is kept."""
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(rows, key=lambda row: abs(row["value"] - middle))
    if low is not None:
        return min(rows, key=lambda row: row["value"])
    return max(rows, key=lambda row: row["value"])


@dataclass(frozen=True)
class Spread:
    """Mean and sample sigma of mismatch samples, with the 95 % interval of sigma."""

    count: int
    mean: float
    sigma: float
    sigma_low: float
    sigma_high: float
    least: float
    greatest: float

    def margin(self, low, high) -> float:
        """Distance in sigma from the mean to the nearer limit, negative past it."""
        sides = []
        if low is not None:
            sides.append((self.mean - low) / self.sigma)
        if high is not None:
            sides.append((high - self.mean) / self.sigma)
        if not sides:
            raise ValuesError("a spread needs a limit to be judged against")
        return min(sides)


# two-sided 95 % point of the normal distribution
NORMAL_975 = 1.959964
LEAST_SAMPLES = 10


def chi_square_quantile(degrees: int, normal: float) -> float:
    """Wilson and Hilferty's cube-root approximation, within 0.1 % for 39 degrees or more."""
    return degrees * (1 - 2 / (9 * degrees) + normal * math.sqrt(2 / (9 * degrees))) ** 3


def spread(samples) -> Spread:
    """The spread of the sample values, with sigma's interval from the chi-square law.
    Fewer than ten values give no useful interval and are refused."""
    found = [float(value) for value in samples]
    if len(found) < LEAST_SAMPLES or not all(math.isfinite(value) for value in found):
        raise ValuesError(f"a spread needs {LEAST_SAMPLES} or more finite values, not {found!r}")
    count = len(found)
    mean = sum(found) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in found) / (count - 1))
    if sigma == 0:
        raise ValuesError(f"the {count} samples are equal, so no mismatch reached them")
    degrees = count - 1
    low = sigma * math.sqrt(degrees / chi_square_quantile(degrees, NORMAL_975))
    high = sigma * math.sqrt(degrees / chi_square_quantile(degrees, -NORMAL_975))
    return Spread(count, mean, sigma, low, high, min(found), max(found))
