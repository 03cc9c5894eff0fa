"""Rows of single-finger units of one model, with the body tie that the model needs."""

from dataclasses import dataclass

from elect.draw import Painter, grid_up, um
from elect.primitive import Primitive, check_finger, check_length
from elect.primitives.guard_ring import GuardRing
from elect.rows import RING, RING_CLEAR, TAP, TAP_GAP, WELL

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
UNIT_SPACE = 210    # Activ to Activ between units (Act.b)
RING_SPACE = 600    # NMOS Activ to ring Activ: the ring's pSD stays 0.3 um off every gate (pSD.j)


@dataclass(frozen=True)
class UnitRow(Primitive):
    """The shared part of Mirror and Pair: model, unit finger, length and body."""

    model: str = "sg13_lv_nmos"
    finger: float = 2.0
    l: float = 1.0

    def __post_init__(self):
        super().__post_init__()
        if self.model not in MODELS:
            raise ValueError(f"model = {self.model!r} is not one of {', '.join(MODELS)}")
        check_finger("finger", self.finger)
        check_length("l", self.l)

    @property
    def nmos(self) -> bool:
        return self.model == "sg13_lv_nmos"

    @property
    def body(self) -> str:
        """The body port, named after the supply that OTA3 ties it to."""
        return "VSS" if self.nmos else "VDD"

    @property
    def origin(self) -> tuple[int, int]:
        """Lower left Activ corner of the first unit, inside a p+ ring (NMOS) or above a well tie (PMOS)."""
        if self.nmos:
            return RING + RING_SPACE, RING + RING_SPACE
        return WELL, WELL + TAP + TAP_GAP

    def tie(self, paint: Painter, row_right: int, device_top: int, highest: int) -> tuple[int, int, int]:
        """Draws the body tie around units that end at row_right and device_top.

        highest is the top of the Metal1 above the last row. Returns where
        the Metal2 tracks start and end and where the left port labels end.
        """
        if self.nmos:
            right = row_right + RING_SPACE
            top = grid_up(max(device_top + RING_SPACE, highest + RING_CLEAR))
            inner = (RING + RING_SPACE, RING + RING_SPACE, right - RING_SPACE, top - RING_SPACE)
            ring = GuardRing(f"{self.name}_ring", kit=self.kit, inner=tuple(um(value) for value in inner),
                             width=um(RING), kind="p", spacing=um(RING_SPACE), net=self.body)
            ring.place(paint)
            start, _, end, _ = ring.extent_nm
            return start, end, RING

        left = self.origin[0]
        width = row_right + WELL
        paint.box("NWell.drawing", 0, 0, width, device_top + WELL)
        tie = (left, WELL, row_right, WELL + TAP)
        paint.tap("n", *tie)
        paint.label(self.body, 1, *tie)
        return 0, width, left
