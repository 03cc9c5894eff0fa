"""Wires, via stacks and labelled pins between placed cells, Metal1 to TopMetal1. Coordinates are nm."""

from dataclasses import dataclass

import klayout.db as db

from elect.draw import GRID_NM, Painter, grid_down, grid_up

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def metal_name(level: int) -> str:
    return METALS[level - 1]


@dataclass(frozen=True)
class Pin:
    """A labelled pin shape of a placed cell."""

    port: str
    level: int
    box: db.Box


def pins(layout: db.Layout, paint: Painter, cell: db.Cell, trans: db.Trans) -> dict[str, list[Pin]]:
    """The labelled pins of a cell's own shapes, moved by trans, by port name."""
    found = {}
    for level, metal in enumerate(METALS, start=1):
        shapes = db.Region(cell.shapes(paint.layer(f"{metal}.pin")))
        for text in cell.shapes(paint.layer(f"{metal}.text")).each():
            if not text.is_text():
                continue
            point = db.Point(text.text_pos.x, text.text_pos.y)
            under = [polygon.bbox() for polygon in shapes.each() if polygon.bbox().contains(point)]
            if len(under) != 1:
                raise RuntimeError(f"{cell.name}: the label {text.text_string} on {metal} "
                                   f"lies on {len(under)} pin shapes")
            found.setdefault(text.text_string, []).append(Pin(text.text_string, level, under[0].transformed(trans)))
    return found


class Wiring:
    """Draws straight wires and via stacks into a cell through a Painter.

    width: the least width of Metal2 to Metal5 (Mn.a)
    pad: the square metal around a Via1 to Via4 cut (Vn.a, Vn.c1)
    least_area: the least area of Metal2 to Metal5 in nm2 (Mn.d)
    top_below, top_above: half sides of the Metal5 and TopMetal1 pads of a TopVia1
    """

    def __init__(self, paint: Painter):
        self.paint = paint
        self.width = paint.rule("Mn.a")
        self.pad = paint.rule("Vn.a") + 2 * paint.rule("Vn.c1")
        self.least_area = round(paint.kit.rule("Mn.d") * 1e6)
        half = paint.rule("TV1.a") // 2
        self.top_below = half + paint.rule("TV1.c")
        self.top_above = max(half + paint.rule("TV1.d"), paint.rule("TM1.a") // 2)

    def wire(self, level: int, x0: int, y0: int, x1: int, y1: int, width: int | None = None) -> None:
        """A horizontal or vertical wire between two centre points, ends covered by half a width."""
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire on {metal_name(level)} from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
        half = (self.width if width is None else width) // 2
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        self.paint.box(f"{metal_name(level)}.drawing", grid_down(left - half), grid_down(bottom - half),
                       grid_up(right + half), grid_up(top + half))

    def via(self, level: int, x: int, y: int) -> None:
        """One cut from metal level to level + 1 at (x, y), with square pads on both."""
        if level == 1:
            self.paint.via1(x, y)
        elif level == 5:
            self.top_via(x, y)
        else:
            self.paint.via(level, x, y)

    def top_via(self, x: int, y: int) -> None:
        """TopVia1 with its Metal5 pad and a TopMetal1 pad of the least TopMetal1 width."""
        half = self.paint.rule("TV1.a") // 2
        below, above = self.top_below, self.top_above
        self.paint.box("TopVia1.drawing", x - half, y - half, x + half, y + half)
        self.paint.box("Metal5.drawing", x - below, y - below, x + below, y + below)
        self.paint.box("TopMetal1.drawing", x - above, y - above, x + above, y + above)

    def stack(self, x: int, y: int, low: int, high: int) -> None:
        """Cuts from level low up to level high at one point.

        A metal that is only a landing between two cuts is stretched along y
        to the least area (Mn.d), since a bare pad is under it.
        """
        for level in range(low, high):
            self.via(level, x, y)
        side = self.pad // 2
        length = grid_up(-(-self.least_area // self.pad)) // 2 + GRID_NM
        for level in range(low + 1, min(high, 5)):
            self.paint.box(f"{metal_name(level)}.drawing", x - side, y - length, x + side, y + length)

    def label(self, net: str, level: int, x: int, y: int, width: int | None = None,
              length: int | None = None) -> None:
        """A port label on a pin box centred at (x, y), a least-width line two pads long unless given."""
        width = self.width if width is None else width
        length = 2 * self.pad if length is None else length
        self.paint.label(net, metal_name(level), grid_down(x - width // 2), grid_down(y - length // 2),
                         grid_up(x + width // 2), grid_up(y + length // 2))
