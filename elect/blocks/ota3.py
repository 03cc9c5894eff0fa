"""OTA3, the bulk-driven three-stage class-AB OTA, built from its device groups."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from elect import kit as kitmod
from elect.blocks.ota3_layout import Floorplan
from elect.build import flatten_names
from elect.kit import Kit
from elect.lef import write_macro
from elect.primitive import Primitive, check_grid, check_name, check_range, new_layout
from elect.primitives import BulkGroup, CapacitorArray, Mirror, Pair, ResistorArray
from elect.primitives.capacitor_array import LEAST_SIDE_UM, least_space, unit_farad
from elect.sizing.ota3 import (CAPACITOR_STEP_UM, RHIGH_NARROWING_UM, RHIGH_SHEET_OHM, RHIGH_WIDTH_UM,
                                DesignPoint)

PORTS = ("INP", "INN", "OUT", "VCM", "IB", "VDD", "VSS")

# rhigh ends, 80 ohm um each (resistors_mod.lib)
RHIGH_END_OHM_UM = 160.0
RESISTOR_SEGMENTS = 16

# One MIM unit for both capacitors, the sizing's step of 43.0 fF
CAPACITOR_UNIT_UM = CAPACITOR_STEP_UM


def segment_length_um(r_ohm: float, segments: int = RESISTOR_SEGMENTS) -> float:
    """Length of each of the equal rhigh segments that make r_ohm at tt."""
    body = r_ohm / segments - RHIGH_END_OHM_UM / RHIGH_WIDTH_UM
    length = body * (RHIGH_WIDTH_UM - RHIGH_NARROWING_UM) / RHIGH_SHEET_OHM
    return kitmod.snap(length)


def capacitor_units(farad: float, unit_um: float = CAPACITOR_UNIT_UM) -> int:
    return max(1, round(farad / unit_farad(unit_um, unit_um)))


@dataclass(frozen=True)
class Ota3:
    """The amplifier as instances of one primitive a device group.

    point: the sized design point, elect/sizing/ota3.toml
    name: the top subcircuit
    unit_um: side of the square MIM unit that CC1 and CC2 are built from
    tracking: MR and M6 split into halves whose wells sit on INP and on INN, so that
        the bias follows the input common mode; the block then has no VCM port
    """

    point: DesignPoint
    name: str = "ota3"
    unit_um: float = CAPACITOR_UNIT_UM
    tracking: bool = False
    kit: Kit = field(default_factory=Kit, repr=False, compare=False)

    def __post_init__(self):
        check_name(self.name)
        if not isinstance(self.point, DesignPoint):
            raise ValueError(f"point = {self.point!r} is not a DesignPoint")
        check_range("unit_um", self.unit_um, LEAST_SIDE_UM, kitmod.MIM_SIDE_UM[1])
        check_grid("unit_um", self.unit_um)
        if not isinstance(self.tracking, bool):
            raise ValueError(f"tracking = {self.tracking!r} is not True or False")
        self.groups()

    @property
    def ports(self) -> list[str]:
        return [port for port in PORTS if not (self.tracking and port == "VCM")]

    def input_group(self) -> BulkGroup:
        """M1 and M2 side by side, then MR and M6 in VCM wells of their own.

        The tracking variant halves the unit finger and doubles every count, so
        each device keeps its width, and gives each half of MR and M6 a well on
        INP or on INN, with M1 and M2 in the middle.
        """
        p = self.point.pmos_input
        counts = p.counts
        if not self.tracking:
            return BulkGroup(f"{self.name}_input", finger=p.finger_um, l=p.l_um,
                             wells=(("M1", counts["m1"], "O1", "INP"),
                                    ("M2", counts["m2"], "O2", "INN"),
                                    ("MR", counts["mr"], "IB", "VCM"),
                                    ("M6", counts["m6"], "N2", "VCM")),
                             gate="IB", source="VDD", dummies=True)
        return BulkGroup(f"{self.name}_input", finger=p.finger_um / 2, l=p.l_um,
                         wells=(("M6P", counts["m6"], "N2", "INP"),
                                ("MRP", counts["mr"], "IB", "INP"),
                                ("M1", 2 * counts["m1"], "O1", "INP"),
                                ("M2", 2 * counts["m2"], "O2", "INN"),
                                ("MRN", counts["mr"], "IB", "INN"),
                                ("M6N", counts["m6"], "N2", "INN")),
                         gate="IB", source="VDD", dummies=True)

    def groups(self) -> dict[str, Primitive]:
        """The device groups by role, each one primitive drawn from the design point."""
        n, q = self.point.nmos, self.point.pmos_output
        cc1, cc2 = capacitor_units(self.point.cc1, self.unit_um), capacitor_units(self.point.cc2, self.unit_um)
        return {
            "input": self.input_group(),
            # M3 (A) and M4 (B)
            "load": Pair(f"{self.name}_load_pair", model=n.model, finger=n.finger_um, l=n.l_um,
                         units=(n.counts["m3"], n.counts["m4"]), pattern="common_centroid",
                         joined=True),
            # M5 and M9 on O2, a unit each, so no common centroid
            "second": Mirror(f"{self.name}_second", model=n.model, finger=n.finger_um, l=n.l_um,
                             ratios=(n.counts["m5"], n.counts["m9"])),
            # M7, which matches no other device
            "sink": Mirror(f"{self.name}_sink", model=n.model, finger=n.finger_um, l=n.l_um,
                           ratios=(n.counts["m7"],)),
            # M8 (A) and the diode M10 (B)
            "output": Pair(f"{self.name}_output_pair", model=q.model, finger=q.finger_um, l=q.l_um,
                           units=(q.counts["m8"], q.counts["m10"]), joined=True),
            # R1 and R2
            "resistors": ResistorArray(f"{self.name}_resistors", w=RHIGH_WIDTH_UM,
                                       l=segment_length_um(self.point.r),
                                       segments=RESISTOR_SEGMENTS, resistors=2),
            # CC1 and CC2, OUT on both bottom plates
            "compensation": CapacitorArray(
                f"{self.name}_compensation", w=self.unit_um, l=self.unit_um,
                counts=(cc1, cc2), rows=math.ceil((cc1 + cc2) / math.ceil(math.sqrt(cc1 + cc2))),
                space=least_space(self.unit_um, self.unit_um), dummies=False),
        }

    def connections(self) -> dict[str, dict[str, str]]:
        """The block net on each port of each group."""
        first = {"O1": "O1", "O2": "O2", "N2": "N2", "IB": "IB", "VDD": "VDD", "INP": "INP",
                 "INN": "INN", "VSS": "VSS"}
        if not self.tracking:
            first["VCM"] = "VCM"
        return {
            "input": first,
            "load": {"DA": "O1", "DB": "O2", "G": "G34", "S": "VSS", "VSS": "VSS"},
            "second": {"D1": "N2", "D2": "N10", "G": "O2", "S": "VSS", "VSS": "VSS"},
            "sink": {"D1": "OUT", "G": "N2", "S": "VSS", "VSS": "VSS"},
            "output": {"DA": "OUT", "DB": "N10", "G": "N10", "S": "VDD", "VDD": "VDD"},
            "resistors": {"A1": "O1", "B1": "G34", "A2": "O2", "B2": "G34", "VSS": "VSS"},
            "compensation": {"T1": "O1", "B1": "OUT", "T2": "N2", "B2": "OUT"},
        }

    def instances(self) -> list[str]:
        groups = self.groups()
        nets = self.connections()
        lines = []
        for role, primitive in groups.items():
            if sorted(nets[role]) != sorted(primitive.ports):
                raise RuntimeError(f"{role}: nets for {sorted(nets[role])} do not fit the ports {primitive.ports}")
            connections = " ".join(nets[role][port] for port in primitive.ports)
            lines.append(f"X{role.upper()} {connections} {primitive.name}")
        return lines

    def netlist(self) -> str:
        parts = [primitive.netlist() for primitive in self.groups().values()]
        parts.append("\n".join([
            f"* OTA3 {self.name}: bulk-driven three-stage class-AB OTA",
            "* written by python -m elect build",
            f".subckt {self.name} {' '.join(self.ports)}",
            *self.instances(),
            ".ends",
            "",
        ]))
        return "\n".join(parts)

    def draw(self, layout: db.Layout) -> db.Cell:
        """The top cell: every group cell placed once and wired, with the ports labelled on metal."""
        return self.floorplan(layout).top

    def floorplan(self, layout: db.Layout) -> Floorplan:
        """The drawn floorplan of the top cell, with the places of its groups and columns."""
        top = layout.create_cell(self.name)
        cells = {}
        for role, group in self.groups().items():
            cells[role] = group.draw(layout)
            flatten_names(layout, cells[role])
        floorplan = Floorplan(self, self.kit, layout, top, cells)
        floorplan.draw()
        return floorplan

    def abstract(self) -> str:
        layout = new_layout()
        return write_macro(self.kit, layout, self.draw(layout), self.ports)
