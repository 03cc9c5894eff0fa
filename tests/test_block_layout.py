import klayout.db as db
import pytest

from elect.blocks import Ota3
from elect.blocks.ota3 import PORTS
from elect.blocks.ota3_layout import INTO_INPUT, LANDING, Column, Floorplan
from elect.checks import CHECKS, Flat, Options
from elect.draw import Painter
from elect.lef import METALS
from elect.primitive import new_layout
from elect.sizing.ota3 import read_point
from elect.wiring import Pin, Wiring, pins


@pytest.fixture(scope="module")
def block():
    return Ota3(read_point())


@pytest.fixture(scope="module")
def drawn(block):
    layout = new_layout()
    top = block.draw(layout)
    return layout, top


def layer(layout, kit, name):
    return layout.layer(*kit.layers[name])


def outlines(layout, top):
    return {layout.cell(instance.cell_index).name: instance.bbox() for instance in top.each_inst()}


# the top cell

def test_top_places_every_group_once_and_nothing_else(block, drawn):
    layout, top = drawn
    names = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert sorted(names) == sorted(group.name for group in block.groups().values())
    for name in ("Activ.drawing", "GatPoly.drawing", "MIM.drawing", "PolyRes.drawing"):
        assert top.shapes(layer(layout, block.kit, name)).is_empty(), name


def test_every_port_is_labelled_once_on_metal_in_the_top(block, drawn):
    layout, top = drawn
    found = []
    for metal in METALS:
        for shape in top.shapes(layer(layout, block.kit, f"{metal}.text")).each():
            found.append(shape.text_string)
    assert sorted(found) == sorted(PORTS)
    paint = Painter(block.kit, layout, top)
    assert sorted(pins(layout, paint, top, db.Trans())) == sorted(PORTS)


def test_drawing_stays_inside_the_boundary(block, drawn):
    layout, top = drawn
    frame = layer(layout, block.kit, "prBoundary.drawing")
    boundary = db.Region(top.shapes(frame)).bbox()
    drawn_box = db.Box()
    for index in layout.layer_indexes():
        if index != frame:
            drawn_box += db.Region(top.begin_shapes_rec(index)).bbox()
    assert boundary.contains(drawn_box.p1) and boundary.contains(drawn_box.p2)
    assert (drawn_box.left, drawn_box.bottom, drawn_box.top) == (0, 0, boundary.top)


@pytest.mark.parametrize("port, level, edge", [("IB", 3, "top"), ("INP", 3, "top"), ("INN", 3, "top"),
                                               ("VCM", 3, "top"), ("VDD", 4, "left"), ("VSS", 4, "left"),
                                               ("OUT", 4, "left")])
def test_ports_sit_on_their_edge_and_layer(block, drawn, port, level, edge):
    layout, top = drawn
    frame = top.bbox()
    paint = Painter(block.kit, layout, top)
    (pin,) = pins(layout, paint, top, db.Trans())[port]
    assert pin.level == level
    assert (pin.box.top == frame.top) if edge == "top" else (pin.box.left == frame.left)


def test_capacitor_array_lies_over_the_devices(block, drawn):
    layout, top = drawn
    boxes = outlines(layout, top)
    array = boxes.pop("ota3_compensation")
    devices = db.Region(list(boxes.values()))
    assert (devices & db.Region(array)).area() > 0.9 * devices.area()
    assert top.bbox().area() < 1.1 * array.area()


def test_input_group_sits_above_the_load_pair_and_the_resistors(drawn):
    boxes = outlines(*drawn)
    above = boxes["ota3_input"].bottom
    assert all(boxes[name].top < above for name in ("ota3_load_pair", "ota3_second", "ota3_sink",
                                                     "ota3_output_pair", "ota3_resistors"))


def test_input_group_sits_as_near_the_centre_as_its_landings_allow(block):
    # The group is centred unless a column of O1 or O2 would then miss its track, and
    # then that column lands LANDING from the end of its track.
    floorplan = block.floorplan(new_layout())
    box = floorplan.cells["input"].bbox().transformed(floorplan.placed["input"])
    offset = abs(box.center().x - floorplan.top.bbox().center().x)
    nets = floorplan.nets("input")
    ends = []
    for net in INTO_INPUT:
        track = floorplan.track("input", [pin for pin in nets[net] if pin.level == 2][0])
        column = [column for column in floorplan.columns if column.net == net][0]
        ends += [track.right - column.x, column.x - track.left]
    assert min(ends) >= LANDING
    assert offset <= 5 or min(ends) == LANDING


def test_block_passes_the_own_checks(block, drawn):
    layout, top = drawn
    flat = Flat(block.kit, layout, top)
    for module in CHECKS:
        result = module.check(flat, Options())
        assert result.passed, (module.NAME, result.summary)


def test_abstract_names_every_port(block):
    abstract = block.abstract()
    for port in PORTS:
        assert f"  PIN {port}\n" in abstract
    assert "CLASS BLOCK" in abstract


# wiring

@pytest.fixture
def wiring(kit):
    layout = new_layout()
    cell = layout.create_cell("wires")
    return Wiring(Painter(kit, layout, cell))


def region(wiring, name):
    paint = wiring.paint
    return db.Region(paint.cell.shapes(paint.layer(name))).merged()


def test_wiring_sizes_come_from_the_kit_rules(wiring):
    # Mn.a 0.20 um; Vn.a 0.19 um with Vn.c1 0.05 um each side; Mn.d 0.144 um2;
    # TopVia1 0.42 um with TV1.c 0.10 um below, TopMetal1 at its least width TM1.a 1.64 um
    assert (wiring.width, wiring.pad, wiring.least_area) == (200, 290, 144_000)
    assert (wiring.top_below, wiring.top_above) == (310, 820)


def test_wire_is_centred_on_its_line(wiring):
    wiring.wire(3, 1000, 500, 1000, 4000)
    assert region(wiring, "Metal3.drawing").bbox() == db.Box(900, 400, 1100, 4100)


def test_wire_refuses_a_bend(wiring):
    with pytest.raises(ValueError, match="is not straight"):
        wiring.wire(2, 0, 0, 1000, 1000)


def test_stack_lands_each_cut_and_holds_the_least_area(wiring):
    wiring.stack(2000, 2000, 1, 4)
    for name in ("Via1.drawing", "Via2.drawing", "Via3.drawing"):
        assert region(wiring, name).count() == 1, name
    for name in ("Metal2.drawing", "Metal3.drawing"):
        assert region(wiring, name).area() >= 144_000, name  # Mn.d, 0.144 um2
    assert region(wiring, "Metal4.drawing").area() == 290 * 290


def test_top_via_pads_hold_their_enclosures(wiring):
    wiring.top_via(5000, 5000)
    via = region(wiring, "TopVia1.drawing").bbox()
    assert region(wiring, "Metal5.drawing").bbox() == via.enlarged(100, 100)
    assert region(wiring, "TopMetal1.drawing").bbox().width() == 1640


def test_pins_refuse_a_label_without_its_pin_shape(wiring, kit):
    paint = wiring.paint
    paint.cell.shapes(paint.layer("Metal2.text")).insert(db.Text("A", db.Trans(100, 100)))
    with pytest.raises(RuntimeError, match="lies on 0 pin shapes"):
        pins(paint.layout, paint, paint.cell, db.Trans())


def test_column_span_takes_stubs_trunk_and_top():
    assert Column("O1", 0, [300, 900], trunk=100).span() == (100, 900)
    assert Column("O1", 0, [900, 300], top=2000).span() == (300, 2000)


def test_stub_refuses_a_pin_facing_away_from_its_column(block, drawn):
    layout, top = drawn
    plan = Floorplan(block, block.kit, layout, top, {"input": layout.cell("ota3_input")})
    plan.placed["input"] = db.Trans()
    with pytest.raises(RuntimeError, match="faces away from its column"):
        plan.stub("input", Pin("O1", 2, db.Box(0, 4415, 2140, 4705)), 30000)


def test_stub_refuses_a_ring_via_off_its_ring(block, drawn):
    layout, top = drawn
    plan = Floorplan(block, block.kit, layout, top, {"input": layout.cell("ota3_input")})
    plan.placed["input"] = db.Trans()
    with pytest.raises(RuntimeError, match="misses the pin VSS"):
        plan.stub("input", Pin("VSS", 1, db.Box(1780, 1780, 26020, 2140)), -1000, 2400)


def test_stub_refuses_a_pin_inside_its_cell(block, drawn):
    layout, top = drawn
    plan = Floorplan(block, block.kit, layout, top, {"input": layout.cell("ota3_input")})
    plan.placed["input"] = db.Trans()
    with pytest.raises(RuntimeError, match="not on the cell's edge"):
        plan.stub("input", Pin("O1", 2, db.Box(5000, 5000, 5290, 5290)), 0)


def test_painter_refuses_a_via_it_does_not_draw(wiring):
    with pytest.raises(ValueError, match="Via5 is not one of Via2 to Via4"):
        wiring.paint.via(5, 0, 0)
