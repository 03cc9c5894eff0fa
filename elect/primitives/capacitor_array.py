"""MIM capacitors built from one cap_cmim unit in a grid, with a ring of dummy units on VSS."""

import math
from dataclasses import dataclass

import klayout.db as db

from elect import kit as kitmod
from elect.draw import Painter, middle, nm
from elect.kit import RULES
from elect.primitive import Primitive, check_count, check_grid, check_range, spice_um

# Below 2.4 um the cmim PCell fits one Vmim row or column and draws a top plate
# 1.26 um wide, under TM1.a, which the kit's DRC refuses. The unit size sweep
# found every side from 2.4 um upwards clean.
LEAST_SIDE_UM = 2.4

# The cmim PCell puts Vmim cuts of 0.42 um at a 1.26 um pitch, 0.36 um inside
# the MIM, and a top plate of 1.26 um per cut row or column (see plate_margin).
VIA_PITCH_UM = 1.26
VIA_MARGIN_UM = 0.12

MOST_SPACE_UM = 20.0
WIDE_METAL_UM = 10.0    # Mn.f applies to Metal5 wider than this

MOST_CAPACITORS = 16
MOST_UNITS = 1000

# Straps between neighbouring units of one capacitor, on TopMetal1 (TM1.a is
# 1.64 um) and on Metal5. The Metal5 ones are kept narrow, because a full fill
# would make the bottom plate wide and call for the Mn.f space.
STRAP = 2000


def plate_margin(side_um: float) -> float:
    """MIM side less the top plate that the cmim PCell draws over it."""
    cuts = math.floor((side_um + VIA_MARGIN_UM) / VIA_PITCH_UM + 1e-3)
    return round(side_um - cuts * VIA_PITCH_UM, 6)


def least_space(w_um: float, l_um: float) -> float:
    """Closest MIM to MIM spacing for units of w x l that keeps neighbouring
    capacitors clean.

    Bottom plates stand MIM.c around each MIM, at Mn.e apart, or at Mn.f once
    a unit's plate is wide enough to hold the 10 um square of that rule. Top
    plates of neighbours stand TM1.b apart.
    """
    wide = min(w_um, l_um) + 2 * RULES["MIM.c"] >= WIDE_METAL_UM
    bottom = 2 * RULES["MIM.c"] + RULES["Mn.f" if wide else "Mn.e"]
    top = RULES["TM1.b"] - min(plate_margin(w_um), plate_margin(l_um))
    least = max(RULES["MIM.b"], bottom, top)
    return round(math.ceil(round(least / kitmod.GRID_UM, 6)) * kitmod.GRID_UM, 6)


def unit_farad(w_um: float, l_um: float) -> float:
    """Capacitance of one unit from the kit's area and perimeter coefficients."""
    return kitmod.MIM_AREA_F_PER_UM2 * w_um * l_um + kitmod.MIM_PERIMETER_F_PER_UM * 2 * (w_um + l_um)


def snake(columns: int, rows: int) -> list[tuple[int, int]]:
    """Grid slots column by column, up the even columns and down the odd ones.

    Any run of slots in this order is joined by neighbours, so each capacitor
    can be strapped in one piece.
    """
    order = []
    for column in range(columns):
        heights = range(rows) if column % 2 == 0 else reversed(range(rows))
        order += [(column, row) for row in heights]
    return order


@dataclass(frozen=True)
class CapacitorArray(Primitive):
    w: float = 10.0
    l: float = 10.0
    counts: tuple = (1,)
    rows: int = 1
    space: float = 1.8
    dummies: bool = True

    def __post_init__(self):
        super().__post_init__()
        for parameter in ("w", "l"):
            check_range(parameter, getattr(self, parameter), LEAST_SIDE_UM, kitmod.MIM_SIDE_UM[1])
            check_grid(parameter, getattr(self, parameter))
        least = round(unit_farad(LEAST_SIDE_UM, LEAST_SIDE_UM) * 1e15, 3)
        check_range("unit", round(self.unit_farad * 1e15, 3), least, round(kitmod.MIM_MAX_F * 1e15, 3), "fF")

        if not isinstance(self.counts, tuple) or not self.counts:
            raise ValueError(f"counts = {self.counts!r} must be a tuple of whole unit counts such as (10, 4)")
        if len(self.counts) > MOST_CAPACITORS:
            raise ValueError(f"counts = {self.counts!r} holds {len(self.counts)} capacitors; "
                             f"allowed 1 to {MOST_CAPACITORS}")
        for index, count in enumerate(self.counts):
            check_count(f"counts[{index}]", count, 1, MOST_UNITS)
        check_count("rows", self.rows, 1, self.units)
        check_range("space", self.space, least_space(self.w, self.l), MOST_SPACE_UM)
        check_grid("space", self.space)
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies = {self.dummies!r} is not True or False")

        # MIM.gR is the kit's recommended most MIM for a whole chip, and the
        # sign-off DRC runs the recommended rules.
        area = round(len(self.slots) * self.w * self.l, 3)
        check_range("MIM area", area, round(LEAST_SIDE_UM ** 2, 3), kitmod.RULES["MIM.gR"], "um2")

    @property
    def unit_farad(self) -> float:
        return unit_farad(self.w, self.l)

    @property
    def units(self) -> int:
        return sum(self.counts)

    @property
    def columns(self) -> int:
        return math.ceil(self.units / self.rows)

    @property
    def slots(self) -> dict[tuple[int, int], int | None]:
        """Capacitor index of each filled grid slot, None for a dummy.

        Capacitors take the inner grid in snake order. With dummies on, a
        ring of them closes the grid and the slots left over are dummies too.
        """
        ring = 1 if self.dummies else 0
        found = {}
        order = snake(self.columns, self.rows)
        capacitors = [index for index, count in enumerate(self.counts) for _ in range(count)]
        for (column, row), index in zip(order, capacitors + [None] * (len(order) - len(capacitors))):
            if index is None and not self.dummies:
                continue
            found[(column + ring, row + ring)] = index
        if self.dummies:
            for column in range(self.columns + 2):
                for row in range(self.rows + 2):
                    found.setdefault((column, row), None)
        return found

    @property
    def ports(self) -> list[str]:
        names = [f"{plate}{index + 1}" for index in range(len(self.counts)) for plate in ("T", "B")]
        return names + (["VSS"] if self.dummies else [])

    def nets(self, index: int | None) -> tuple[str, str]:
        """Top and bottom plate nets of a unit of capacitor index (None for a dummy)."""
        if index is None:
            return "VSS", "VSS"
        return f"T{index + 1}", f"B{index + 1}"

    def netlist(self) -> str:
        size = f"w={spice_um(self.w)} l={spice_um(self.l)}"
        devices = []
        for index, count in enumerate(self.counts):
            top, bottom = self.nets(index)
            devices += [f"XC{index + 1}_{unit + 1} {top} {bottom} cap_cmim {size}" for unit in range(count)]
        dummies = [slot for slot, owner in self.slots.items() if owner is None]
        devices += [f"XD{unit + 1} VSS VSS cap_cmim {size}" for unit in range(len(dummies))]
        counts = ", ".join(str(count) for count in self.counts)
        title = (f"CapacitorArray {self.name}: cap_cmim units of {self.w:g} x {self.l:g} um, "
                 f"counts {counts}, {len(dummies)} dummies")
        return self.subckt(title, devices)

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        paint = Painter(self.kit, layout, cell)
        width, length, space = nm(self.w), nm(self.l), nm(self.space)
        pitch_x, pitch_y = width + space, length + space
        enclosure = paint.rule("MIM.c")

        # one PCell variant, placed at every filled slot
        variant, first = paint.pcell("cmim", {"w": f"{self.w}u", "l": f"{self.l}u"})
        mim = db.Region(variant.begin_shapes_rec(paint.layer("MIM.drawing"))).merged().bbox()
        plate = db.Region(variant.begin_shapes_rec(paint.layer("TopMetal1.drawing"))).merged().bbox()
        if mim != db.Box(0, 0, width, length):
            raise RuntimeError(f"the cmim PCell drew its MIM at {mim} for a {width} x {length} nm unit")
        slots = self.slots
        first.delete()
        for column, row in slots:
            cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(column * pitch_x, row * pitch_y)))

        def owner(column: int, row: int):
            return slots.get((column, row), "empty")

        # bottom plates: Metal5 straps across the gap to each neighbour of the
        # same capacitor
        half = STRAP // 2
        centre_x, centre_y = middle(0, width), middle(0, length)
        for (column, row), index in slots.items():
            x, y = column * pitch_x, row * pitch_y
            if owner(column + 1, row) == index:
                paint.box("Metal5.drawing", x + width, y + centre_y - half, x + pitch_x, y + centre_y + half)
            if owner(column, row + 1) == index:
                paint.box("Metal5.drawing", x + centre_x - half, y + length, x + centre_x + half, y + pitch_y)

        # top plates: TopMetal1 straps across the gap at the plate centres
        via = paint.rule("TV1.a") // 2
        for (column, row), index in slots.items():
            x, y = column * pitch_x, row * pitch_y
            if owner(column + 1, row) == index:
                paint.box("TopMetal1.drawing", x + plate.right - STRAP, y + centre_y - half,
                          x + pitch_x + plate.left + STRAP, y + centre_y + half)
                if index is None:
                    gap = middle(x + width, x + pitch_x)
                    paint.box("TopVia1.drawing", gap - via, y + centre_y - via, gap + via, y + centre_y + via)
            if owner(column, row + 1) == index:
                paint.box("TopMetal1.drawing", x + centre_x - half, y + plate.top - STRAP,
                          x + centre_x + half, y + pitch_y + plate.bottom + STRAP)
                if index is None:
                    gap = middle(y + length, y + pitch_y)
                    paint.box("TopVia1.drawing", x + centre_x - via, gap - via, x + centre_x + via, gap + via)

        # ports on the plates of each capacitor's first unit, and of the
        # first dummy
        ring = 1 if self.dummies else 0
        firsts = {}
        for column, row in snake(self.columns, self.rows):
            firsts.setdefault(owner(column + ring, row + ring), (column + ring, row + ring))
        if self.dummies:
            firsts[None] = (0, 0)
        for index, (column, row) in firsts.items():
            if index == "empty":
                continue
            top, bottom_net = self.nets(index)
            x, y = column * pitch_x, row * pitch_y
            paint.label(top, "TopMetal1", x + plate.left, y + plate.bottom, x + plate.right, y + plate.top)
            paint.label(bottom_net, 5, x - enclosure, y - enclosure, x + width + enclosure, y + length + enclosure)
        paint.frame()
        return cell
