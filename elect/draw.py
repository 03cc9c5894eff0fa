"""Drawing helpers shared by the primitives. Coordinates are integer nm."""

from dataclasses import dataclass

import klayout.db as db

from elect.kit import DBU_UM, GRID_UM, Kit

GRID_NM = round(GRID_UM / DBU_UM)


def nm(value_um: float) -> int:
    return round(value_um / DBU_UM)


def um(value_nm: int) -> float:
    return round(value_nm * DBU_UM, 6)


def grid_up(value_nm: int) -> int:
    return -(-value_nm // GRID_NM) * GRID_NM


def grid_down(value_nm: int) -> int:
    return (value_nm // GRID_NM) * GRID_NM


def middle(low_nm: int, high_nm: int) -> int:
    """The grid point at or just below the centre of a span."""
    return grid_down((low_nm + high_nm) // 2)


@dataclass
class Painter:
    """Draws boxes, contacts, vias, taps and labels into one cell."""

    kit: Kit
    layout: db.Layout
    cell: db.Cell

    def rule(self, name: str) -> int:
        return nm(self.kit.rule(name))

    def layer(self, name: str) -> int:
        number, datatype = self.kit.layers[name]
        return self.layout.layer(number, datatype)

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        for value in (x0, y0, x1, y1):
            if value % GRID_NM:
                raise ValueError(f"coordinate {um(value)} um on {layer} is off the {GRID_UM} um grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box ({x0}, {y0}; {x1}, {y1}) on {layer}")
        shape = db.Box(x0, y0, x1, y1)
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def cuts(self, layer: str, size: int, space: int, x0: int, y0: int, x1: int, y1: int) -> int:
        """Fills a box with square cuts, centred, and returns how many."""
        pitch = size + space
        columns = (x1 - x0 + space) // pitch
        rows = (y1 - y0 + space) // pitch
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a {layer} cut in ({um(x0)}, {um(y0)}; {um(x1)}, {um(y1)}) um")
        left = grid_down(x0 + (x1 - x0 - (columns * pitch - space)) // 2)
        bottom = grid_down(y0 + (y1 - y0 - (rows * pitch - space)) // 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def contacts(self, x0: int, y0: int, x1: int, y1: int) -> int:
        return self.cuts("Cont.drawing", self.rule("Cnt.a"), self.rule("Cnt.b"), x0, y0, x1, y1)

    def via1(self, x: int, y: int) -> None:
        """One Via1 centred at (x, y) with Metal1 and Metal2 landing pads.

        Both pads carry the endcap on every side, because the columns it lands
        on are narrower than the cut.
        """
        half = self.rule("V1.a") // 2
        cap1 = self.rule("V1.c1")
        cap2 = self.rule("Mn.c1")
        self.box("Via1.drawing", x - half, y - half, x + half, y + half)
        self.box("Metal1.drawing", x - half - cap1, y - half - cap1, x + half + cap1, y + half + cap1)
        self.box("Metal2.drawing", x - half - cap2, y - half - cap2, x + half + cap2, y + half + cap2)

    def via2(self, x: int, y: int) -> None:
        """One Via2 centred at (x, y) with Metal2 and Metal3 landing pads."""
        self.via(2, x, y)

    def via(self, level: int, x: int, y: int) -> None:
        """One Via2, Via3 or Via4 centred at (x, y), with square pads on the metals below and above."""
        if level not in (2, 3, 4):
            raise ValueError(f"Via{level} is not one of Via2 to Via4")
        half = self.rule("Vn.a") // 2
        cap = self.rule("Vn.c1")
        self.box(f"Via{level}.drawing", x - half, y - half, x + half, y + half)
        for metal in (f"Metal{level}.drawing", f"Metal{level + 1}.drawing"):
            self.box(metal, x - half - cap, y - half - cap, x + half + cap, y + half + cap)

    def tap(self, kind: str, x0: int, y0: int, x1: int, y1: int, contacts: bool = True) -> None:
        """A substrate tie (kind 'p', P+ Activ) or a well tie (kind 'n', N+ Activ)."""
        if kind not in ("p", "n"):
            raise ValueError(f"tap kind {kind!r} is not 'p' or 'n'")
        self.box("Activ.drawing", x0, y0, x1, y1)
        if kind == "p":
            grow = self.rule("pSD.c")
            self.box("pSD.drawing", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
        self.box("Metal1.drawing", x0, y0, x1, y1)
        if contacts:
            inset = self.rule("Cnt.c")
            self.contacts(x0 + inset, y0 + inset, x1 - inset, y1 - inset)

    def frame(self) -> db.Box:
        """Moves the drawing to the origin and marks its extent with prBoundary."""
        extent = self.cell.bbox()
        self.cell.transform(db.Trans(-extent.left, -extent.bottom))
        return self.box("prBoundary.drawing", 0, 0, extent.width(), extent.height())

    def label(self, net: str, metal: int | str, x0: int, y0: int, x1: int, y1: int) -> None:
        """A port: a pin box and a text on a metal given by number or by name (TopMetal1)."""
        name = metal if isinstance(metal, str) else f"Metal{metal}"
        self.box(f"{name}.pin", x0, y0, x1, y1)
        text = db.Text(net, db.Trans(middle(x0, x1), middle(y0, y1)))
        self.cell.shapes(self.layer(f"{name}.text")).insert(text)

    def pcell(self, name: str, params: dict) -> tuple[db.Cell, db.Instance]:
        """Places a kit SG13_dev PCell at the origin."""
        self.kit.load_pcells()
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"the SG13_dev library has no PCell {name}")
        instance = self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        return variant, instance
