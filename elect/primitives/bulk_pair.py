"""Two bulk-driven PMOS, each in an n-well of its own that is its body port."""

from dataclasses import dataclass

import klayout.db as db

from elect.primitive import Primitive, check_count, check_finger, check_grid, check_range
from elect.primitives.bulk_group import BulkGroup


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

        # length, well space and track room are the group's checks
        self.group()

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

    def group(self) -> BulkGroup:
        """The same devices as a BulkGroup, which draws them."""
        wells = tuple((f"{device}{index + 1}", fingers, f"D{device}", f"B{device}")
                      for index, (device, fingers) in enumerate(self.wells))
        return BulkGroup(self.name, kit=self.kit, finger=self.finger, l=self.l, wells=wells,
                         well_space=self.well_space)

    def netlist(self) -> str:
        title = (f"BulkPair {self.name}: two sg13_lv_pmos, each body its own n-well, inside a p+ ring "
                 "on VSS and an n+ ring on VDD")
        return self.subckt(title, self.group().devices())

    def draw(self, layout: db.Layout) -> db.Cell:
        return self.group().draw(layout)
