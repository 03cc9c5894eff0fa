"""Matched rhigh resistors from equal straight segments, interleaved in one row."""

from dataclasses import dataclass

import klayout.db as db

from elect import rows
from elect.draw import Painter, grid_down, grid_up, middle, nm, um
from elect.primitive import Primitive, check_count, check_grid, check_range, spice_um
from elect.primitives.guard_ring import GuardRing
from elect.rows import RING, RING_CLEAR

# Segment limits: the kit's rhigh minimum (rhigh_minW, rhigh_minL in the
# PCell tech parameters) and our own maximum, past which an array is better
# drawn with more segments than with longer ones.
WIDTH_UM = (0.5, 10.0)
LENGTH_UM = (0.96, 100.0)
SEGMENTS = (1, 64)
RESISTORS = (1, 4)

# Neighbouring segments are the PCell's bend stripes without the bends:
# 0.18 um of poly between bodies (rhigh_minPS), so that their SalBlock,
# EXTBlock, pSD and nSD merge into one block.
SEGMENT_SPACE = 180

# Metal1 links: the innermost joins two end pads directly, each outer one
# runs on a level of its own 0.18 um further out (M1.b).
LINK = 260
LINK_SPACE = 180
LINK_PITCH = LINK + LINK_SPACE

TRACK_GAP = 400         # end pad to the first port track centre
EXTBLOCK_SPACE = 500    # EXTBlock to the ring Activ, so that the ring's pSD stays 0.31 um off (EXTB.c)


def row_order(resistors: int, segments: int) -> list[tuple[int, int] | None]:
    """(resistor, segment) of each position along the row, None for a dummy.

    Two resistors give D ABBA ABBA .. D, three give D ABCCBA .. D, and an odd
    segment count ends in a half group (ABC).
    """
    order = []
    for group in range(segments // 2):
        order += [(resistor, 2 * group) for resistor in range(resistors)]
        order += [(resistor, 2 * group + 1) for resistor in reversed(range(resistors))]
    if segments % 2:
        order += [(resistor, segments - 1) for resistor in range(resistors)]
    return [None] + order + [None]


@dataclass(frozen=True)
class Segment:
    """One placed rhigh: its body and the Metal1 pads at either end (nm)."""

    body: db.Box
    bottom: db.Box
    top: db.Box

    @property
    def centre(self) -> int:
        return middle(self.body.left, self.body.right)


@dataclass(frozen=True)
class ResistorArray(Primitive):
    """Mirrored ABBA groups nest the links of B inside those of A, all on Metal1, with both centroids at the group centre."""

    w: float = 0.5
    l: float = 10.0
    segments: int = 4
    resistors: int = 2

    def __post_init__(self):
        super().__post_init__()
        check_range("w", self.w, *WIDTH_UM)
        check_grid("w", self.w)
        check_range("l", self.l, *LENGTH_UM)
        check_grid("l", self.l)
        check_count("segments", self.segments, *SEGMENTS)
        check_count("resistors", self.resistors, *RESISTORS)

    @property
    def ports(self) -> list[str]:
        ends = [f"{end}{index + 1}" for index in range(self.resistors) for end in "AB"]
        return ends + ["VSS"]

    @property
    def order(self) -> list[tuple[int, int] | None]:
        return row_order(self.resistors, self.segments)

    def node(self, resistor: int, junction: int) -> str:
        """Net between segment junction - 1 and segment junction of one resistor."""
        if junction == 0:
            return f"A{resistor + 1}"
        if junction == self.segments:
            return f"B{resistor + 1}"
        return f"N{resistor + 1}_{junction}"

    def netlist(self) -> str:
        size = f"w={spice_um(self.w)} l={spice_um(self.l)} m=1 b=0"
        devices = []
        dummies = 0
        for place in self.order:
            if place is None:
                dummies += 1
                devices.append(f"XD{dummies} VSS VSS VSS rhigh {size}")
                continue
            resistor, segment = place
            devices.append(f"XR{resistor + 1}_{segment + 1} {self.node(resistor, segment)} "
                           f"{self.node(resistor, segment + 1)} VSS rhigh {size}")
        title = (f"ResistorArray {self.name}: {self.resistors} rhigh of {self.segments} segments "
                 f"{self.w} um by {self.l} um, interleaved, a dummy at each end")
        return self.subckt(title, devices)

    def place(self, paint: Painter) -> list[Segment]:
        """Places one PCell variant at every position of the row."""
        width, length = nm(self.w), nm(self.l)
        variant, first = paint.pcell("rhigh", {"w": f"{self.w}u", "l": f"{self.l}u", "b": 0})
        body = db.Region(variant.begin_shapes_rec(paint.layer("PolyRes.drawing"))).merged()
        pads = db.Region(variant.begin_shapes_rec(paint.layer("Metal1.drawing"))).merged()
        if body.count() != 1 or body.bbox().width() != width or body.bbox().height() != length:
            raise RuntimeError(f"the rhigh PCell drew {body.bbox()} of body for w = {self.w} um, l = {self.l} um")
        if pads.count() != 2:
            raise RuntimeError(f"the rhigh PCell drew {pads.count()} Metal1 pads, not 2")
        body = body.bbox()
        bottom, top = sorted((pad.bbox() for pad in pads.each()), key=lambda box: box.bottom)

        # bodies from y = 0 to l, the first at x = 0
        pitch = width + SEGMENT_SPACE
        placed = []
        for index in range(len(self.order)):
            shift = db.Trans(index * pitch - body.left, -body.bottom)
            if index == 0:
                first.transform(shift)
            else:
                paint.cell.insert(db.CellInstArray(variant.cell_index(), shift))
            placed.append(Segment(body.transformed(shift), bottom.transformed(shift), top.transformed(shift)))
        return placed

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        paint = Painter(self.kit, layout, cell)
        segments = self.place(paint)
        order = self.order

        # series links, nested by depth: a segment's top joins the next
        # within a group, its bottom the next across groups
        outer = {"top": 0, "bottom": 0}
        links = self.links(order)
        for side, left, right in links:
            depth = (right - left + 1) // 2
            reach = self.link(paint, segments[left], segments[right], side, depth)
            outer[side] = max(outer[side], reach)

        # ports: the first segment's bottom to the left edge, the last
        # segment's free end to the right edge, on one track per resistor
        terminals = []
        for resistor in range(self.resistors):
            first = order.index((resistor, 0))
            last = order.index((resistor, self.segments - 1))
            last_side = "bottom" if self.segments % 2 == 0 else "top"
            terminals.append((f"A{resistor + 1}", segments[first], "bottom", resistor, "left"))
            terminals.append((f"B{resistor + 1}", segments[last], last_side, resistor, "right"))
        tracks = []
        for net, segment, side, index, edge in terminals:
            y, reach = self.port_via(paint, segment, side, index)
            outer[side] = max(outer[side], reach)
            tracks.append((net, segment, y, edge))

        # ring around the row, clear of the links and the EXTBlock
        extblock = db.Region(cell.begin_shapes_rec(paint.layer("EXTBlock.drawing"))).bbox()
        pad_low, pad_high = segments[0].bottom.bottom, segments[0].top.top
        inner_bottom = grid_down(min(extblock.bottom - EXTBLOCK_SPACE, pad_low - outer["bottom"] - RING_CLEAR))
        inner_top = grid_up(max(extblock.top + EXTBLOCK_SPACE, pad_high + outer["top"] + RING_CLEAR))
        inner_left = grid_down(extblock.left - EXTBLOCK_SPACE)
        inner_right = grid_up(extblock.right + EXTBLOCK_SPACE)
        inner = (inner_left + EXTBLOCK_SPACE, inner_bottom + EXTBLOCK_SPACE,
                 inner_right - EXTBLOCK_SPACE, inner_top - EXTBLOCK_SPACE)
        ring = GuardRing(f"{self.name}_ring", kit=self.kit, inner=tuple(um(value) for value in inner),
                         width=um(RING), kind="p", spacing=um(EXTBLOCK_SPACE), net="VSS")
        ring.place(paint)
        left, right = inner_left - RING, inner_right

        # dummies straight to the ring at both ends
        for index in (0, len(segments) - 1):
            centre = segments[index].centre
            half = LINK // 2
            paint.box("Metal1.drawing", centre - half, inner_bottom, centre + half, segments[index].bottom.top)
            paint.box("Metal1.drawing", centre - half, segments[index].top.bottom, centre + half, inner_top)

        # Metal2 tracks past the ring's pSD to the cell edge
        start, _, end, _ = ring.extent_nm
        half = rows.TRACK_HALF
        for net, segment, y, edge in tracks:
            if edge == "left":
                rows.track(paint, y, start, segment.centre + half)
                paint.label(net, 2, start, y - half, inner_left, y + half)
            else:
                rows.track(paint, y, segment.centre - half, end)
                paint.label(net, 2, right, y - half, end, y + half)
        paint.frame()
        return cell

    def links(self, order: list) -> list[tuple[str, int, int]]:
        """(side, left column, right column) of every series link."""
        column = {place: index for index, place in enumerate(order) if place is not None}
        found = []
        for resistor in range(self.resistors):
            for segment in range(self.segments - 1):
                side = "top" if segment % 2 == 0 else "bottom"
                here, there = column[(resistor, segment)], column[(resistor, segment + 1)]
                found.append((side, min(here, there), max(here, there)))
        return found

    @staticmethod
    def level(pad: db.Box, side: str, depth: int) -> tuple[int, int]:
        """Lower and upper y of the Metal1 link of a depth at one end."""
        if depth == 1:
            return pad.bottom, pad.top
        reach = LINK_SPACE + (depth - 2) * LINK_PITCH
        if side == "top":
            return pad.top + reach, pad.top + reach + LINK
        return pad.bottom - reach - LINK, pad.bottom - reach

    def link(self, paint: Painter, left: Segment, right: Segment, side: str, depth: int) -> int:
        """Joins two segment ends through a Metal1 bar at the depth's level.

        Returns how far the bar reaches past the end pads.
        """
        pad_left = left.top if side == "top" else left.bottom
        pad_right = right.top if side == "top" else right.bottom
        low, high = self.level(pad_left, side, depth)
        half = LINK // 2
        paint.box("Metal1.drawing", left.centre - half, low, right.centre + half, high)
        for segment, pad in ((left, pad_left), (right, pad_right)):
            stub_low, stub_high = min(low, pad.bottom), max(high, pad.top)
            paint.box("Metal1.drawing", segment.centre - half, stub_low, segment.centre + half, stub_high)
        return high - pad_left.top if side == "top" else pad_left.bottom - low

    @staticmethod
    def port_via(paint: Painter, segment: Segment, side: str, index: int) -> tuple[int, int]:
        """A Via1 on a Metal1 stub from one segment end to its port track.

        Returns the track's y and how far its landing pads reach past the end pad.
        """
        pad = segment.top if side == "top" else segment.bottom
        offset = TRACK_GAP + index * rows.TRACK_PITCH
        y = pad.top + offset if side == "top" else pad.bottom - offset
        half = LINK // 2
        low, high = min(y, pad.bottom), max(y, pad.top)
        paint.box("Metal1.drawing", segment.centre - half, low, segment.centre + half, high)
        paint.via1(segment.centre, y)
        landing = paint.rule("V1.a") // 2 + paint.rule("V1.c1")
        return y, offset + landing
