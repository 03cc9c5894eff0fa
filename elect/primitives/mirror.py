"""A current mirror row: units of one finger under a shared gate, ratios as whole counts."""

from dataclasses import dataclass

import klayout.db as db

from elect import rows
from elect.draw import Painter, middle, nm
from elect.primitive import check_count, spice_um
from elect.primitives.units import UNIT_SPACE, UnitRow


def row_order(ratios: tuple[int, ...]) -> list[int]:
    """Branch index of each unit along the row, mirrored about the centre.

    Half of each branch goes to either side and an odd unit to the middle,
    so (1, 1, 2) gives [2, 0, 1, 2].
    """
    left, middle, right = [], [], []
    for branch, count in enumerate(ratios):
        left += [branch] * (count // 2)
        right = [branch] * (count // 2) + right
        if count % 2:
            middle.append(branch)
    return left + middle + right


@dataclass(frozen=True)
class Mirror(UnitRow):
    ratios: tuple = (1, 1)
    dummies: int = 1

    def __post_init__(self):
        super().__post_init__()
        if not isinstance(self.ratios, tuple) or not self.ratios:
            raise ValueError(f"ratios = {self.ratios!r} must be a tuple of whole unit counts such as (1, 4)")
        for index, count in enumerate(self.ratios):
            check_count(f"ratios[{index}]", count, 1, 64)
        check_count("dummies", self.dummies, 0, 4)
        tracks = len(self.ratios) + 1
        if not rows.tracks_fit(nm(self.finger), tracks):
            raise ValueError(f"finger = {self.finger} um leaves no room for {tracks} tracks; "
                             f"allowed {rows.least_finger_um(tracks)} to 10 um for {len(self.ratios)} outputs")

    @property
    def ports(self) -> list[str]:
        return [f"D{index + 1}" for index in range(len(self.ratios))] + ["G", "S", self.body]

    @property
    def units(self) -> list[int | None]:
        """Branch of each unit along the row, None for a dummy."""
        ends = [None] * self.dummies
        return ends + row_order(self.ratios) + ends

    def netlist(self) -> str:
        size = f"w={spice_um(self.finger)} l={spice_um(self.l)} ng=1 m=1"
        devices = []
        for index, branch in enumerate(self.units):
            drain = "S" if branch is None else f"D{branch + 1}"
            devices.append(f"XU{index + 1} {drain} G S {self.body} {self.model} {size}")
        kind = "NMOS" if self.nmos else "PMOS"
        title = (f"Mirror {self.name}: {kind} ratios {':'.join(map(str, self.ratios))} "
                 f"of one {self.finger} um unit, {self.dummies} dummy at each end")
        return self.subckt(title, devices)

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        paint = Painter(self.kit, layout, cell)
        finger, length = nm(self.finger), nm(self.l)

        # units along one row, above a ring (NMOS) or a well tie (PMOS)
        left, device_bottom = self.origin
        devices = []
        x = left
        for _ in self.units:
            device = rows.place(paint, self.model, finger, length, 1, x, device_bottom)
            devices.append(device)
            x = device.activ.right + UNIT_SPACE
        row_right = devices[-1].activ.right
        device_top = device_bottom + finger
        strip = rows.gate_strip(paint, [gate for device in devices for gate in device.gates], device_top)
        start, end, edge = self.tie(paint, row_right, device_top, strip[3])

        # tracks: source first, then one for each output
        gate_y = middle(strip[1], strip[3])
        for device, branch in zip(devices, self.units):
            source, drain = device.centres
            paint.via1(source, rows.track_y(device_bottom, 0))
            drain_track = 0 if branch is None else branch + 1
            paint.via1(drain, rows.track_y(device_bottom, drain_track))
        paint.via1(middle(strip[0], strip[2]), gate_y)
        rows.track(paint, gate_y, start, end)
        for index in range(len(self.ratios) + 1):
            rows.track(paint, rows.track_y(device_bottom, index), start, end)

        # ports at the left edge
        half = rows.TRACK_HALF
        for index, net in enumerate(["S"] + self.ports[:len(self.ratios)]):
            y = rows.track_y(device_bottom, index)
            paint.label(net, 2, start, y - half, edge, y + half)
        paint.label("G", 2, start, gate_y - half, edge, gate_y + half)
        paint.frame()
        return cell
