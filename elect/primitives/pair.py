"""Two matched devices of one model, built from one unit finger, with common centroids."""

from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from elect import rows
from elect.draw import Painter, middle, nm
from elect.primitive import check_count, spice_um
from elect.primitives.units import UNIT_SPACE, UnitRow
from elect.rows import TRACK_HALF, TRACK_PITCH

PATTERNS = ("interdigitated", "common_centroid")
ROW_GAP = 1300      # Activ top of one row to Activ bottom of the next, over its gate tracks
JOIN_PITCH = 500    # Metal3 straps that join the tracks of two rows


def spread(a: int, b: int) -> str:
    """a units of A and b of B, mixed as evenly as the counts allow, A first."""
    order, placed_a, placed_b = [], 0, 0
    for _ in range(a + b):
        take_a = placed_b >= b or (placed_a < a and (placed_a + 0.5) * b <= (placed_b + 0.5) * a)
        order.append("A" if take_a else "B")
        placed_a += take_a
        placed_b += not take_a
    return "".join(order)


def interdigitated(a: int, b: int) -> str:
    """One row, mirrored about its centre, so ABBA for two units each and ABBAABBA for four."""
    if a % 2 and b % 2:
        raise ValueError(f"units = ({a}, {b}): when both counts are odd the two devices "
                         "can't share a centroid in one row")
    if a == b:
        return "ABBA" * (a // 2)
    half = spread(a // 2, b // 2)
    centre = "A" if a % 2 else "B" if b % 2 else ""
    if half and half[-1] == centre:
        half = half[::-1]
    return half + centre + half[::-1]


def common_centroid(a: int, b: int) -> list[str]:
    """Two rows, the upper one the lower turned about the array centre (AB over BA)."""
    if a % 2 or b % 2:
        raise ValueError(f"units = ({a}, {b}): a common-centroid pair needs an even count of "
                         "each device, half in each row")
    lower = spread(a // 2, b // 2)
    return [lower, lower[::-1]]


def centroid(placement: list[str], device: str) -> tuple[Fraction, Fraction]:
    spots = [(column, row) for row, units in enumerate(placement)
             for column, unit in enumerate(units) if unit == device]
    return (Fraction(sum(x for x, _ in spots), len(spots)),
            Fraction(sum(y for _, y in spots), len(spots)))


def read_placement(pattern: str) -> list[str]:
    """Checks a placement such as 'dABBAd' or 'dABd/dBAd' (d a dummy, / between rows)."""
    placement = pattern.split("/")
    if len(placement) > 2:
        raise ValueError(f"pattern = {pattern!r} has {len(placement)} rows; allowed 1 or 2")
    for units in placement:
        if not units or set(units) - set("ABd"):
            raise ValueError(f"pattern = {pattern!r} may hold only A, B, d and one /")
        if units[0] != "d" or units[-1] != "d":
            raise ValueError(f"pattern = {pattern!r} needs a dummy d at each end of every row")
    if len({len(units) for units in placement}) != 1:
        raise ValueError(f"pattern = {pattern!r} has rows of unequal length")
    if "A" not in pattern or "B" not in pattern:
        raise ValueError(f"pattern = {pattern!r} needs at least one unit of A and one of B")
    a, b = centroid(placement, "A"), centroid(placement, "B")
    if a != b:
        raise ValueError(f"pattern = {pattern!r} puts the centroid of A at ({float(a[0]):g}, {float(a[1]):g}) "
                         f"and of B at ({float(b[0]):g}, {float(b[1]):g}) in unit steps; they must coincide")
    return placement


@dataclass(frozen=True)
class Pair(UnitRow):
    """Devices A and B with their own drains and gates and one source.

    pattern is 'interdigitated' (one row), 'common_centroid' (two rows, AB
    over BA) or a placement string such as 'dABBAd', whose counts must equal
    units. dummies sets the dummy units at each row end of a named pattern.
    """

    units: tuple = (2, 2)
    pattern: str = "interdigitated"
    dummies: int = 1
    joined: bool = False

    def __post_init__(self):
        super().__post_init__()
        if not isinstance(self.units, tuple) or len(self.units) != 2:
            raise ValueError(f"units = {self.units!r} must be a tuple of two whole unit counts such as (2, 2)")
        for index, count in enumerate(self.units):
            check_count(f"units[{index}]", count, 1, 64)
        check_count("dummies", self.dummies, 1, 4)
        if not isinstance(self.joined, bool):
            raise ValueError(f"joined = {self.joined!r} is not True or False")
        if not isinstance(self.pattern, str):
            raise ValueError(f"pattern = {self.pattern!r} is not one of {', '.join(PATTERNS)} "
                             "or a placement string such as 'dABBAd'")
        counts = tuple(sum(units.count(device) for units in self.placement) for device in "AB")
        if counts != self.units:
            raise ValueError(f"pattern = {self.pattern!r} holds {counts[0]} units of A and {counts[1]} of B, "
                             f"but units = {self.units}")
        if not rows.tracks_fit(nm(self.finger), 3):
            raise ValueError(f"finger = {self.finger} um leaves no room for 3 tracks; "
                             f"allowed {rows.least_finger_um(3)} to 10 um")

    @property
    def placement(self) -> list[str]:
        """The units of each row from left to right, lowest row first."""
        ends = "d" * self.dummies
        if self.pattern == "interdigitated":
            return [ends + interdigitated(*self.units) + ends]
        if self.pattern == "common_centroid":
            return [ends + units + ends for units in common_centroid(*self.units)]
        return read_placement(self.pattern)

    @property
    def gates(self) -> list[str]:
        return ["G"] if self.joined else ["GA", "GB"]

    @property
    def ports(self) -> list[str]:
        return ["DA", "DB", *self.gates, "S", self.body]

    def nets(self, unit: str) -> tuple[str, str, str]:
        """Drain, gate and source of a unit."""
        if unit == "d":
            return "S", "S", "S"
        gate = "G" if self.joined else f"G{unit}"
        return f"D{unit}", gate, "S"

    def netlist(self) -> str:
        size = f"w={spice_um(self.finger)} l={spice_um(self.l)} ng=1 m=1"
        devices = []
        for units in self.placement:
            for unit in units:
                drain, gate, source = self.nets(unit)
                devices.append(f"XU{len(devices) + 1} {drain} {gate} {source} {self.body} {self.model} {size}")
        kind = "NMOS" if self.nmos else "PMOS"
        title = f"Pair {self.name}: {kind} {self.units[0]} + {self.units[1]} units placed {'/'.join(self.placement)}"
        return self.subckt(title, devices)

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        paint = Painter(self.kit, layout, cell)
        finger, length = nm(self.finger), nm(self.l)
        placement = self.placement

        left, bottom = self.origin

        # rows of units, each with its source and drain tracks over the Activ
        # and its gate tracks above the gate strips
        tracks = []         # (net, y) of every Metal2 track
        highest = 0         # top of the drawn Metal1 above the last row
        row_right = left
        for row, units in enumerate(placement):
            device_bottom = bottom + row * (finger + ROW_GAP)
            device_top = device_bottom + finger
            x = left
            gate_a = None
            for unit in units:
                device = rows.place(paint, self.model, finger, length, 1, x, device_bottom)
                x = device.activ.right + UNIT_SPACE
                row_right = device.activ.right
                strip = rows.gate_strip(paint, device.gates, device_top)
                gate_a = middle(strip[1], strip[3])
                source, drain = device.centres
                drain_net, gate_net, _ = self.nets(unit)
                drain_track = {"S": 0, "DA": 1, "DB": 2}[drain_net]
                paint.via1(source, rows.track_y(device_bottom, 0))
                paint.via1(drain, rows.track_y(device_bottom, drain_track))
                centre = middle(strip[0], strip[2])
                if unit == "d":
                    # gate tied to the source column beside it
                    column = device.columns[0]
                    paint.box("Metal1.drawing", column[0], device_top - TRACK_HALF, column[1], strip[3])
                    paint.box("Metal1.drawing", column[0], strip[1], strip[0], strip[3])
                elif gate_net == "GB":
                    gate_b = gate_a + TRACK_PITCH
                    paint.box("Metal1.drawing", centre - TRACK_HALF, strip[1], centre + TRACK_HALF, gate_b)
                    paint.via1(centre, gate_b)
                else:
                    paint.via1(centre, gate_a)
                highest = max(highest, strip[3])
            tracks += [("S", rows.track_y(device_bottom, 0)), ("DA", rows.track_y(device_bottom, 1)),
                       ("DB", rows.track_y(device_bottom, 2))]
            tracks += [(net, gate_a + index * TRACK_PITCH) for index, net in enumerate(self.gates)]
            highest = max(highest, gate_a + (len(self.gates) - 1) * TRACK_PITCH + TRACK_HALF)
        device_top = bottom + len(placement) * (finger + ROW_GAP) - ROW_GAP

        start, end, edge = self.tie(paint, row_right, device_top, highest)

        # Two rows are joined by Metal3 straps left of the cell, one for each net.
        if len(placement) > 1:
            nets = ["S", "DA", "DB", *self.gates]
            straps = {net: start - JOIN_PITCH * (index + 1) for index, net in enumerate(nets)}
            start = straps[nets[-1]] - TRACK_HALF
            edge = start + 2 * TRACK_HALF
            for net, x in straps.items():
                ys = [y for name, y in tracks if name == net]
                for y in ys:
                    paint.via2(x, y)
                paint.box("Metal3.drawing", x - TRACK_HALF, min(ys) - TRACK_HALF, x + TRACK_HALF, max(ys) + TRACK_HALF)

        for _, y in tracks:
            rows.track(paint, y, start, end)

        # ports at the left edge, on the lowest row's tracks
        labelled = set()
        for net, y in tracks:
            if net not in labelled:
                paint.label(net, 2, start, y - TRACK_HALF, edge, y + TRACK_HALF)
                labelled.add(net)
        paint.frame()
        return cell
