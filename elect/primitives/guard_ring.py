"""A closed tap ring around a box: p+ on the substrate or n+ in an n-well of its own."""

import re
from dataclasses import dataclass

import klayout.db as db

from elect.draw import Painter, nm, um
from elect.primitive import Primitive, check_grid, check_range

KINDS = ("p", "n")
PORT = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class GuardRing(Primitive):
    """A tap ring with no gap, contacts all round and Metal1 over all of it.

    inner    the box the ring encloses, (x0, y0, x1, y1) in um
    width    width of the ring's Activ in um
    kind     'p' for p+ Activ under pSD on the substrate, 'n' for n+ Activ in an n-well
    spacing  inner box to the ring's Activ in um, the same on every side
    net      the port, labelled on the Metal1 of the bottom side
    bars     left edges in um of extra vertical bars that split the hole into windows
    """

    inner: tuple = (0.0, 0.0, 10.0, 10.0)
    width: float = 0.36
    kind: str = "p"
    spacing: float = 0.5
    net: str = "VSS"
    bars: tuple = ()

    def __post_init__(self):
        super().__post_init__()
        if self.kind not in KINDS:
            raise ValueError(f"kind = {self.kind!r} is not 'p' or 'n'")
        if not isinstance(self.net, str) or not PORT.match(self.net):
            raise ValueError(f"net = {self.net!r} must be letters, digits and '_', starting with a letter")
        if not isinstance(self.inner, tuple) or len(self.inner) != 4:
            raise ValueError(f"inner = {self.inner!r} must be a tuple (x0, y0, x1, y1) in um")
        for name, value in zip(("x0", "y0", "x1", "y1"), self.inner):
            check_range(f"inner {name}", value, -10000.0, 10000.0)
            check_grid(f"inner {name}", value)
        x0, y0, x1, y1 = self.inner
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"inner = {self.inner!r} is an empty box; x1 must exceed x0 and y1 exceed y0")

        # one row of contacts with their Activ enclosure on both sides
        least_width = round(self.kit.rule("Cnt.a") + 2 * self.kit.rule("Cnt.c"), 6)
        check_range("width", self.width, least_width, 10.0)
        check_grid("width", self.width)

        # A p+ ring needs Act.b to what it encloses. An n+ ring also needs
        # its n-well (NW.e) to stay NW.f off a substrate tie inside it.
        if self.kind == "p":
            least_spacing = self.kit.rule("Act.b")
        else:
            least_spacing = round(self.kit.rule("NW.e") + self.kit.rule("NW.f"), 6)
        check_range("spacing", self.spacing, least_spacing, 1000.0)
        check_grid("spacing", self.spacing)

        # Windows of an n+ ring keep the n-wells around their sides NW.b apart.
        if self.kind == "p":
            gap = self.kit.rule("Act.b")
        else:
            gap = round(2 * self.kit.rule("NW.e") + self.kit.rule("NW.b"), 6)
        low, bottom, high, top = (um(value) for value in self.hole_nm)
        if min(high - low, top - bottom) < gap - 1e-9:
            raise ValueError(f"inner = {self.inner!r} with spacing {self.spacing} um leaves a hole "
                             f"narrower than {gap} um")
        if not isinstance(self.bars, tuple):
            raise ValueError(f"bars = {self.bars!r} must be a tuple of x positions in um")
        for index, x in enumerate(self.bars):
            check_range(f"bars[{index}]", x, round(low + gap, 6), round(high - gap - self.width, 6))
            check_grid(f"bars[{index}]", x)
            if index and x < self.bars[index - 1] + self.width + gap:
                raise ValueError(f"bars[{index}] = {x} um is closer than {gap} um to the bar before it, "
                                 "or out of order")

    @property
    def ports(self) -> list[str]:
        return [self.net]

    @property
    def hole_nm(self) -> tuple[int, int, int, int]:
        """The inner edge of the ring's Activ."""
        x0, y0, x1, y1 = (nm(value) for value in self.inner)
        space = nm(self.spacing)
        return x0 - space, y0 - space, x1 + space, y1 + space

    @property
    def activ_nm(self) -> tuple[int, int, int, int]:
        """The outer edge of the ring's Activ."""
        x0, y0, x1, y1 = self.hole_nm
        width = nm(self.width)
        return x0 - width, y0 - width, x1 + width, y1 + width

    @property
    def extent_nm(self) -> tuple[int, int, int, int]:
        """The outer edge of everything drawn: the pSD of a p+ ring, the n-well of an n+ ring."""
        grow = nm(self.kit.rule("pSD.c") if self.kind == "p" else self.kit.rule("NW.e"))
        x0, y0, x1, y1 = self.activ_nm
        return x0 - grow, y0 - grow, x1 + grow, y1 + grow

    def netlist(self) -> str:
        kind = "p+ ring on the substrate" if self.kind == "p" else "n+ ring in its own n-well"
        return self.subckt(f"GuardRing {self.name}: {kind}, no device", [])

    def place(self, paint: Painter) -> None:
        """Draws the ring into the painter's cell at the ring's own coordinates."""
        left, bottom, right, top = self.activ_nm
        width = nm(self.width)
        hole = self.hole_nm
        columns = [(left, left + width)]
        columns += [(nm(x), nm(x) + width) for x in self.bars]
        columns.append((right - width, right))

        # top and bottom sides run the full width, the bars fill between them
        paint.tap(self.kind, left, bottom, right, bottom + width)
        paint.tap(self.kind, left, top - width, right, top)
        space = paint.rule("Cnt.b")
        inset = paint.rule("Cnt.c")
        for x0, x1 in columns:
            paint.tap(self.kind, x0, bottom + width, x1, top - width, contacts=False)
            paint.contacts(x0 + inset, bottom + width + space - inset, x1 - inset, top - width - space + inset)

        # the n-well of an n+ ring encloses its Activ on both sides of every bar
        if self.kind == "n":
            grow = paint.rule("NW.e")
            paint.box("NWell.drawing", left - grow, bottom - grow, right + grow, hole[1] + grow)
            paint.box("NWell.drawing", left - grow, hole[3] - grow, right + grow, top + grow)
            for x0, x1 in columns:
                paint.box("NWell.drawing", x0 - grow, hole[1] + grow, x1 + grow, hole[3] - grow)

        paint.label(self.net, 1, left, bottom, right, bottom + width)

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        paint = Painter(self.kit, layout, cell)
        self.place(paint)
        paint.frame()
        return cell
