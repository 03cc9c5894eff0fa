import pytest

from bench import ROOT
from elect import values
from elect.values import ValuesError

LIMIT_FILES = (ROOT / "signoff" / "ota3.limits.toml", ROOT / "signoff" / "ota3_benches.toml")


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


# the spread of mismatch samples

def test_spread_of_ten_values_by_hand():
    found = values.spread([5.0, 1.0, 4.0, 2.0, 3.0, 3.0, 2.0, 4.0, 1.0, 5.0])
    assert (found.count, found.mean, found.least, found.greatest) == (10, 3.0, 1.0, 5.0)
    # squares about the mean add up to 20 over 9 degrees
    assert found.sigma == pytest.approx((20 / 9) ** 0.5, rel=1e-12)


@pytest.mark.parametrize("degrees, normal, table", [(199, -values.NORMAL_975, 161.826),
                                                    (199, values.NORMAL_975, 239.960),
                                                    (39, -values.NORMAL_975, 23.654),
                                                    (39, values.NORMAL_975, 58.120)])
def test_chi_square_quantiles_against_the_table(degrees, normal, table):
    assert values.chi_square_quantile(degrees, normal) == pytest.approx(table, rel=1e-3)


def test_sigma_interval_of_200_samples_is_about_ten_percent_either_way():
    found = values.spread([(-1) ** index * (1 + index % 3) for index in range(200)])
    assert found.sigma_low / found.sigma == pytest.approx((199 / 239.960) ** 0.5, rel=1e-3)
    assert found.sigma_high / found.sigma == pytest.approx((199 / 161.826) ** 0.5, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_margin_is_taken_to_the_nearer_limit(order):
    # five at 48 and five at 52: mean 50, sigma 40 / 9 squared-rooted
    found = values.spread(([48.0] * 5 + [52.0] * 5)[::order])
    sigma = (40 / 9) ** 0.5
    assert found.margin(45, None) == pytest.approx(5 / sigma)
    assert found.margin(None, 56) == pytest.approx(6 / sigma)
    assert found.margin(45, 56) == pytest.approx(5 / sigma)
    assert found.margin(49, 55) == pytest.approx(1 / sigma)


def test_spread_margin_is_negative_past_the_limit_and_just_short_of_three():
    assert values.spread([44.0, 46.0] * 5).margin(45.5, None) < 0
    found = values.spread([54.0, 56.0, 58.0] * 4)
    three = 56 - 3 * found.sigma
    assert found.margin(three + 0.001, None) < 3 < found.margin(three - 0.001, None)


@pytest.mark.parametrize("samples", [[], [55.0] * 9, [55.0] * 10 + [float("nan")],
                                     [55.0] * 10 + [float("inf")]])
def test_spread_refuses_too_few_or_garbled_samples(samples):
    with pytest.raises(ValuesError, match="10 or more finite values"):
        values.spread(samples)


def test_spread_margin_needs_a_limit():
    with pytest.raises(ValuesError, match="needs a limit"):
        values.spread([1.0, 2.0] * 5).margin(None, None)


def test_spread_refuses_samples_that_do_not_spread():
    with pytest.raises(ValuesError, match="samples are equal"):
        values.spread([55.0] * 10)
