from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from elect.kit import Kit
from elect.primitive import new_layout

ROOT = Path(__file__).resolve().parents[1]


@dataclass
class Drawing:
    kit: Kit
    layout: db.Layout
    cell: db.Cell

    def region(self, name: str) -> db.Region:
        index = self.layout.layer(*self.kit.layers[name])
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self) -> list[tuple[str, db.Text]]:
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    found.append(((info.layer, info.datatype), shape.text))
        return found


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture
def draw(kit):
    def drawn(primitive) -> Drawing:
        layout = new_layout()
        return Drawing(kit, layout, primitive.draw(layout))

    return drawn
