"""Bulk-driven PMOS of one unit finger, each device in an n-well of its own that is its body."""

from dataclasses import dataclass

import klayout.db as db

from elect import rows
from elect.draw import Painter, grid_up, middle, nm, um
from elect.primitive import Primitive, check_count, check_finger, check_grid, check_length, check_range, spice_um
from elect.primitives.guard_ring import PORT, GuardRing
from elect.primitives.units import UNIT_SPACE
from elect.rows import RING, RING_CLEAR, TAP, TAP_GAP, WELL

RING_SPACE = 500    # NWell to ring Activ (NW.f with the ring's pSD kept off the well)
MODEL = "sg13_lv_pmos"
SUPPLIES = ("VSS", "VDD")


def span(wells: tuple, gate: str, net: str) -> tuple[int, int]:
    """First and last well under a drain's track, -1 or len(wells) where it leaves the cell.

    A drain leaves at the cell edge nearer the centre of its wells, the left
    one on a tie, and a diode's drain stays over its wells.
    """
    indexes = [index for index, well in enumerate(wells) if well[2] == net]
    last = len(wells) - 1
    low, high = min(indexes), max(indexes)
    if net == gate:
        return low, high
    if 2 * sum(indexes) <= last * len(indexes):
        return -1, high
    return low, last + 1


def drain_tracks(wells: tuple, gate: str) -> dict[str, int]:
    """Metal2 track of each drain net, counted from 1 above the source track.

    Nets whose spans don't overlap share a track. A diode's drain climbs to
    the gate track, so it takes the track above every other over its wells.
    """
    nets = dict.fromkeys(well[2] for well in wells)
    spans = sorted((*span(wells, gate, net), net) for net in nets if net != gate)
    tracks, ends = {}, []
    for low, high, net in spans:
        free = [track for track, end in enumerate(ends) if end < low]
        if free:
            ends[free[0]] = high
            tracks[net] = free[0] + 1
        else:
            ends.append(high)
            tracks[net] = len(ends)
    if gate in nets:
        low, high = span(wells, gate, gate)
        below = [tracks[net] for first, last, net in spans if first <= high and last >= low]
        tracks[gate] = max(below, default=0) + 1
    return tracks


@dataclass(frozen=True)
class BulkGroup(Primitive):
    """sg13_lv_pmos of one finger and gate, each in an n-well that is its body port.

    finger: width of one finger
    l: gate length
    wells: (device, fingers, drain, body) of each well from left to right
    gate: the gate net of every device; a device with its drain on it is a diode
    source: the source net of every device; on VDD it is joined to the n+ ring
    dummies: a shorted unit finger at the outer end of the first and the last well
    well_space: n-well to n-well spacing

    Every well holds its own n+ tie inside a p+ ring on VSS, with a ring bar
    between wells, and an n+ ring on VDD closes around the whole group. Wells
    that share a body are joined by a Metal2 track over the p+ ring's lower
    side, so the group holds each body as one net when it is checked alone.
    """

    finger: float = 4.5
    l: float = 1.0
    wells: tuple = (("A1", 2, "DA", "BA"), ("B2", 2, "DB", "BB"))
    gate: str = "G"
    source: str = "S"
    dummies: bool = False
    well_space: float = 1.8

    def __post_init__(self):
        super().__post_init__()
        check_finger("finger", self.finger)
        check_length("l", self.l)
        check_range("well_space", self.well_space, self.kit.rule("NW.b1"), 50.0)
        check_grid("well_space", self.well_space)
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies = {self.dummies!r} is not True or False")
        if not isinstance(self.wells, tuple) or not 1 <= len(self.wells) <= 8:
            raise ValueError(f"wells = {self.wells!r} must be a tuple of 1 to 8 (device, fingers, drain, body)")
        for name, net in (("gate", self.gate), ("source", self.source)):
            self._check_net(name, net)
        if self.gate == self.source:
            raise ValueError(f"gate = source = {self.gate!r}; the devices need a gate of their own")
        if self.gate == "VDD":
            raise ValueError("gate = 'VDD' is the n+ ring's net, which would hold every device off")

        devices = {"D1", "D2"} if self.dummies else set()
        bodies, drains = set(), set()
        for index, well in enumerate(self.wells):
            if not isinstance(well, tuple) or len(well) != 4:
                raise ValueError(f"wells[{index}] = {well!r} must be (device, fingers, drain, body)")
            device, fingers, drain, body = well
            if not isinstance(device, str) or not device.isalnum() or device.upper() in devices:
                raise ValueError(f"wells[{index}] device {device!r} must be letters and digits, unique "
                                 "in the group whatever the case, and not D1 or D2 beside dummies")
            devices.add(device.upper())
            check_count(f"wells[{index}] fingers", fingers, 1, 100)
            self._check_net(f"wells[{index}] drain", drain)
            self._check_net(f"wells[{index}] body", body)
            if drain in (self.source, "VDD"):
                raise ValueError(f"wells[{index}] drain {drain!r} is the source or the n+ ring's net")
            if body == "VDD" != self.source:
                raise ValueError(f"wells[{index}] body 'VDD' is joined only through a source on VDD, "
                                 f"not {self.source!r}")
            drains.add(drain)
            bodies.add(body)
        shared = (bodies & drains) | (bodies & {self.gate})
        if shared:
            raise ValueError(f"the nets {sorted(shared)} are both a body and a drain or the gate")
        names = [port.upper() for port in self.ports]
        if len(set(names)) != len(names):
            raise ValueError(f"the ports {self.ports} differ only in case, which SPICE does not tell apart")

        tracks = drain_tracks(self.wells, self.gate)
        if not rows.tracks_fit(nm(self.finger), 1 + max(tracks.values())):
            raise ValueError(f"finger = {self.finger} um leaves no room for {1 + max(tracks.values())} tracks; "
                             f"allowed {rows.least_finger_um(1 + max(tracks.values()))} to 10 um")
        self._check_joins()

    def _check_net(self, name: str, net) -> None:
        if not isinstance(net, str) or not PORT.match(net):
            raise ValueError(f"{name} = {net!r} must be letters, digits and '_', starting with a letter")
        if net.upper() == "VSS":
            raise ValueError(f"{name} = {net!r} is the p+ ring's net")

    def _check_joins(self) -> None:
        """Bodies of more than one well share the track over the ring's lower side."""
        spans = sorted((min(indexes), max(indexes), body) for body, indexes in self.joined.items())
        for (_, high, first), (low, _, second) in zip(spans, spans[1:]):
            if low <= high:
                raise ValueError(f"the wells of {first} and {second} overlap along the row, so their bodies "
                                 "can't share the track that joins them")

    @property
    def joined(self) -> dict[str, list[int]]:
        """Well indexes of every body held by more than one well."""
        found = {}
        for index, (_, _, _, body) in enumerate(self.wells):
            found.setdefault(body, []).append(index)
        return {body: indexes for body, indexes in found.items() if len(indexes) > 1}

    @property
    def ports(self) -> list[str]:
        names = [well[2] for well in self.wells if well[2] != self.gate]
        names += [self.gate, self.source]
        names += [well[3] for well in self.wells]
        names += list(SUPPLIES)
        return list(dict.fromkeys(names))

    def devices(self) -> list[str]:
        """Instance lines from left to right, dummies with every terminal on their well."""
        lines, dummies = [], 0
        last = len(self.wells) - 1
        unit = f"w={spice_um(self.finger)} l={spice_um(self.l)} ng=1 m=1"
        for index, (device, fingers, drain, body) in enumerate(self.wells):
            if self.dummies and index == 0:
                dummies += 1
                lines.append(f"XD{dummies} {body} {body} {body} {body} {MODEL} {unit}")
            width = round(self.finger * fingers, 6)
            lines.append(f"X{device} {drain} {self.gate} {self.source} {body} {MODEL} "
                         f"w={spice_um(width)} l={spice_um(self.l)} ng={fingers} m=1")
            if self.dummies and index == last:
                dummies += 1
                lines.append(f"XD{dummies} {body} {body} {body} {body} {MODEL} {unit}")
        return lines

    def netlist(self) -> str:
        title = (f"BulkGroup {self.name}: {len(self.wells)} sg13_lv_pmos, each body its own n-well, "
                 "inside a p+ ring on VSS and an n+ ring on VDD")
        return self.subckt(title, self.devices())

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        paint = Painter(self.kit, layout, cell)
        finger, length = nm(self.finger), nm(self.l)
        space = nm(self.well_space)
        last = len(self.wells) - 1

        # rows: ring, well, well tie, device, gate strip, well, ring
        well_bottom = RING + RING_SPACE
        tap_bottom = well_bottom + WELL
        device_bottom = tap_bottom + TAP + TAP_GAP
        device_top = device_bottom + finger
        well_top = device_top + WELL
        inner_top = grid_up(max(well_top + RING_SPACE, device_top + rows.GATE_TOP + RING_CLEAR))

        # wells side by side, a dummy at each outer end
        devices, dummies, wells = [], [], []
        well_left = RING + RING_SPACE
        for index, (_, fingers, _, _) in enumerate(self.wells):
            x = well_left + WELL
            placed = []
            if self.dummies and index == 0:
                placed.append(rows.place(paint, MODEL, finger, length, 1, x, device_bottom))
                dummies.append((placed[-1], 0))
                x = placed[-1].activ.right + UNIT_SPACE
            device = rows.place(paint, MODEL, finger, length, fingers, x, device_bottom)
            placed.append(device)
            if self.dummies and index == last:
                placed.append(rows.place(paint, MODEL, finger, length, 1,
                                         device.activ.right + UNIT_SPACE, device_bottom))
                dummies.append((placed[-1], -1))
            left, right = placed[0].activ.left, placed[-1].activ.right
            well_right = right + WELL
            paint.box("NWell.drawing", well_left, well_bottom, well_right, well_top)
            paint.tap("n", left, tap_bottom, right, tap_bottom + TAP)
            devices.append(device)
            wells.append((well_left, well_right, left, right))
            well_left = well_right + space

        # dummies: gate, drain and source on the well tie
        for dummy, outer in dummies:
            strip = rows.gate_strip(paint, dummy.gates, device_top)
            column = dummy.columns[outer]
            paint.box("Metal1.drawing", column[0], device_top - rows.TRACK_HALF, column[1], strip[3])
            if outer == 0:
                paint.box("Metal1.drawing", column[0], strip[1], strip[0], strip[3])
            else:
                paint.box("Metal1.drawing", strip[2], strip[1], column[1], strip[3])
            for x0, x1 in dummy.columns:
                paint.box("Metal1.drawing", x0, tap_bottom, x1, device_top - rows.TRACK_HALF)

        # p+ ring with a bar between neighbouring wells
        bars = []
        for (_, right_edge, _, _), (next_left, _, _, _) in zip(wells, wells[1:]):
            bars.append(um(grid_up(right_edge + (next_left - right_edge - RING) // 2)))
        inner = (wells[0][0], well_bottom, wells[-1][1], inner_top - RING_SPACE)
        ring = GuardRing(f"{self.name}_ring", kit=self.kit, inner=tuple(um(value) for value in inner),
                         width=um(RING), kind="p", spacing=um(RING_SPACE), net="VSS", bars=tuple(bars))
        ring.place(paint)

        # The n+ ring's well stays NW.b1 from the wells inside it.
        spacing = nm(self.kit.rule("NW.b1")) - RING_SPACE - RING + nm(self.kit.rule("NW.e"))
        outer = GuardRing(f"{self.name}_outer_ring", kit=self.kit,
                          inner=tuple(um(value) for value in ring.activ_nm), width=um(RING),
                          kind="n", spacing=um(spacing), net="VDD")
        outer.place(paint)
        start, _, end, _ = outer.extent_nm
        left_pin, right_pin = ring.activ_nm[0] + RING, ring.activ_nm[2] - RING
        half = rows.TRACK_HALF

        # source, drain and gate tracks, reaching past the rings to the cell edge
        tracks = drain_tracks(self.wells, self.gate)
        source_y = rows.track_y(device_bottom, 0)
        strips = [rows.gate_strip(paint, device.gates, device_top) for device in devices]
        gate_y = middle(strips[0][1], strips[0][3])
        for (_, _, drain, _), device, strip in zip(self.wells, devices, strips):
            drain_y = rows.track_y(device_bottom, tracks[drain])
            for index, x in enumerate(device.centres):
                paint.via1(x, drain_y if index % 2 else source_y)
            paint.via1(middle(strip[0], strip[2]), gate_y)
        rows.track(paint, source_y, start, end)
        rows.track(paint, gate_y, start, end)
        paint.label(self.source, 2, start, source_y - half, left_pin, source_y + half)
        paint.label(self.gate, 2, start, gate_y - half, left_pin, gate_y + half)
        if self.source == "VDD":
            for x0 in (outer.activ_nm[0], outer.activ_nm[2] - RING):
                paint.via1(middle(x0, x0 + RING), source_y)

        for net, track in tracks.items():
            low, high = span(self.wells, self.gate, net)
            y = rows.track_y(device_bottom, track)
            x0 = start if low < 0 else devices[low].activ.left
            x1 = end if high > last else devices[high].activ.right
            rows.track(paint, y, x0, x1)
            if low < 0:
                paint.label(net, 2, start, y - half, left_pin, y + half)
            elif high > last:
                paint.label(net, 2, right_pin, y - half, end, y + half)
            else:
                # a diode: its drain climbs to the gate track
                x = devices[low].centres[1]
                paint.box("Metal2.drawing", x - half, y - half, x + half, gate_y + half)

        # bodies: a label on every well tie, a body on the source strapped up to
        # its track, shared bodies joined over the ring's lower side
        tap_y, ring_y = tap_bottom + TAP // 2, RING // 2
        for (_, _, _, body), (_, _, left, right), device in zip(self.wells, wells, devices):
            paint.label(body, 1, left, tap_bottom, right, tap_bottom + TAP)
            if body == self.source:
                x = device.centres[0]
                paint.via1(x, tap_y)
                paint.box("Metal2.drawing", x - half, tap_y - half, x + half, source_y + half)
        for indexes in self.joined.values():
            ends = [middle(devices[index].activ.left, devices[index].activ.right) for index in indexes]
            for x in ends:
                paint.via1(x, tap_y)
                paint.box("Metal2.drawing", x - half, ring_y - half, x + half, tap_y + half)
            rows.track(paint, ring_y, min(ends) - half, max(ends) + half)
        paint.frame()
        return cell
