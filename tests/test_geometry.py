import klayout.db as db
import pytest

from elect import rows
from elect.build import write_gds
from elect.cells import cells
from elect.draw import Painter, nm
from elect.lef import write_macro
from elect.primitives import BulkPair, Mirror
from elect.primitive import new_layout

CELLS = cells()


def p_ring(drawing) -> db.Region:
    ring = drawing.region("Activ.drawing") & drawing.region("pSD.drawing")
    return (ring - drawing.region("NWell.drawing")).merged()


def device_wells(drawing) -> db.Region:
    # the outer n+ ring's well is the one n-well with a hole; the rest are the devices' bodies
    wells = drawing.region("NWell.drawing").merged()
    return db.Region([well for well in wells.each() if well.holes() == 0])


def n_activ(drawing) -> db.Region:
    return drawing.region("Activ.drawing") - drawing.region("pSD.drawing")


def untied(n_plus: db.Region, tie: db.Region, reach: int) -> db.Region:
    return n_plus - tie.sized(reach)


def enclosed(wells: db.Region, ring: db.Region) -> bool:
    # shapes that touch only at a corner stay apart, so such a ring is open
    holes = ring.merged(True, 0).holes()
    alone = all(wells.inside(db.Region(hole)).count() <= 1 for hole in holes.each())
    return alone and all(holes.covering(db.Region(well)).count() == 1 for well in wells.each())


def on_metal(region: db.Region, point: db.Point) -> bool:
    return any(polygon.inside(point) for polygon in region.each())


def off_grid(layout: db.Layout, grid: int = 5) -> list:
    found = []
    top = layout.top_cell().cell_index()
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                # The kit PCells put their annotation texts at the gate centre,
                # which is off the grid for an odd number of 5 nm steps of L.
                if shape.is_text() and cell.cell_index() != top:
                    continue
                if shape.is_text():
                    points = [shape.text_pos]
                else:
                    polygon = shape.polygon
                    points = list(polygon.each_point_hull())
                    for hole in range(polygon.holes()):
                        points += list(polygon.each_point_hole(hole))
                found += [(cell.name, point) for point in points if point.x % grid or point.y % grid]
        for instance in cell.each_inst():
            shift = instance.trans.disp
            if shift.x % grid or shift.y % grid:
                found.append((cell.name, shift))
    return found


def read_gds(primitive, tmp_path) -> db.Layout:
    path = tmp_path / f"{primitive.name}.gds"
    write_gds(primitive, path)
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_bulk_pair_has_two_wells_apart(draw, kit):
    drawing = draw(BulkPair("pair"))
    wells = device_wells(drawing)

    assert wells.count() == 2
    assert drawing.region("NWell.drawing").merged().count() == 3
    assert wells.space_check(nm(kit.rule("NW.b1"))).is_empty()


def test_split_bulk_pair_has_three_wells_apart(draw, kit):
    wells = device_wells(draw(BulkPair("pair", w=9.0, fingers=4, split=True)))

    assert wells.count() == 3
    assert wells.space_check(nm(kit.rule("NW.b1"))).is_empty()


def test_well_space_check_sees_close_wells():
    wells = db.Region([db.Box(0, 0, 1000, 1000), db.Box(2795, 0, 3795, 1000)])
    assert not wells.space_check(1800).is_empty()


@pytest.mark.parametrize("primitive", [BulkPair("pair"), BulkPair("pair", w=9.0, fingers=4, split=True)],
                         ids=["pair", "split"])
def test_each_well_closed_in_p_ring(draw, kit, primitive):
    drawing = draw(primitive)
    wells, ring = device_wells(drawing), p_ring(drawing)

    assert enclosed(wells, ring)
    assert ring.separation_check(wells, nm(kit.rule("NW.f"))).is_empty()


def test_open_ring_does_not_enclose():
    well = db.Region(db.Box(1000, 1000, 2000, 2000))
    ring = db.Region([db.Box(0, 0, 3000, 360), db.Box(0, 0, 360, 3000), db.Box(0, 2640, 3000, 3000),
                      db.Box(2640, 0, 3000, 2500)])
    assert not enclosed(well, ring)


def test_ring_missing_a_corner_does_not_enclose():
    well = db.Region(db.Box(1000, 1000, 2000, 2000))
    sides = [db.Box(0, 0, 2640, 360), db.Box(0, 360, 360, 3000), db.Box(360, 2640, 3000, 3000),
             db.Box(2640, 360, 3000, 2640)]
    assert not enclosed(well, db.Region(sides))
    assert enclosed(well, db.Region(sides + [db.Box(2640, 0, 3000, 360)]))


@pytest.mark.parametrize("primitive", CELLS, ids=[cell.name for cell in CELLS])
def test_labels_on_pins_over_metal(draw, kit, primitive):
    drawing = draw(primitive)
    metals = ("Metal1", "Metal2", "Metal5", "TopMetal1")
    layers = {kit.layers[f"{metal}.{purpose}"]: metal for metal in metals for purpose in ("pin", "text")}

    texts = drawing.texts()
    assert texts
    for layer, text in texts:
        assert layer in layers, f"{text.string} on {layer}"
        metal, point = layers[layer], db.Point(text.x, text.y)
        assert on_metal(drawing.region(f"{metal}.drawing"), point), text.string
        assert on_metal(drawing.region(f"{metal}.pin"), point), text.string


def test_nmos_mirror_tied_within_latch_up_reach(draw, kit):
    drawing = draw(Mirror("mirror", ratios=(1, 1, 2)))
    tie, n_plus = p_ring(drawing), n_activ(drawing) - drawing.region("NWell.drawing")

    assert not tie.is_empty()
    assert not n_plus.is_empty()
    assert untied(n_plus, tie, nm(kit.rule("LU.b"))).is_empty()


def test_latch_up_reach_check_sees_far_activ():
    tie = db.Region(db.Box(0, 0, 360, 360))
    n_plus = db.Region([db.Box(25000, 0, 26000, 1000), db.Box(5000, 0, 6000, 1000)])
    assert untied(n_plus, tie, 20000).bbox() == db.Box(25000, 0, 26000, 1000)


def test_pmos_mirror_well_holds_n_tie(draw):
    drawing = draw(Mirror("mirror", model="sg13_lv_pmos", ratios=(1, 4)))
    wells, n_plus = drawing.region("NWell.drawing"), n_activ(drawing)

    assert wells.count() == 1
    assert not n_plus.is_empty()
    assert (n_plus - wells).is_empty()
    assert (drawing.region("Activ.drawing") - wells).is_empty()


@pytest.mark.parametrize("primitive", [BulkPair("pair"), Mirror("mirror", model="sg13_lv_pmos")],
                         ids=["pair", "pmos_mirror"])
def test_well_encloses_p_and_n_activ(draw, kit, primitive):
    drawing = draw(primitive)
    wells, activ, implant = (drawing.region(name) for name in ("NWell.drawing", "Activ.drawing", "pSD.drawing"))
    p_plus, n_plus = activ & implant & wells, (activ - implant) & wells

    assert not p_plus.is_empty() and not n_plus.is_empty()
    assert wells.enclosing_check(p_plus, nm(kit.rule("NW.c"))).is_empty()
    assert wells.enclosing_check(n_plus, nm(kit.rule("NW.e"))).is_empty()


def test_gate_strip_spans_gates_in_either_order(kit):
    layout = new_layout()
    paint = Painter(kit, layout, layout.create_cell("strip"))

    forward = rows.gate_strip(paint, [(0, 130), (1000, 2000)], 0)
    backward = rows.gate_strip(paint, [(1000, 2000), (0, 130)], 0)
    assert forward == backward
    assert (forward[0], forward[2]) == (0, 2000)


@pytest.mark.parametrize("span, width", [(130, 320), (310, 320), (315, 315), (2000, 2000)])
def test_gate_strip_grows_to_the_metal1_area(kit, span, width):
    layout = new_layout()
    paint = Painter(kit, layout, layout.create_cell("strip"))

    strip = rows.gate_strip(paint, [(1000, 1000 + span)], 0)
    assert strip[2] - strip[0] == width
    assert strip[0] + strip[2] == 2000 + span
    assert width * (strip[3] - strip[1]) >= kit.rule("M1.d") * 1e6


@pytest.mark.parametrize("primitive", CELLS, ids=[cell.name for cell in CELLS])
def test_every_metal1_piece_meets_the_area_rule(primitive, kit, tmp_path):
    layout = read_gds(primitive, tmp_path)
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layers["Metal1.drawing"]))).merged()
    small = [piece.bbox() for piece in metal.each() if piece.area() < kit.rule("M1.d") * 1e6]

    assert small == []


@pytest.mark.parametrize("primitive", CELLS, ids=[cell.name for cell in CELLS])
def test_written_gds_on_grid(primitive, tmp_path):
    layout = read_gds(primitive, tmp_path)

    assert layout.dbu == pytest.approx(0.001)
    assert off_grid(layout) == []


@pytest.mark.parametrize("primitive", [Mirror("mirror", l=1.005, ratios=(1, 2)),
                                       BulkPair("pair", w=4.5, l=1.005, fingers=1)],
                         ids=["mirror", "pair"])
def test_odd_length_draws_on_grid(primitive, tmp_path):
    assert off_grid(read_gds(primitive, tmp_path)) == []


@pytest.mark.parametrize("primitive", CELLS, ids=[cell.name for cell in CELLS])
def test_subcells_named_after_top(primitive, tmp_path):
    layout = read_gds(primitive, tmp_path)
    top = layout.top_cell()

    assert top.name == primitive.name
    others = [cell.name for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]
    assert others
    assert [name for name in others if not name.startswith(f"{top.name}_")] == []


def labelled_cell(kit, nets):
    layout = new_layout()
    cell = layout.create_cell("macro")
    paint = Painter(kit, layout, cell)
    paint.box("Metal2.drawing", 0, 0, 2000, 290)
    for index, net in enumerate(nets):
        paint.label(net, 2, index * 500, 0, index * 500 + 290, 290)
    return layout, cell


def test_macro_refuses_label_that_is_no_port(kit):
    layout, cell = labelled_cell(kit, ["A", "X"])
    with pytest.raises(ValueError, match="label X on Metal2 is not a port"):
        write_macro(kit, layout, cell, ["A"])


def test_macro_refuses_port_without_label(kit):
    layout, cell = labelled_cell(kit, ["A"])
    with pytest.raises(ValueError, match=r"ports \['B'\] have no labelled pin"):
        write_macro(kit, layout, cell, ["A", "B"])


def test_macro_refuses_label_without_pin(kit):
    layout, cell = labelled_cell(kit, [])
    cell.shapes(layout.layer(*kit.layers["Metal2.text"])).insert(db.Text("A", db.Trans(100, 100)))
    with pytest.raises(ValueError, match="label A on Metal2 has no pin shape"):
        write_macro(kit, layout, cell, ["A"])


def test_macro_lists_each_port(kit):
    layout, cell = labelled_cell(kit, ["A", "B"])
    macro = write_macro(kit, layout, cell, ["A", "B"])
    assert "  PIN A" in macro and "  PIN B" in macro


@pytest.mark.parametrize("primitive", CELLS, ids=[cell.name for cell in CELLS])
def test_boundary_holds_every_shape(primitive, draw):
    drawing = draw(primitive)
    boundary = drawing.region("prBoundary.drawing").bbox()

    assert boundary.left == 0 and boundary.bottom == 0
    assert boundary == drawing.cell.bbox()
