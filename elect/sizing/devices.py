"""Operating points of one finger, read from the committed device tables."""

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

HEADER = "corner,temp_c,l_um,w_um,vds_v,vsb_v,id_a,vgs_v,gm_s,gmb_s,gds_s"
FOLDER = Path(__file__).resolve().parent / "tables"
TOLERANCE = 1e-6


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    id: float
    vgs: float
    gm: float
    gmb: float
    gds: float

    @property
    def gm_id(self) -> float:
        return self.gm / self.id

    @property
    def gmb_gm(self) -> float:
        return self.gmb / self.gm

    @property
    def gds_id(self) -> float:
        return self.gds / self.id

    @property
    def ro(self) -> float:
        return 1.0 / self.gds


@dataclass(frozen=True)
class _Curve:
    """One bias block, ordered by rising current."""

    id: tuple
    vgs: tuple
    gm: tuple
    gmb: tuple
    gds: tuple

    def _point(self, axis: tuple, value: float, log_axis: bool, name: str, unit: str) -> OperatingPoint:
        index = bisect.bisect_left(axis, value)
        for exact in (index - 1, index):
            if 0 <= exact < len(axis) and math.isclose(axis[exact], value, rel_tol=1e-9, abs_tol=0):
                return OperatingPoint(self.id[exact], self.vgs[exact], self.gm[exact],
                                      self.gmb[exact], self.gds[exact])
        if not axis[0] < value < axis[-1]:
            raise TableError(f"{name}={value:g} {unit} is outside the table range "
                             f"{axis[0]:g} to {axis[-1]:g} {unit}")

        low, high = axis[index - 1], axis[index]
        if log_axis:
            fraction = math.log(value / low) / math.log(high / low)
        else:
            fraction = (value - low) / (high - low)

        def linear(column):
            a, b = column[index - 1], column[index]
            return a + fraction * (b - a)

        def logarithmic(column):
            a, b = column[index - 1], column[index]
            return math.exp(math.log(a) + fraction * (math.log(b) - math.log(a)))

        return OperatingPoint(logarithmic(self.id), linear(self.vgs), logarithmic(self.gm),
                              logarithmic(self.gmb), logarithmic(self.gds))

    def at_id(self, id_a: float) -> OperatingPoint:
        point = self._point(self.id, id_a, True, "id", "A")
        return OperatingPoint(id_a, point.vgs, point.gm, point.gmb, point.gds)

    def at_vgs(self, vgs: float) -> OperatingPoint:
        point = self._point(self.vgs, vgs, False, "vgs", "V")
        return OperatingPoint(point.id, vgs, point.gm, point.gmb, point.gds)


def _blend(low: OperatingPoint, high: OperatingPoint, fraction: float) -> OperatingPoint:
    values = [a + fraction * (b - a) for a, b in zip(
        (low.id, low.vgs, low.gm, low.gmb, low.gds),
        (high.id, high.vgs, high.gm, high.gmb, high.gds))]
    return OperatingPoint(*values)


def _match(value: float, allowed: list, name: str) -> float:
    for member in allowed:
        if math.isclose(value, member, rel_tol=TOLERANCE, abs_tol=TOLERANCE):
            return member
    raise TableError(f"{name}={value:g} is not in the table, which has "
                     + ", ".join(f"{member:g}" for member in allowed))


class DeviceTable:
    def __init__(self, model: str, temperatures: dict, curves: dict):
        self.model = model
        self._temperatures = temperatures
        self._curves = curves
        self._corners = list(temperatures)
        keys = list(curves)
        self._lengths = sorted({key[1] for key in keys})
        self._widths = sorted({key[2] for key in keys})
        self._vsb = sorted({key[3] for key in keys})
        self._vds = sorted({key[4] for key in keys})

    @classmethod
    def load(cls, path) -> "DeviceTable":
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no device table at {path}")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise TableError(f"{path}: cannot read the file ({error})") from error
        lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
                 if line.strip() and not line.lstrip().startswith("#")]
        if not lines:
            raise TableError(f"{path} is empty")
        number, header = lines[0]
        if header != HEADER:
            raise TableError(f"{path}:{number}: expected the header line {HEADER!r}, found {header!r}")
        if len(lines) == 1:
            raise TableError(f"{path} has a header but no rows")

        temperatures = {}
        columns = {}
        for number, line in lines[1:]:
            where = f"{path}:{number}"
            fields = line.split(",")
            if len(fields) != 11:
                raise TableError(f"{where}: expected 11 fields, found {len(fields)}")
            name = fields[0].strip()
            if not name:
                raise TableError(f"{where}: the corner name is empty")
            try:
                numbers = [float(field) for field in fields[1:]]
            except ValueError as error:
                raise TableError(f"{where}: {error}") from error
            if not all(math.isfinite(value) for value in numbers):
                raise TableError(f"{where}: a value is not finite")
            temp, length, width, vds, vsb, id_a, vgs, gm, gmb, gds = numbers
            for label, value in (("l_um", length), ("w_um", width), ("vds_v", vds), ("id_a", id_a),
                                 ("vgs_v", vgs), ("gm_s", gm), ("gmb_s", gmb), ("gds_s", gds)):
                if value <= 0:
                    raise TableError(f"{where}: {label} must be positive, found {value:g}")
            if vsb < 0:
                raise TableError(f"{where}: vsb_v must not be negative, found {vsb:g}")
            if temperatures.setdefault(name, temp) != temp:
                raise TableError(f"{where}: corner {name} has two temperatures")
            columns.setdefault((name, length, width, vsb, vds), []).append(
                (id_a, vgs, gm, gmb, gds, where))

        curves = {}
        for key, rows in columns.items():
            for before, after in zip(rows, rows[1:]):
                if not (after[0] > before[0] and after[1] > before[1]):
                    raise TableError(f"{after[5]}: id and vgs must rise within a bias block")
            curves[key] = _Curve(*(tuple(row[index] for row in rows) for index in range(5)))

        table = cls(path.stem, temperatures, curves)
        for corner in table._corners:
            for length in table._lengths:
                for width in table._widths:
                    for vsb in table._vsb:
                        for vds in table._vds:
                            if (corner, length, width, vsb, vds) not in curves:
                                raise TableError(
                                    f"{path}: no rows for {corner} l={length:g} w={width:g} "
                                    f"vsb={vsb:g} vds={vds:g}")
        return table

    def corners(self) -> list[str]:
        return list(self._corners)

    def lengths(self) -> list[float]:
        return list(self._lengths)

    def widths(self) -> list[float]:
        return list(self._widths)

    def vds_values(self) -> list[float]:
        return list(self._vds)

    def vsb_values(self) -> list[float]:
        return list(self._vsb)

    def temperature(self, corner: str) -> float:
        self._corner(corner)
        return self._temperatures[corner]

    def _corner(self, corner: str) -> str:
        if corner not in self._temperatures:
            raise TableError(f"corner {corner!r} is not in the {self.model} table, which has "
                             + ", ".join(self._corners))
        return corner

    def _lookup(self, corner, l, w, vsb, vds, pick) -> OperatingPoint:
        key = (self._corner(corner), _match(l, self._lengths, "l"), _match(w, self._widths, "w"),
               _match(vsb, self._vsb, "vsb"))
        lowest, highest = self._vds[0], self._vds[-1]
        if not (lowest - TOLERANCE <= vds <= highest + TOLERANCE):
            raise TableError(f"vds={vds:g} V is outside the table range {lowest:g} to {highest:g} V")
        for member in self._vds:
            if math.isclose(vds, member, rel_tol=TOLERANCE, abs_tol=TOLERANCE):
                return pick(self._curves[key + (member,)])
        index = bisect.bisect_left(self._vds, vds)
        below, above = self._vds[index - 1], self._vds[index]
        return _blend(pick(self._curves[key + (below,)]), pick(self._curves[key + (above,)]),
                      (vds - below) / (above - below))

    def at(self, corner: str, l: float, w: float, vsb: float, vds: float, id: float) -> OperatingPoint:
        point = self._lookup(corner, l, w, vsb, vds, lambda curve: curve.at_id(id))
        return OperatingPoint(id, point.vgs, point.gm, point.gmb, point.gds)

    def at_vgs(self, corner: str, l: float, w: float, vsb: float, vds: float,
               vgs: float) -> OperatingPoint:
        point = self._lookup(corner, l, w, vsb, vds, lambda curve: curve.at_vgs(vgs))
        return OperatingPoint(point.id, vgs, point.gm, point.gmb, point.gds)


def load_table(model: str) -> DeviceTable:
    path = FOLDER / f"{model}.csv"
    if not path.is_file():
        known = sorted(candidate.stem for candidate in FOLDER.glob("*.csv"))
        raise TableError(f"no table for the model {model!r}, the package has {', '.join(known) or 'none'}")
    return DeviceTable.load(path)
