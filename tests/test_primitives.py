import re

import pytest

from elect.draw import Painter
from elect.primitives import BulkPair, Mirror
from elect.primitive import check_finger, new_layout

LIMITS = [
    (Mirror, "finger", 10.005, 10.0),
    (Mirror, "l", 0.125, 0.13),
    (BulkPair, "l", 0.125, 0.13),
    (Mirror, "l", 10.005, 10.0),
    (BulkPair, "l", 10.005, 10.0),
    (BulkPair, "well_space", 1.795, 1.8),
]


@pytest.mark.parametrize("kind, parameter, refused, accepted", LIMITS,
                         ids=[f"{kind.__name__}-{parameter}-{refused}" for kind, parameter, refused, _ in LIMITS])
def test_value_past_limit_refused_and_limit_accepted(kind, parameter, refused, accepted):
    with pytest.raises(ValueError, match=rf"^{parameter} = {refused} um is outside"):
        kind("unit", **{parameter: refused})

    made = kind("unit", **{parameter: accepted})
    assert getattr(made, parameter) == accepted


def test_narrow_finger_off_ten_nm_refused():
    with pytest.raises(ValueError, match=r"^finger = 0.155 um is under 0.3 um and not a multiple of 0.01 um"):
        Mirror("unit", finger=0.155)
    with pytest.raises(ValueError, match=r"^w / fingers = 0.155 um is under 0.3 um"):
        BulkPair("unit", w=0.155, fingers=1)


def test_narrow_finger_on_ten_nm_passes_finger_rule():
    # No primitive has track room on a 0.16 um finger, so the finger rule
    # is shown passing by the message of the track check that follows it.
    with pytest.raises(ValueError, match=r"^finger = 0.16 um leaves no room for 3 tracks"):
        Mirror("unit", finger=0.16)
    check_finger("finger", 0.16)


def test_narrow_finger_bound_both_sides():
    with pytest.raises(ValueError, match="not a multiple of 0.01 um"):
        check_finger("finger", 0.295)
    check_finger("finger", 0.305)


def test_track_room_limit():
    with pytest.raises(ValueError, match=r"^finger = 1.89 um leaves no room for 4 tracks; allowed 1.895"):
        Mirror("unit", finger=1.89, ratios=(1, 1, 2))
    Mirror("unit", finger=1.895, ratios=(1, 1, 2))


@pytest.mark.parametrize("kind, parameter, extra", [
    (Mirror, "l", {}),
    (Mirror, "finger", {}),
    (BulkPair, "w", {"fingers": 1}),
])
def test_off_grid_size_refused(kind, parameter, extra):
    with pytest.raises(ValueError, match=rf"^{parameter} = 1.0025 um is off the 0.005 um grid"):
        kind("unit", **{parameter: 1.0025}, **extra)


@pytest.mark.parametrize("ratios, index", [((1, 1.5), 1), ((True, 1), 0), ((1, 0), 1)])
def test_ratio_not_whole_count_refused(ratios, index):
    with pytest.raises(ValueError, match=rf"^ratios\[{index}\] = "):
        Mirror("unit", ratios=ratios)


@pytest.mark.parametrize("ratios", [[1, 1], (), "11"])
def test_ratios_not_tuple_refused(ratios):
    with pytest.raises(ValueError, match=r"^ratios = .* must be a tuple"):
        Mirror("unit", ratios=ratios)


def test_unknown_model_refused():
    with pytest.raises(ValueError, match=r"^model = 'nmos' is not one of sg13_lv_nmos, sg13_lv_pmos"):
        Mirror("unit", model="nmos")
    assert Mirror("unit", model="sg13_lv_pmos").ports == ["D1", "D2", "G", "S", "VDD"]


@pytest.mark.parametrize("name", ["Mirror", "1mirror", "mirror-1", ""])
def test_bad_cell_name_refused(name):
    with pytest.raises(ValueError, match=rf"^name {re.escape(repr(name))} must be lower case"):
        Mirror(name)


def test_painter_refuses_off_grid_coordinate(kit):
    layout = new_layout()
    paint = Painter(kit, layout, layout.create_cell("grid"))

    with pytest.raises(ValueError, match=r"^coordinate 0.003 um on Metal1.drawing is off the 0.005 um grid"):
        paint.box("Metal1.drawing", 3, 0, 500, 500)
    paint.box("Metal1.drawing", 5, 0, 500, 500)
