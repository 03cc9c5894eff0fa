"""LEF abstracts of drawn cells: pins from the port labels, the rest as obstruction."""

import klayout.db as db

from elect.kit import Kit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


def _um(value: int, dbu: float) -> str:
    return f"{value * dbu:.3f}"


def _rect(box: db.Box, dbu: float) -> str:
    return f"RECT {_um(box.left, dbu)} {_um(box.bottom, dbu)} {_um(box.right, dbu)} {_um(box.top, dbu)} ;"


def write_macro(kit: Kit, layout: db.Layout, cell: db.Cell, ports: list[str]) -> str:
    dbu = layout.dbu
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layers["prBoundary.drawing"])))
    frame = boundary.bbox() if not boundary.is_empty() else cell.bbox()

    pins = {port: {} for port in ports}
    for metal in METALS:
        if f"{metal}.pin" not in kit.layers:
            continue
        texts = layout.layer(*kit.layers[f"{metal}.text"])
        shapes = db.Region(cell.shapes(layout.layer(*kit.layers[f"{metal}.pin"])))
        for text in cell.shapes(texts).each():
            if not text.is_text():
                continue
            if text.text_string not in pins:
                raise ValueError(f"{cell.name}: the label {text.text_string} on {metal} is not a port")
            point = db.Point(text.text_pos.x, text.text_pos.y)
            under = [polygon.bbox() for polygon in shapes.each() if polygon.bbox().contains(point)]
            if not under:
                raise ValueError(f"{cell.name}: the label {text.text_string} on {metal} has no pin shape")
            pins[text.text_string].setdefault(metal, []).extend(under)
    missing = [port for port, shapes in pins.items() if not shapes]
    if missing:
        raise ValueError(f"{cell.name}: the ports {missing} have no labelled pin")

    lines = [
        "# written by python -m elect build",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {_um(-frame.left, dbu)} {_um(-frame.bottom, dbu)} ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {_um(frame.width(), dbu)} BY {_um(frame.height(), dbu)} ;",
    ]
    for port in ports:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;", "    PORT"]
        for metal, boxes in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {_rect(box, dbu)}" for box in boxes]
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for metal in METALS:
        if f"{metal}.drawing" not in kit.layers:
            continue
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layers[f"{metal}.drawing"]))).merged()
        taken = db.Region()
        for boxes in (pins[port].get(metal, []) for port in ports):
            for box in boxes:
                taken.insert(box)
        rest = drawn - taken
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        for piece in rest.decompose_trapezoids_to_region().each():
            lines.append(f"      {_rect(piece.bbox(), dbu)}")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
