import pytest

from bench import study_script, values_file

crossings = study_script("crossings")


# the study's corners

def test_every_crossing_once():
    names = [corner[0] for corner in crossings.corners()]
    assert len(names) == 5 * 3 * 3 * 3 * 3 == 405
    assert len(set(names)) == len(names)
    assert "tt_cold_0v84_rwcs_cbcs" in names and "ff_hot_0v76_rbcs_cbcs" in names


def test_committed_study_is_the_script_output():
    assert crossings.CONFIG.read_text() == crossings.config()


def test_typical_passives_leave_res_and_cap_out():
    text = crossings.config()
    block = text.split('name = "tt_0v80_rtyp_ctyp"')[1].split("[[corner]]")[0]
    assert "res =" not in block and "cap =" not in block
    block = text.split('name = "ss_cold_0v84_rwcs_cbcs"')[1].split("[[corner]]")[0]
    assert 'res = "wcs"' in block and 'cap = "bcs"' in block and "temp = -20" in block


# the worst of each row

@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_least_floor_and_greatest_ceiling(order):
    rows = [{"row": "phase_margin", "value": 50.0, "where": "a"},
            {"row": "phase_margin", "value": 48.0, "where": "b"},
            {"row": "supply_current", "value": 18.0, "where": "c"},
            {"row": "supply_current", "value": 19.0, "where": "d"}][::order]
    found = crossings.worst(rows, {"phase_margin": (45, None), "supply_current": (None, 40)})
    assert found["phase_margin"]["where"] == "b"
    assert found["supply_current"]["where"] == "d"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_offset_by_magnitude(order):
    rows = [{"row": "systematic_offset", "value": 0.3, "where": "a"},
            {"row": "systematic_offset", "value": -0.5, "where": "b"}][::order]
    assert crossings.worst(rows, {"systematic_offset": (-5, 5)})["systematic_offset"]["where"] == "b"


def test_worst_of_a_row_without_limit_fails():
    with pytest.raises(SystemExit, match="no limit"):
        crossings.worst([{"row": "gain", "value": 60.0, "where": "tt"}], {})


def test_values_read(tmp_path):
    folder = values_file(tmp_path, ["dc_gain,ss_hot,61.5,dB,schematic"])
    [row] = crossings.read_values([folder])
    assert row["value"] == 61.5 and row["where"] == "ss_hot"


@pytest.mark.parametrize("lines", [["dc_gain,ss_hot,nan dB,dB,schematic"],
                                   ["dc_gain,ss_hot,,dB,schematic"], ["dc_gain,ss_hot,nan,dB,schematic"],
                                   ["dc_gain,ss_hot,inf,dB,schematic"], ["dc_gain,ss_hot"]])
def test_garbled_value_fails(tmp_path, lines):
    with pytest.raises(SystemExit, match="cannot read the value"):
        crossings.read_values([values_file(tmp_path, lines)])


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("figure,corner,value\ndc_gain,ss_hot,61.5\n")
    with pytest.raises(SystemExit, match="not a values table"):
        crossings.read_values([tmp_path])


def test_empty_or_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        crossings.read_values([tmp_path / "nowhere"])
    with pytest.raises(SystemExit, match="not a values table"):
        crossings.read_values([values_file(tmp_path, [])])


# values past their limits

LIMITS = {"dc_gain": (55, None), "ringing": (None, 1), "systematic_offset": (-5, 5)}


@pytest.mark.parametrize("name, value, past", [
    ("dc_gain", 54.99, True), ("dc_gain", 55.0, False), ("ringing", 1.01, True), ("ringing", 1.0, False),
    ("systematic_offset", -5.01, True), ("systematic_offset", 5.01, True), ("systematic_offset", 4.99, False)])
def test_misses_just_past_each_limit(name, value, past):
    row = {"row": name, "value": value, "where": "tt"}
    assert crossings.misses([row], LIMITS) == ([row] if past else [])


def test_row_without_limit_fails():
    with pytest.raises(SystemExit, match="no limit"):
        crossings.misses([{"row": "gain", "value": 60.0, "where": "tt"}], LIMITS)


def test_limits_of_the_project():
    limits = crossings.read_limits()
    assert limits["dc_gain"] == (55, None) and limits["supply_current"] == (None, 40)
    assert limits["phase_margin_input_range"] == (45, None)
    assert limits["systematic_offset"] == (-5, 5)


def test_garbled_or_missing_limits_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(SystemExit, match="cannot read"):
        crossings.read_limits([garbled])
    with pytest.raises(SystemExit, match="cannot read"):
        crossings.read_limits([tmp_path / "nowhere.toml"])
    bare = tmp_path / "bare.toml"
    bare.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain"\n')
    with pytest.raises(SystemExit, match="no limit"):
        crossings.read_limits([bare])
