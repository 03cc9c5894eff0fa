"""Two bulk-driven PMOS, each in an n-well of its own that is its body port."""

from dataclasses import dataclass

import klayout.db as db

from elect import rows
from elect.draw import Painter, grid_up, middle, nm, um
from elect.primitive import Primitive, check_count, check_finger, check_grid, check_length, check_range, spice_um
from elect.primitives.guard_ring import GuardRing
from elect.rows import RING, RING_CLEAR, TAP, TAP_GAP, WELL

RING_SPACE = 500    # NWell to ring Activ (NW.f with the ring's pSD kept off the well)


@dataclass(frozen=True)
class BulkPair(Primitive):
    """Devices A and B, each in a well of its own that is its body port.

    w: total width of A, split into fingers of w / fingers
    l: gate length
    fingers: finger count of A
    fingers_b: finger count of B, the same as A when left out
    well_space: n-well to n-well spacing
    split: A halved into a well at each end, B in the middle (ABBA)

    An n+ ring on VDD always closes around the p+ ring, because the guard_rings
    check reads both wells as input wells, which need that ring around them.
    """

    w: float = 9.0
    l: float = 1.0
    fingers: int = 2
    fingers_b: int | None = None
    well_space: float = 1.8
    split: bool = False

    def __post_init__(self):
        super().__post_init__()
        check_count("fingers", self.fingers, 1, 100)
        if self.fingers_b is not None:
            check_count("fingers_b", self.fingers_b, 1, 100)
            if self.split and self.fingers_b != self.fingers:
                raise ValueError(f"fingers_b = {self.fingers_b} must equal fingers = {self.fingers} "
                                 "when split into ABBA wells")
        if not isinstance(self.split, bool):
            raise ValueError(f"split = {self.split!r} is not True or False")
        if self.split and self.fingers % 2:
            raise ValueError(f"fingers = {self.fingers} must be even when split into ABBA wells")
        check_range("w", self.w, 0.15, 10.0 * self.fingers)
        check_grid("w", self.w)
        check_finger("w / fingers", self.finger)
        check_length("l", self.l)
        check_range("well_space", self.well_space, self.kit.rule("NW.b1"), 50.0)
        check_grid("well_space", self.well_space)
        tracks = 3 if self.split else 2
        if not rows.tracks_fit(nm(self.finger), tracks):
            raise ValueError(f"w / fingers = {self.finger} um leaves no room for {tracks} tracks; "
                             f"allowed {rows.least_finger_um(tracks)} to 10 um")

    @property
    def finger(self) -> float:
        return round(self.w / self.fingers, 6)

    @property
    def ports(self) -> list[str]:
        return ["DA", "DB", "G", "S", "BA", "BB", "VSS", "VDD"]

    @property
    def wells(self) -> list[tuple[str, int]]:
        """Device and finger count of each n-well from left to right."""
        if self.split:
            half = self.fingers // 2
            return [("A", half), ("B", self.fingers), ("A", half)]
        return [("A", self.fingers), ("B", self.fingers if self.fingers_b is None else self.fingers_b)]

    def netlist(self) -> str:
        devices = []
        for index, (device, fingers) in enumerate(self.wells):
            width = round(self.finger * fingers, 6)
            devices.append(f"X{device}{index + 1} D{device} G S B{device} sg13_lv_pmos "
                           f"w={spice_um(width)} l={spice_um(self.l)} ng={fingers} m=1")
        title = (f"BulkPair {self.name}: two sg13_lv_pmos, each body its own n-well, inside a p+ ring "
                 "on VSS and an n+ ring on VDD")
        return self.subckt(title, devices)

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        paint = Painter(self.kit, layout, cell)
        finger, length = nm(self.finger), nm(self.l)
        space = nm(self.well_space)

        # rows: ring, well, well tie, device, gate strip, well, ring
        well_bottom = RING + RING_SPACE
        tap_bottom = well_bottom + WELL
        device_bottom = tap_bottom + TAP + TAP_GAP
        device_top = device_bottom + finger
        well_top = device_top + WELL
        inner_top = grid_up(max(well_top + RING_SPACE, device_top + rows.GATE_TOP + RING_CLEAR))

        # wells side by side
        devices, wells = [], []
        well_left = RING + RING_SPACE
        for _, fingers in self.wells:
            device = rows.place(paint, "sg13_lv_pmos", finger, length, fingers,
                                well_left + WELL, device_bottom)
            well_right = device.activ.right + WELL
            paint.box("NWell.drawing", well_left, well_bottom, well_right, well_top)
            paint.tap("n", device.activ.left, tap_bottom, device.activ.right, tap_bottom + TAP)
            devices.append(device)
            wells.append((well_left, well_right))
            well_left = well_right + space

        # p+ ring with a bar between neighbouring wells
        bars = []
        for (_, right_edge), (next_left, _) in zip(wells, wells[1:]):
            bars.append(um(grid_up(right_edge + (next_left - right_edge - RING) // 2)))
        inner = (wells[0][0], well_bottom, wells[-1][1], inner_top - RING_SPACE)
        ring = GuardRing(f"{self.name}_ring", kit=self.kit, inner=tuple(um(value) for value in inner),
                         width=um(RING), kind="p", spacing=um(RING_SPACE), net="VSS", bars=tuple(bars))
        ring.place(paint)

        # The n+ ring's well stays NW.b1 from the input wells beside it.
        spacing = nm(self.kit.rule("NW.b1")) - RING_SPACE - RING + nm(self.kit.rule("NW.e"))
        outer = GuardRing(f"{self.name}_outer_ring", kit=self.kit,
                          inner=tuple(um(value) for value in ring.activ_nm), width=um(RING),
                          kind="n", spacing=um(spacing), net="VDD")
        outer.place(paint)
        edge = outer.extent_nm

        # source and drain tracks over the Activ, gate track over the strips,
        # reaching past the rings to the cell edge
        start, end = edge[0], edge[2]
        source_y = rows.track_y(device_bottom, 0)
        drain_y = {"A": rows.track_y(device_bottom, 1),
                   "B": rows.track_y(device_bottom, 2 if self.split else 1)}
        strips = [rows.gate_strip(paint, device.gates, device_top) for device in devices]
        gate_y = middle(strips[0][1], strips[0][3])
        for (name, _), device, strip in zip(self.wells, devices, strips):
            for index, x in enumerate(device.centres):
                paint.via1(x, drain_y[name] if index % 2 else source_y)
            paint.via1(middle(strip[0], strip[2]), gate_y)
        rows.track(paint, source_y, start, end)
        rows.track(paint, gate_y, start, end)
        if self.split:
            rows.track(paint, drain_y["A"], start, end)
        else:
            rows.track(paint, drain_y["A"], start, devices[0].activ.right)
        rows.track(paint, drain_y["B"], devices[1].activ.left, end)

        # The split A wells share one body through a track over the ring's
        # bottom bar, so that it never runs over the well tie of B.
        if self.split:
            tap_y, ring_y = tap_bottom + TAP // 2, RING // 2
            half = rows.TRACK_HALF
            ends = [middle(device.activ.left, device.activ.right) for device in (devices[0], devices[2])]
            for x in ends:
                paint.via1(x, tap_y)
                paint.box("Metal2.drawing", x - half, ring_y - half, x + half, tap_y + half)
            rows.track(paint, ring_y, ends[0] - half, ends[1] + half)

        # ports
        half = rows.TRACK_HALF
        left_pin, right_pin = ring.activ_nm[0] + RING, ring.activ_nm[2] - RING
        paint.label("S", 2, start, source_y - half, left_pin, source_y + half)
        paint.label("G", 2, start, gate_y - half, left_pin, gate_y + half)
        paint.label("DA", 2, start, drain_y["A"] - half, left_pin, drain_y["A"] + half)
        paint.label("DB", 2, right_pin, drain_y["B"] - half, end, drain_y["B"] + half)
        for net, device in (("BA", devices[0]), ("BB", devices[1])):
            paint.label(net, 1, device.activ.left, tap_bottom, device.activ.right, tap_bottom + TAP)
        paint.frame()
        return cell
