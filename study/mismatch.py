"""Spread of the mismatch samples in a signoff sim run, against the limits of each row.

    python3 study/mismatch.py DIR [DIR..]   # every row that has samples in DIR/spec/values.csv
    python3 study/mismatch.py --figure BENCH.NAME DIR [DIR..]
                                            # a figure that each sample's run log prints, for
                                            # rows that keep only a statistic, such as offset_sigma
"""

import math
import re
import sys
from pathlib import Path

from elect import values

HERE = Path(__file__).resolve().parent
LIMIT_FILES = (HERE.parent / "signoff" / "ota3.limits.toml", HERE.parent / "signoff" / "ota3_benches.toml")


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
        printed.append(f"{described(name, where, spread, unit)}, {spread.margin(low, high):.2f} sigma from the limit")
    return printed


def described(name: str, where: str, spread: values.Spread, unit: str = "") -> str:
    unit = f" {unit}" if unit else ""
    return (f"{name} at {where}: {spread.count} samples, mean {spread.mean:.4g}{unit}, sigma "
            f"{spread.sigma:.3g}{unit} (95 % {spread.sigma_low:.3g} to {spread.sigma_high:.3g}), "
            f"{spread.least:.4g} to {spread.greatest:.4g}")


def logged(folder: Path, figure: str) -> dict:
    """The samples of a printed figure (BENCH.NAME) from the run logs of a signoff sim run,
    by corner. Each sample's log must print the figure exactly once, as a finite number."""
    bench, _, name = figure.partition(".")
    if not bench or not name:
        raise values.ValuesError(f"figure {figure!r} is not BENCH.NAME")
    runs = sorted((Path(folder) / "spec" / bench).glob("*_sample_*"))
    if not runs:
        raise values.ValuesError(f"no mismatch sample of {bench} in {folder}")
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)$", re.M)
    found = {}
    for run in runs:
        try:
            printed = pattern.findall((run / "run.log").read_text())
        except OSError as error:
            raise values.ValuesError(f"cannot read {run / 'run.log'}: {error}") from error
        if len(printed) != 1:
            raise values.ValuesError(f"{run / 'run.log'} prints {name} {len(printed)} times")
        try:
            value = float(printed[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise values.ValuesError(f"{run / 'run.log'} prints {name} = {printed[0]}")
        found.setdefault(run.name.rpartition("_sample_")[0], []).append(value)
    return found


def logged_lines(folders, figure: str) -> list[str]:
    found = {}
    for folder in folders:
        for where, group in logged(folder, figure).items():
            found.setdefault(where, []).extend(group)
    return [described(figure, where, values.spread(group)) for where, group in sorted(found.items())]


def main(argv: list[str]) -> int:
    figure = None
    if argv[:1] == ["--figure"] and len(argv) > 2:
        figure, argv = argv[1], argv[2:]
    if not argv or argv[0].startswith("-"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        if figure is not None:
            for line in logged_lines(argv, figure):
                print(line)
            return 0
        rows = [row for folder in argv for row in values.read(Path(folder) / "spec" / "values.csv")]
        for line in lines(rows, values.limits(LIMIT_FILES)):
            print(line)
    except values.ValuesError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
