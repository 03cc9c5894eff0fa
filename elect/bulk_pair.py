"""Two bulk-driven PMOS, each in an n-well of its own that is its body port."""

from dataclasses import dataclass

import klayout.db as db

from elect import rows
from elect.draw import Painter, grid_up, nm
from elect.primitive import Primitive, check_count, check_finger, check_grid, check_length, check_range, spice_um

RING = 360          # p+ ring Activ width
TAP = 360           # n+ well tie height
TAP_GAP = 500       # well tie to device Activ
WELL = 310          # NWell enclosure of every Activ inside it (NW.c, NW.e)
RING_SPACE = 500    # NWell to ring Activ (NW.f with the ring's pSD kept off the well)
RING_CLEAR = 250    # gate strip Metal1 to ring Metal1 (M1.e beside a wide ring)


@dataclass(frozen=True)
class BulkPair(Primitive):
    w: float = 9.0
    l: float = 1.0
    fingers: int = 2
    well_space: float = 1.8

    def __post_init__(self):
        super().__post_init__()
        check_count("fingers", self.fingers, 1, 100)
        check_range("w", self.w, 0.15, 10.0 * self.fingers)
        check_grid("w", self.w)
        check_finger("w / fingers", self.finger)
        check_length("l", self.l)
        check_range("well_space", self.well_space, self.kit.rule("NW.b1"), 50.0)
        check_grid("well_space", self.well_space)
        if not rows.tracks_fit(nm(self.finger), 2):
            raise ValueError(f"w / fingers = {self.finger} um leaves no room for the source and drain "
                             f"tracks; allowed {rows.least_finger_um(2)} to 10 um")

    @property
    def finger(self) -> float:
        return round(self.w / self.fingers, 6)

    @property
    def ports(self) -> list[str]:
        return ["DA", "DB", "G", "S", "BA", "BB", "VSS"]

    def netlist(self) -> str:
        size = f"w={spice_um(self.w)} l={spice_um(self.l)} ng={self.fingers} m=1"
        return "\n".join([
            f"* BulkPair {self.name}: two sg13_lv_pmos, each body its own n-well, inside a p+ ring on VSS",
            "* written by python -m elect build",
            f".subckt {self.name} {' '.join(self.ports)}",
            f"XA DA G S BA sg13_lv_pmos {size}",
            f"XB DB G S BB sg13_lv_pmos {size}",
            ".ends",
            "",
        ])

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

        # two wells side by side
        devices, wells = [], []
        well_left = RING + RING_SPACE
        for _ in range(2):
            device = rows.place(paint, "sg13_lv_pmos", finger, length, self.fingers,
                                well_left + WELL, device_bottom)
            well_right = device.activ.right + WELL
            paint.box("NWell.drawing", well_left, well_bottom, well_right, well_top)
            paint.tap("n", device.activ.left, tap_bottom, device.activ.right, tap_bottom + TAP)
            devices.append(device)
            wells.append((well_left, well_right))
            well_left = well_right + space

        # p+ ring with a bar between the wells
        middle = grid_up(wells[0][1] + (space - RING) // 2)
        right = wells[1][1] + RING_SPACE
        paint.ring("p", [(0, RING), (middle, middle + RING), (right, right + RING)],
                   0, inner_top + RING, RING)
        width, height = right + RING, inner_top + RING
        paint.box("prBoundary.drawing", 0, 0, width, height)

        # source and drain tracks over the Activ, gate track over the strips
        source_y, drain_y = rows.track_y(device_bottom, 0), rows.track_y(device_bottom, 1)
        strips = [rows.gate_strip(paint, device.gates, device_top) for device in devices]
        gate_y = (strips[0][1] + strips[0][3]) // 2
        for device, strip in zip(devices, strips):
            for index, x in enumerate(device.centres):
                paint.via1(x, drain_y if index % 2 else source_y)
            paint.via1((strip[0] + strip[2]) // 2, gate_y)
        rows.track(paint, source_y, 0, width)
        rows.track(paint, gate_y, 0, width)
        rows.track(paint, drain_y, 0, devices[0].activ.right)
        rows.track(paint, drain_y, devices[1].activ.left, width)

        # ports
        half = rows.TRACK_HALF
        paint.label("S", 2, 0, source_y - half, RING, source_y + half)
        paint.label("G", 2, 0, gate_y - half, RING, gate_y + half)
        paint.label("DA", 2, 0, drain_y - half, RING, drain_y + half)
        paint.label("DB", 2, width - RING, drain_y - half, width, drain_y + half)
        for net, device in zip(("BA", "BB"), devices):
            paint.label(net, 1, device.activ.left, tap_bottom, device.activ.right, tap_bottom + TAP)
        paint.label("VSS", 1, 0, 0, width, RING)
        return cell
