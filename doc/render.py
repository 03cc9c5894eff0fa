"""Renders the OTA3 block from its GDS into doc/ota3_layout.png, with the MIM array's own layers hidden.

    python3 doc/render.py [GDS] [PNG]    # default build/gds/ota3.gds, doc/ota3_layout.png
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from elect.kit import Kit

HERE = Path(__file__).resolve().parent
GDS = HERE.parent / "build" / "gds" / "ota3.gds"
PNG = HERE / "ota3_layout.png"
SIZE = (900, 760)

# the array lies over everything, so only its boundary is drawn
HIDDEN = ("Metal5", "MIM", "Vmim", "TopVia1", "TopMetal1")


def render(gds: Path, png: Path) -> None:
    if not gds.is_file():
        raise SystemExit(f"render: {gds}: no such file; run make first")
    kit = Kit()
    hidden = {source for name, source in kit.layers.items() if name.split(".")[0] in HIDDEN}
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.klayout / "tech" / "sg13g2.lyp"))
    view.max_hier()
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        if (properties.source_layer, properties.source_datatype) in hidden:
            properties.visible = False
        node.next()
    layout = view.cellview(0).layout()
    view.zoom_box(layout.top_cell().dbbox().enlarged(db.DVector(1.0, 1.0)))
    view.save_image(str(png), *SIZE)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    render(Path(arguments[0]) if arguments else GDS, Path(arguments[1]) if len(arguments) > 1 else PNG)
    print(f"wrote {arguments[1] if len(arguments) > 1 else PNG}")
