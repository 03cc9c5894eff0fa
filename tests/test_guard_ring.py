import klayout.db as db
import pytest

from elect.draw import nm
from elect.primitives import BulkPair, GuardRing

LIMITS = [
    ("width", 0.295, 0.3, {}),
    ("width", 10.005, 10.0, {}),
    ("spacing", 0.205, 0.21, {"kind": "p"}),
    ("spacing", 0.475, 0.48, {"kind": "n"}),
    ("spacing", 1000.005, 1000.0, {}),
]


def activ(drawing) -> db.Region:
    return drawing.region("Activ.drawing")


def holes(region: db.Region) -> list[db.Box]:
    return sorted((hole.bbox() for hole in region.merged().holes().each()), key=lambda box: box.left)


@pytest.mark.parametrize("parameter, refused, accepted, extra", LIMITS,
                         ids=[f"{parameter}-{refused}-{extra.get('kind', 'p')}" for parameter, refused, _, extra in LIMITS])
def test_value_past_limit_refused_and_limit_accepted(parameter, refused, accepted, extra):
    with pytest.raises(ValueError, match=rf"^{parameter} = {refused} um is outside"):
        GuardRing("ring", **{parameter: refused}, **extra)
    assert getattr(GuardRing("ring", **{parameter: accepted}, **extra), parameter) == accepted


@pytest.mark.parametrize("inner, message", [
    ((0.0, 0.0, 10.0), "must be a tuple"),
    ([0.0, 0.0, 10.0, 10.0], "must be a tuple"),
    ((0.0, 0.0, 0.0, 10.0), "is an empty box"),
    ((5.0, 0.0, 1.0, 10.0), "is an empty box"),
    ((0.0, 0.0, 10.0025, 10.0), "off the 0.005 um grid"),
    ((0.0, "0", 10.0, 10.0), "is not a number"),
])
def test_garbled_inner_box_refused(inner, message):
    with pytest.raises(ValueError, match=message):
        GuardRing("ring", inner=inner)


@pytest.mark.parametrize("field, value, message", [
    ("kind", "x", "is not 'p' or 'n'"),
    ("net", "1VSS", "must be letters"),
    ("net", "", "must be letters"),
    ("width", 0.3025, "off the 0.005 um grid"),
    ("spacing", True, "is not a number"),
])
def test_garbled_parameter_refused(field, value, message):
    with pytest.raises(ValueError, match=message):
        GuardRing("ring", **{field: value})


def test_bars_inside_the_hole_and_apart():
    # hole -0.5 to 10.5 um: a bar needs Act.b (0.21 um) to each side
    GuardRing("ring", bars=(-0.29, 9.93))
    with pytest.raises(ValueError, match=r"^bars\[0\] = -0.295 um is outside"):
        GuardRing("ring", bars=(-0.295,))
    with pytest.raises(ValueError, match=r"^bars\[0\] = 9.935 um is outside"):
        GuardRing("ring", bars=(9.935,))
    GuardRing("ring", bars=(2.0, 2.57))
    with pytest.raises(ValueError, match=r"^bars\[1\] = 2.565 um is closer"):
        GuardRing("ring", bars=(2.0, 2.565))
    with pytest.raises(ValueError, match=r"^bars\[1\] = 1.0 um is closer .* or out of order"):
        GuardRing("ring", bars=(5.0, 1.0))
    with pytest.raises(ValueError, match="must be a tuple"):
        GuardRing("ring", bars=[5.0])


def test_netlist_holds_the_port_and_no_device():
    netlist = GuardRing("ring", net="VDD", kind="n").netlist()
    lines = [line for line in netlist.splitlines() if line and not line.startswith("*")]
    assert lines == [".subckt ring VDD", ".ends"]


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_closed_with_hole_at_spacing(draw, kit, kind):
    ring = GuardRing("ring", inner=(0.0, 0.0, 8.0, 5.0), kind=kind, spacing=1.0, width=0.5)
    drawing = draw(ring)

    # frame() moves the cell to the origin, so compare sizes and offsets
    outline = activ(drawing)
    assert outline.count() == 1
    found = holes(outline)
    assert len(found) == 1
    assert (found[0].width(), found[0].height()) == (10000, 7000)
    assert outline.bbox().width() - found[0].width() == 1000

    metal = drawing.region("Metal1.drawing")
    assert (outline - metal).is_empty()
    contacts = drawing.region("Cont.drawing")
    for side in (db.Box(outline.bbox().left, 0, found[0].left, 10 ** 6),
                 db.Box(found[0].right, 0, outline.bbox().right, 10 ** 6),
                 db.Box(0, outline.bbox().bottom, 10 ** 6, found[0].bottom),
                 db.Box(0, found[0].top, 10 ** 6, outline.bbox().top)):
        assert not (contacts & db.Region(side)).is_empty()
    assert (contacts - outline).is_empty()


def test_p_ring_under_psd_and_n_ring_in_its_well(draw, kit):
    p_drawing = draw(GuardRing("ring", kind="p"))
    grow = nm(kit.rule("pSD.c"))
    assert (activ(p_drawing).sized(grow) - p_drawing.region("pSD.drawing")).is_empty()
    assert p_drawing.region("NWell.drawing").is_empty()

    n_drawing = draw(GuardRing("ring", kind="n", spacing=1.0))
    well = n_drawing.region("NWell.drawing")
    enclosure = nm(kit.rule("NW.e"))
    assert well.count() == 1 and len(holes(well)) == 1
    assert (activ(n_drawing).sized(enclosure) - well).is_empty()
    assert (well - activ(n_drawing).sized(enclosure)).is_empty()
    assert n_drawing.region("pSD.drawing").is_empty()


def test_bars_split_the_hole_into_windows(draw):
    drawing = draw(GuardRing("ring", inner=(0.0, 0.0, 10.0, 4.0), bars=(3.0, 6.0)))
    windows = holes(activ(drawing))
    assert [box.width() for box in windows] == [3500, 2640, 4140]


def test_label_on_the_bottom_side(draw, kit):
    drawing = draw(GuardRing("ring", net="VDD", kind="n"))
    [(layer, text)] = drawing.texts()
    assert layer == kit.layers["Metal1.text"] and text.string == "VDD"
    assert text.y < holes(activ(drawing))[0].bottom


def test_bulk_pair_n_ring_keeps_nw_b1_from_the_input_wells(draw, kit):
    pair = BulkPair("pair", w=9.0, fingers=4, split=True)
    drawing = draw(pair)
    wells = drawing.region("NWell.drawing")
    assert wells.count() == 4

    ring_well = [polygon for polygon in wells.each() if polygon.holes()]
    assert len(ring_well) == 1
    inputs = wells - db.Region(ring_well[0])
    assert inputs.count() == 3

    # least distance from any input well to the ring's n-well is exactly NW.b1
    spacing = nm(kit.rule("NW.b1"))
    assert db.Region(ring_well[0]).separation_check(inputs, spacing).is_empty()
    assert not db.Region(ring_well[0]).separation_check(inputs, spacing + 5).is_empty()

    n_ring = activ(drawing) & db.Region(ring_well[0])
    assert len(holes(n_ring)) == 1
    assert inputs.bbox().inside(holes(n_ring)[0])
    assert pair.ports[-1] == "VDD"
    assert "VDD" in {text.string for _, text in drawing.texts()}


def test_n_ring_windows_keep_their_wells_apart():
    # hole -0.5 to 10.5 um: an n+ ring's window needs 2 NW.e + NW.b = 1.1 um
    GuardRing("ring", kind="n", bars=(0.6, 9.04))
    with pytest.raises(ValueError, match=r"^bars\[0\] = 0.595 um is outside"):
        GuardRing("ring", kind="n", bars=(0.595,))
    with pytest.raises(ValueError, match=r"^bars\[1\] = 2.455 um is closer"):
        GuardRing("ring", kind="n", bars=(1.0, 2.455))
    GuardRing("ring", kind="n", bars=(1.0, 2.46))


def test_n_ring_hole_wide_enough_for_its_well():
    GuardRing("ring", kind="n", inner=(0.0, 0.0, 0.14, 5.0), spacing=0.48)
    with pytest.raises(ValueError, match="leaves a hole narrower than 1.1 um"):
        GuardRing("ring", kind="n", inner=(0.0, 0.0, 0.135, 5.0), spacing=0.48)
