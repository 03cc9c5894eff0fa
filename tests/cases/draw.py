"""Draws the check cases of tests/cases/*.toml, one GDS and one top cell each.

Run as `python tests/cases/draw.py OUTDIR` to write every case to OUTDIR/NAME.gds.
"""

import sys
import tomllib
from pathlib import Path

CASES = Path(__file__).resolve().parent

if __name__ == "__main__":
    sys.path.insert(0, str(CASES.parents[1]))

import klayout.db as db  # noqa: E402

from elect.draw import Painter, middle, nm  # noqa: E402
from elect.kit import Kit  # noqa: E402
from elect.primitive import new_layout  # noqa: E402
from elect.rows import TAP, TAP_GAP, WELL  # noqa: E402

GATE = 500
GATE_END = 180


def names() -> list[str]:
    return sorted(path.stem for path in CASES.glob("*.toml"))


def load(name: str) -> dict:
    with (CASES / f"{name}.toml").open("rb") as stream:
        return tomllib.load(stream)


def box_nm(values) -> tuple[int, int, int, int]:
    if len(values) != 4:
        raise ValueError(f"a box needs four coordinates, not {values!r}")
    return tuple(nm(value) for value in values)


class Drawer:
    def __init__(self, kit: Kit, layout: db.Layout, cell: db.Cell):
        self.paint = Painter(kit, layout, cell)
        self.layout = layout
        self.cell = cell

    def box(self, layer: str, at) -> None:
        if "/" in layer:
            number, datatype = (int(word) for word in layer.split("/"))
            self.cell.shapes(self.layout.layer(number, datatype)).insert(db.Box(*box_nm(at)))
            return
        self.paint.box(layer if "." in layer else f"{layer}.drawing", *box_nm(at))

    def label(self, layer: str, net: str, at) -> None:
        x, y = (nm(value) for value in at)
        text = db.Text(net, db.Trans(x, y))
        self.cell.shapes(self.paint.layer(f"{layer}.text")).insert(text)

    def tap(self, kind: str, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> None:
        self.paint.tap(kind, x0, y0, x1, y1)
        if net:
            self.paint.label(net, 1, x0, y0, x1, y1)

    def annulus(self, layer: str, outer, hole) -> None:
        x0, y0, x1, y1 = outer
        h0, v0, h1, v1 = hole
        for part in ((x0, y0, x1, v0), (x0, v1, x1, y1), (x0, v0, h0, v1), (h1, v0, x1, v1)):
            self.paint.box(layer, *part)

    def well(self, at, net: str | None = None, hole=None, tap=None) -> None:
        outer = box_nm(at)
        if hole is None:
            self.paint.box("NWell.drawing", *outer)
        else:
            self.annulus("NWell.drawing", outer, box_nm(hole))
        if tap is None:
            if hole is not None:
                raise ValueError("a well with a hole needs its tap centre")
            x, y = middle(outer[0], outer[2]), middle(outer[1], outer[3])
        else:
            x, y = (nm(value) for value in tap)
        half = TAP // 2
        self.tap("n", x - half, y - half, x + half, y + half, net)

    def pmos(self, well, net: str | None = None) -> None:
        """An n-well with its tap along the bottom and a p+ device with one gate above it."""
        x0, y0, x1, y1 = box_nm(well)
        self.paint.box("NWell.drawing", x0, y0, x1, y1)
        left, right = x0 + WELL, x1 - WELL
        tap_top = y0 + WELL + TAP
        self.tap("n", left, y0 + WELL, right, tap_top, net)
        bottom, top = tap_top + TAP_GAP, y1 - WELL
        if top - bottom < GATE or right - left < 2 * GATE:
            raise ValueError(f"the well {well} is too small for a PMOS")
        self.paint.box("Activ.drawing", left, bottom, right, top)
        grow = self.paint.rule("pSD.c")
        self.paint.box("pSD.drawing", left - grow, bottom - grow, right + grow, top + grow)
        centre = middle(left, right)
        self.paint.box("GatPoly.drawing", centre - GATE // 2, bottom - GATE_END, centre + GATE // 2, top + GATE_END)

    def ring(self, kind: str, outer, width: float, net: str | None = None, gap: float = 0.0,
             open_corner: bool = False) -> None:
        """A tap ring of four bars, with an optional cut in the bottom bar or a corner left out.

        An n ring sits in an n-well annulus that encloses it by NW.c.
        """
        x0, y0, x1, y1 = box_nm(outer)
        size = nm(width)
        bottom_left = x0 + size if open_corner else x0
        left_bottom = y0 + size
        if gap:
            cut = nm(gap)
            centre = middle(x0, x1)
            self.paint.tap(kind, bottom_left, y0, centre, y0 + size)
            self.paint.tap(kind, centre + cut, y0, x1, y0 + size)
        else:
            self.paint.tap(kind, bottom_left, y0, x1, y0 + size)
        self.paint.tap(kind, x0, y1 - size, x1, y1)
        self.paint.tap(kind, x0, left_bottom, x0 + size, y1 - size)
        self.paint.tap(kind, x1 - size, y0 + size, x1, y1 - size)
        if net:
            self.paint.label(net, 1, x0, y1 - size, x1, y1)
        if kind == "n":
            grow = WELL
            self.annulus("NWell.drawing", (x0 - grow, y0 - grow, x1 + grow, y1 + grow),
                         (x0 + size + grow, y0 + size + grow, x1 - size - grow, y1 - size - grow))


def draw(name: str, path: Path, kit: Kit | None = None) -> Path:
    case = load(name)
    layout = new_layout()
    cell = layout.create_cell(name)
    drawer = Drawer(kit or Kit(), layout, cell)
    for item in case.get("box", []):
        drawer.box(item["layer"], item["at"])
    for item in case.get("tap", []):
        drawer.tap(item["kind"], *box_nm(item["at"]), item.get("net"))
    for item in case.get("well", []):
        drawer.well(item["at"], item.get("net"), item.get("hole"), item.get("tap"))
    for item in case.get("pmos", []):
        drawer.pmos(item["well"], item.get("net"))
    for item in case.get("ring", []):
        drawer.ring(item["kind"], item["outer"], item["width"], item.get("net"), item.get("gap", 0.0),
                    item.get("open_corner", False))
    for item in case.get("label", []):
        drawer.label(item["layer"], item["net"], item["at"])

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    return path


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python tests/cases/draw.py OUTDIR", file=sys.stderr)
        return 2
    out = Path(argv[0])
    kit = Kit()
    for name in names():
        print(draw(name, out / f"{name}.gds", kit))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
