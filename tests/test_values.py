import pytest

from bench import ROOT
from elect import values
from elect.values import ValuesError

LIMIT_FILES = (ROOT / "signoff" / "ota3.limits.toml", ROOT / "signoff" / "ota3.toml")


def rows(*pairs):
    return [{"row": "r", "where": where, "value": value, "unit": "dB", "netlist": "layout"} for where, value in pairs]


# the worst value of a row

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_failing_side_in_either_order(order):
    found = rows(("tt", 60.0), ("ss", 59.5), ("ff", 61.0))[::order]
    assert values.worst(found, 55, None)["where"] == "ss"
    assert values.worst(found, None, 70)["where"] == "ff"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_is_farthest_from_its_middle(order):
    found = rows(("tt", -0.07), ("ss", 0.09), ("ff", -0.02))[::order]
    assert values.worst(found, -5, 5)["where"] == "ss"


def test_worst_of_an_uneven_window_is_measured_from_its_middle():
    # 1 to 9 has its middle at 5: 8.5 lies 3.5 from it, 1.2 lies 3.8 from it
    assert values.worst(rows(("a", 8.5), ("b", 1.2)), 1, 9)["where"] == "b"
    assert values.worst(rows(("b", 1.2), ("a", 8.5)), 1, 9)["where"] == "b"


def test_worst_keeps_the_first_of_equal_values():
    assert values.worst(rows(("a", 59.5), ("b", 59.5)), 55, None)["where"] == "a"
    assert values.worst(rows(("b", 59.5), ("a", 59.5)), 55, None)["where"] == "b"


# the limits of the rows

def test_limits_of_the_project():
    limits = values.limits(LIMIT_FILES)
    assert limits["dc_gain"] == (55, None, "dB")
    assert limits["supply_current"][:2] == (None, 40)
    assert limits["systematic_offset"][:2] == (-5, 5)


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "gbw"\nfigure = "loop.gbw_mhz"\n', "the row gbw has no limit"),
    ("[[spec]]\nmin = 1\n", "the row None has no name or comes twice"),
    ("[[spec]\nname = \n", "cannot read"),
])
def test_limits_refuse_a_bare_row_or_a_garbled_file(tmp_path, text, message):
    with pytest.raises(ValuesError, match=message):
        values.limits((write(tmp_path / "limits.toml", text),))


def test_limits_refuse_a_missing_file(tmp_path):
    with pytest.raises(ValuesError, match="cannot read"):
        values.limits((tmp_path / "nowhere.toml",))


def test_limits_refuse_a_row_given_twice(tmp_path):
    first = write(tmp_path / "first.toml", '[[spec]]\nname = "gbw"\nmin = 1\n')
    second = write(tmp_path / "second.toml", '[[spec]]\nname = "gbw"\nmin = 1.5\n')
    with pytest.raises(ValuesError, match="the row gbw has no name or comes twice"):
        values.limits((first, second))
