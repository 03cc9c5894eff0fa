"""The SG13G2 kit as the generators see it: paths, layers, rules and PCells."""

import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
GRID_UM = 0.005
DBU_UM = 0.001

# Rule values in um (areas in um2), named as in the SG13G2 layout rules
# document. The tests compare them with the kit's DRC deck settings.
RULES = {
    "NW.a": 0.62,
    "NW.b": 0.62,
    "NW.b1": 1.80,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.d": 0.07,
    "pSD.c": 0.18,
    "pSD.d": 0.18,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.e": 0.22,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c1": 0.05,
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c1": 0.05,
    "Mn.d": 0.144,
    "Mn.e": 0.24,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.c1": 0.05,
    "M1.d": 0.09,
    "Gat.c": 0.18,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "Cnt.g1": 0.09,
    "LU.b": 20.0,
    "Mn.f": 0.60,
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    "MIM.a": 1.14,
    "MIM.b": 0.60,
    "MIM.c": 0.60,
    "MIM.d": 0.36,
    "MIM.e": 0.60,
    "MIM.f": 1.30,
    "MIM.g": 5625.0,
    "MIM.gR": 174800.0,
}

# Device limits of the kit's sg13_lv models.
FINGER_WIDTH_UM = (0.15, 10.0)
LENGTH_UM = (0.13, 10.0)
NARROW_FINGER_UM = 0.3
NARROW_STEP_UM = 0.01

# cap_cmim: area and perimeter coefficients of capacitors_mod.lib at cap_typ
# (cornerCAP.lib), and the cmim PCell's side and capacitance limits
# (sg13g2_tech.json).
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
MIM_SIDE_UM = (1.14, 1000.0)
MIM_MAX_F = 8e-12


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str = KIT_NAME
    pdk_root: str | None = None
    rules: dict = field(default_factory=lambda: dict(RULES))

    def __post_init__(self):
        if self.name != KIT_NAME:
            raise ValueError(f"kit {self.name!r} is not supported, only {KIT_NAME!r}")
        root = self.pdk_root if self.pdk_root is not None else os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
        if not (Path(root) / KIT_NAME).is_dir():
            raise KitError(f"PDK_ROOT={root} holds no {KIT_NAME} folder")
        object.__setattr__(self, "pdk_root", str(root))

    @property
    def root(self) -> Path:
        return Path(self.pdk_root) / KIT_NAME

    @property
    def klayout(self) -> Path:
        return self.root / "libs.tech" / "klayout"

    @cached_property
    def layers(self) -> dict:
        """(layer, datatype) for each 'Name.purpose' the generators draw on.

        Metals and vias come from sg13g2.map. The map has no front-end layers,
        so Activ, GatPoly, Cont, pSD, NWell and the rest come from the kit's
        KLayout layer properties.
        """
        table = {}
        properties = self.klayout / "tech" / "sg13g2.lyp"
        for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", _read(properties)):
            layer, datatype = source.split("/")
            table[name] = (int(layer), int(datatype))

        mapping = self.klayout / "tech" / "sg13g2.map"
        purposes = {"NET": "drawing", "PIN": "pin", "VIA": "drawing"}
        for line in _read(mapping).splitlines():
            words = line.split()
            if not words or line.startswith("#"):
                continue
            if len(words) != 4 or not (words[2].isdigit() and words[3].isdigit()):
                raise KitError(f"{mapping}: cannot read the line {line!r}")
            name, kinds, layer, datatype = words
            first = kinds.split(",")[0]
            if first in purposes and (name.startswith("Metal") or name.startswith("Via")
                                      or name.startswith("Top")):
                table[f"{name}.{purposes[first]}"] = (int(layer), int(datatype))
        for needed in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing",
                       "NWell.drawing", "Metal1.drawing", "Metal1.pin", "Via1.drawing",
                       "Metal2.drawing", "Metal2.pin", "Metal1.text", "Metal2.text",
                       "Via2.drawing", "Metal3.drawing",
                       "Metal5.drawing", "Metal5.pin", "Metal5.text", "TopVia1.drawing",
                       "TopMetal1.drawing", "TopMetal1.pin", "TopMetal1.text", "MIM.drawing",
                       "Vmim.drawing"):
            if needed not in table:
                raise KitError(f"the kit's layer tables have no {needed}")
        return table

    def rule(self, name: str) -> float:
        if name not in self.rules:
            raise KeyError(f"no rule {name} in the kit table")
        return self.rules[name]

    def load_pcells(self):
        """Registers the SG13_dev PCell library with this process's klayout.db."""
        import klayout.db as db

        if db.Library.library_by_name("SG13_dev") is not None:
            return
        python = self.klayout / "python"
        for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
            if not folder.is_dir():
                raise KitError(f"the kit has no PCell folder {folder}")
            if str(folder) not in sys.path:
                sys.path.insert(0, str(folder))
        # The loader writes preprocessed modules into the temp folder under
        # fixed names and deletes them, so builds run at once would share
        # them. It gets a folder of its own for the import.
        saved = tempfile.tempdir
        with tempfile.TemporaryDirectory(prefix="elect_pcells_") as folder:
            tempfile.tempdir = folder
            try:
                import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
            finally:
                tempfile.tempdir = saved

        if db.Library.library_by_name("SG13_dev") is None:
            raise KitError("the kit's PCell code ran but registered no SG13_dev library")


def _read(path: Path) -> str:
    if not path.is_file():
        raise KitError(f"the kit file {path} is missing")
    return path.read_text()


def on_grid(value_um: float) -> bool:
    steps = value_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def snap(value_um: float) -> float:
    return round(round(value_um / GRID_UM) * GRID_UM, 6)
