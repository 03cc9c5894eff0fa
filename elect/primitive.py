"""The primitive contract and the parameter checks that every primitive shares."""

import re
from dataclasses import dataclass, field

import klayout.db as db

from elect import kit as kitmod
from elect.kit import Kit
from elect.lef import write_macro

NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def check_name(name: str) -> None:
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"name {name!r} must be lower case letters, digits and '_', starting with a letter")


def check_range(parameter: str, value, low, high, unit: str = "um") -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{parameter} = {value!r} is not a number; allowed {low} to {high} {unit}")
    if not low <= value <= high:
        raise ValueError(f"{parameter} = {value} {unit} is outside the allowed range {low} to {high} {unit}")


def check_grid(parameter: str, value: float) -> None:
    if not kitmod.on_grid(value):
        raise ValueError(f"{parameter} = {value} um is off the {kitmod.GRID_UM} um grid")


def check_count(parameter: str, value, low: int = 1, high: int = 1000) -> None:
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{parameter} = {value!r} is not a whole count; allowed {low} to {high}")
    if not low <= value <= high:
        raise ValueError(f"{parameter} = {value} is outside the allowed range {low} to {high}")


def check_finger(parameter: str, width: float) -> None:
    """Finger width within the model's range, and on the 10 nm step when narrow."""
    low, high = kitmod.FINGER_WIDTH_UM
    check_range(parameter, width, low, high)
    check_grid(parameter, width)
    steps = width / kitmod.NARROW_STEP_UM
    if width < kitmod.NARROW_FINGER_UM and abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{parameter} = {width} um is under {kitmod.NARROW_FINGER_UM} um "
                         f"and not a multiple of {kitmod.NARROW_STEP_UM} um")


def check_length(parameter: str, length: float) -> None:
    low, high = kitmod.LENGTH_UM
    check_range(parameter, length, low, high)
    check_grid(parameter, length)


def spice_um(value: float) -> str:
    return f"{value:g}u"


@dataclass(frozen=True)
class Primitive:
    """Base of every primitive: checked parameters and three views."""

    name: str
    kit: Kit = field(default_factory=Kit, repr=False, compare=False)

    def __post_init__(self):
        check_name(self.name)
        if not isinstance(self.kit, Kit):
            raise ValueError(f"kit = {self.kit!r} is not a Kit")

    @property
    def ports(self) -> list[str]:
        raise NotImplementedError

    def netlist(self) -> str:
        raise NotImplementedError

    def subckt(self, title: str, devices: list[str]) -> str:
        lines = [f"* {title}", "* written by python -m elect build",
                 f".subckt {self.name} {' '.join(self.ports)}", *devices, ".ends", ""]
        return "\n".join(lines)

    def draw(self, layout: db.Layout) -> db.Cell:
        raise NotImplementedError

    def abstract(self) -> str:
        layout = new_layout()
        cell = self.draw(layout)
        return write_macro(self.kit, layout, cell, self.ports)


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = kitmod.DBU_UM
    return layout
