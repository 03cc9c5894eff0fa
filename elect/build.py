"""Writes every cell of the project as one GDS, SPICE and LEF file each."""

import re
from pathlib import Path

import klayout.db as db

from elect.primitive import Primitive, new_layout


def flatten_names(layout: db.Layout, top: db.Cell) -> None:
    """Makes kit PCell variants static and prefixes them with the top cell's name.

    KLayout names variants pmos, pmos$1 and so on in every file, so a later
    merge of two files would clash without the prefix.
    """
    for index in list(top.each_child_cell()):
        child = layout.cell(index)
        if child.is_proxy():
            static = layout.convert_cell_to_static(index)
            for instance in list(top.each_inst()):
                if instance.cell_index == index:
                    instance.cell_index = static
            layout.delete_cell(index)
            child = layout.cell(static)
        base = re.sub(r"[^A-Za-z0-9_]", "_", child.name)
        child.name = f"{top.name}_{base}"
    names = [layout.cell(index).name for index in top.each_child_cell()]
    if len(set(names)) != len(names):
        raise RuntimeError(f"{top.name}: subcell names clash after prefixing: {sorted(names)}")


def write_gds(primitive, path: Path) -> None:
    """Writes one cell, or a block whose draw has already named its group cells."""
    layout = new_layout()
    top = primitive.draw(layout)
    if isinstance(primitive, Primitive):
        flatten_names(layout, top)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def build(cells: list[Primitive], out: Path, blocks: tuple = (), netlists: tuple = ()) -> list[Path]:
    """Writes the three views of every cell and every block, and the netlist alone of the
    blocks that have no layout yet."""
    written = []
    for cell in cells:
        gds = out / "gds" / f"{cell.name}.gds"
        spice = out / "spice" / f"{cell.name}.spice"
        lef = out / "lef" / f"{cell.name}.lef"
        write_gds(cell, gds)
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(cell.netlist())
        lef.parent.mkdir(parents=True, exist_ok=True)
        lef.write_text(cell.abstract())
        written += [gds, spice, lef]
    for block in blocks:
        gds = out / "gds" / f"{block.name}.gds"
        spice = out / "spice" / f"{block.name}.spice"
        lef = out / "lef" / f"{block.name}.lef"
        write_gds(block, gds)
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(block.netlist())
        lef.parent.mkdir(parents=True, exist_ok=True)
        lef.write_text(block.abstract())
        written += [gds, spice, lef]
    for block in netlists:
        spice = out / "spice" / f"{block.name}.spice"
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(block.netlist())
        written.append(spice)
    return written
