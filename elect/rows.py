"""Transistor rows from the kit's PCells, with a gate strip and Metal2 tracks."""

from dataclasses import dataclass

import klayout.db as db

from elect.draw import Painter, grid_up, middle, nm, um
from elect.kit import RULES

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# Tracks over the Activ: 0.29 um of Metal2 (the via and its endcaps) at a
# 0.5 um pitch, the first centred 0.25 um above the Activ edge.
TRACK_FIRST = 250
TRACK_PITCH = 500
TRACK_HALF = 145

# Gate strip above the Activ: a poly bar 0.34 um tall, 0.3 um clear of the
# Activ, with one row of contacts under a Metal1 strip that takes a Via1.
GATE_GAP = 300
GATE_BAR = 340
GATE_TOP = GATE_GAP + GATE_BAR

# Ties and wells around a row
RING = 360          # p+ ring Activ width
TAP = 360           # n+ well tie height
TAP_GAP = 500       # well tie to device Activ
WELL = nm(max(RULES["NW.c"], RULES["NW.e"]))   # NWell enclosure of every Activ inside it
RING_CLEAR = grid_up(nm(RULES["M1.e"]) + 25)    # gate strip Metal1 to the wide ring Metal1


def tracks_fit(finger_nm: int, count: int) -> bool:
    return TRACK_FIRST + (count - 1) * TRACK_PITCH + TRACK_HALF <= finger_nm


def least_finger_um(count: int) -> float:
    return um(grid_up(TRACK_FIRST + (count - 1) * TRACK_PITCH + TRACK_HALF))


def track_y(y: int, index: int) -> int:
    return y + TRACK_FIRST + index * TRACK_PITCH


@dataclass
class Device:
    """One placed PCell: its Activ box, Metal1 columns and gate fingers (nm)."""

    activ: db.Box
    columns: list[tuple[int, int]]
    gates: list[tuple[int, int]]

    @property
    def centres(self) -> list[int]:
        return [middle(x0, x1) for x0, x1 in self.columns]


def place(painter: Painter, model: str, finger: int, length: int, fingers: int, x: int, y: int) -> Device:
    """Places one PCell with its Activ's lower left corner at (x, y)."""
    params = {"model": model, "w": f"{um(finger * fingers)}u", "l": f"{um(length)}u", "ng": fingers}
    variant, instance = painter.pcell(PCELLS[model], params)
    activ = db.Region(variant.begin_shapes_rec(painter.layer("Activ.drawing"))).merged().bbox()
    metal = db.Region(variant.begin_shapes_rec(painter.layer("Metal1.drawing"))).merged()
    poly = db.Region(variant.begin_shapes_rec(painter.layer("GatPoly.drawing"))).merged()
    if activ.height() != finger:
        raise RuntimeError(f"the {model} PCell drew {activ.height()} nm of Activ for a {finger} nm finger")
    columns = sorted((box.left, box.right) for box in (p.bbox() for p in metal.each()))
    gates = sorted((box.left, box.right) for box in (p.bbox() for p in poly.each()))
    if len(columns) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"the {model} PCell drew {len(columns)} columns and {len(gates)} gates "
                           f"for {fingers} fingers")

    # move the instance so that the Activ corner lands on (x, y)
    shift = db.Trans(x - activ.left, y - activ.bottom)
    instance.transform(shift)
    dx = x - activ.left
    return Device(activ.transformed(shift),
                  [(a + dx, b + dx) for a, b in columns],
                  [(a + dx, b + dx) for a, b in gates])


def gate_strip(painter: Painter, gates: list[tuple[int, int]], top: int) -> tuple[int, int, int, int]:
    """Joins gate fingers above an Activ whose top edge is at y = top.

    Returns the Metal1 strip (x0, y0, x1, y1), which holds a Via1 at its
    centre line.
    """
    left = min(x0 for x0, _ in gates)
    right = max(x1 for _, x1 in gates)
    enclosure = painter.rule("Cnt.d")
    least = painter.rule("Cnt.a") + 2 * enclosure
    if right - left < least:
        left = middle(left, right) - least // 2
        right = grid_up(left + least)
    bar0, bar1 = top + GATE_GAP, top + GATE_GAP + GATE_BAR
    for x0, x1 in gates:
        painter.box("GatPoly.drawing", x0, top, x1, bar0)
    painter.box("GatPoly.drawing", left, bar0, right, bar1)
    centre = middle(bar0, bar1)
    size = painter.rule("Cnt.a")
    painter.contacts(left + enclosure, centre - size // 2, right - enclosure, centre + size // 2)
    # A short single gate leaves the strip under the Metal1 area rule (M1.d),
    # so the strip grows about its centre until it holds that area.
    half = TRACK_HALF
    least = -(-round(painter.kit.rule("M1.d") * 1e6) // (2 * half))
    if right - left < least:
        grow = grid_up(-(-(least - (right - left)) // 2))
        left, right = left - grow, right + grow
    strip = (left, centre - half, right, centre + half)
    painter.box("Metal1.drawing", *strip)
    return strip


def track(painter: Painter, y: int, x0: int, x1: int) -> None:
    painter.box("Metal2.drawing", x0, y - TRACK_HALF, x1, y + TRACK_HALF)
