"""Tables of doc/ota3_benches.rst and doc/ota3_layout.rst from the values of sign-off runs.

    python3 doc/tables.py [VALUES]   # default doc/ota3_values.csv, a copy of
                                     # build/signoff/ota3/spec/values.csv

The worst value of every row on the schematic (doc/ota3_values_schematic.csv)
and after extraction (VALUES) go side by side into ota3_compare.inc.
"""

import re
import sys
from pathlib import Path

from elect import values

HERE = Path(__file__).resolve().parent
VALUES = HERE / "ota3_values.csv"
SCHEMATIC = HERE / "ota3_values_schematic.csv"
LIMITS = (HERE.parent / "signoff" / "ota3.limits.toml", HERE.parent / "signoff" / "ota3_benches.toml")
HEADER = ".. written by python3 doc/tables.py from {name}; do not edit"

# (file, title, INP levels above VCM or None for the rows without them, columns of (row, heading, format))
TABLES = (
    ("ota3_corners.inc", "At VCM", None, (
        ("dc_gain", "DC gain (dB)", "{:.2f}"), ("gbw", "GBW (MHz)", "{:.3f}"),
        ("phase_margin", "PM (deg)", "{:.2f}"), ("ringing", "Ringing (mV)", "{:.4g}"),
        ("supply_current", "IDD (uA)", "{:.2f}"))),
    ("ota3_range.inc", "INP 0.15 V above VCM", "0.15", (
        ("dc_gain_input_range", "DC gain (dB)", "{:.2f}"), ("gbw_input_range", "GBW (MHz)", "{:.3f}"),
        ("phase_margin_input_range", "PM (deg)", "{:.2f}"),
        ("ringing_input_range", "Ringing (mV)", "{:.4g}"),
        ("supply_current_input_range", "IDD (uA)", "{:.2f}"))),
    ("ota3_stretch.inc", "Stretch rows", None, (
        ("cmrr", "CMRR (dB)", "{:.2f}"), ("psrr_plus", "PSRR+ (dB)", "{:.2f}"),
        ("input_noise", "Noise at 1 MHz (nV/rtHz)", "{:.1f}"),
        ("bulk_current", "INP current (nA)", "{:.3g}"))),
)


def read(path: Path) -> dict:
    """{(row, corner, level): value}, with level None where the place names none."""
    try:
        rows = values.read(path)
    except values.ValuesError as error:
        raise SystemExit(f"tables: {error}")
    found = {}
    for row in rows:
        # the area row is a figure of the layout, read at no corner
        if re.fullmatch(r"the bounding box of [a-z][a-z0-9_]*", row["where"]):
            continue
        # a mismatch sample, "tt sample 3" or "tt inp_above=0.15 sample 3", has no corner table
        if re.fullmatch(r".+ sample [1-9][0-9]*", row["where"]):
            continue
        # a place reads "tt", "tt inp_above=0.1" or, for a mismatch row, "tt, sigma of 40 samples"
        where = row["where"].split(",")[0].split()
        if not where or len(where) > 2:
            raise SystemExit(f"tables: {path}: cannot read the place of {row['row']}, {row['where']!r}")
        level = where[1].removeprefix("inp_above=") if len(where) == 2 else None
        found[(row["row"], where[0], level)] = row["value"]
    return found


def table(values: dict, title: str, level, columns, name: str) -> str:
    corners = list(dict.fromkeys(corner for (row, corner, at) in values
                                 if row == columns[0][0] and at == level))
    if not corners:
        raise SystemExit(f"tables: no values of {columns[0][0]} for {title}")
    lines = [HEADER.format(name=name), "", f".. csv-table:: {title}",
             "   :header: Corner, " + ", ".join(heading for _, heading, _ in columns), ""]
    for corner in corners:
        cells = []
        for row, _, form in columns:
            if (row, corner, level) not in values:
                raise SystemExit(f"tables: no value of {row} at {corner} for {title}")
            cells.append(form.format(values[(row, corner, level)]))
        lines.append(f"   {corner}, " + ", ".join(cells))
    return "\n".join(lines) + "\n"


def limits(paths=LIMITS) -> dict:
    """{row: (min, max, unit)} of every [[spec]] row of the configuration files."""
    try:
        return values.limits(paths)
    except values.ValuesError as error:
        raise SystemExit(f"tables: {error}")


def place(where: str) -> str:
    where, marker, sample = where.partition(" sample ")
    suffix = f", sample {sample}" if marker else ""
    corner, _, level = where.partition(" inp_above=")
    if not level:
        return where + suffix
    at = "INP at VCM" if float(level) == 0 else f"INP {level} V above VCM"
    return f"{corner}, {at}{suffix}"


def compare(schematic: Path, extracted: Path, bounds: dict) -> str:
    """The worst value of each row on the two netlists, in the order of the limits."""
    tables = {}
    for name, path in (("schematic", schematic), ("extracted", extracted)):
        try:
            tables[name] = values.read(path)
        except values.ValuesError as error:
            raise SystemExit(f"tables: {error}")
    lines = [HEADER.format(name=f"{schematic.name} and {extracted.name}"), "",
             ".. csv-table:: Worst value of every row",
             "   :header: Row, Limit, Schematic, Extracted", ""]
    for row, (low, high, unit) in bounds.items():
        limit = " to ".join(f"{value:g}" for value in (low, high) if value is not None)
        limit = f"{'at least ' if high is None else 'at most ' if low is None else ''}{limit} {unit}"
        cells = []
        for name in ("schematic", "extracted"):
            found = [item for item in tables[name] if item["row"] == row]
            if not found:
                cells.append("not measured")
                continue
            item = values.worst(found, low, high)
            cells.append(f"{item['value']:.4g} {item['unit']}, {place(item['where'])}")
        if cells == ["not measured", "not measured"]:
            raise SystemExit(f"tables: no value of {row} on either netlist")
        lines.append(f"   {row}, {limit}, \"{cells[0]}\", \"{cells[1]}\"")
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    path = Path(argv[0]) if argv else VALUES
    values_read = read(path)
    for file, title, level, columns in TABLES:
        (HERE / file).write_text(table(values_read, title, level, columns, path.name))
        print(f"wrote {HERE / file}")
    (HERE / "ota3_compare.inc").write_text(compare(SCHEMATIC, path, limits()))
    print(f"wrote {HERE / 'ota3_compare.inc'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
