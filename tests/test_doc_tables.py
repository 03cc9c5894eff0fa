import importlib.util

import pytest

from bench import ROOT

SPEC = importlib.util.spec_from_file_location("tables", ROOT / "doc" / "tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

HEADER = "row,where,value,unit,netlist\n"


def test_committed_tables_are_the_script_output():
    values = tables.read(tables.VALUES)
    for file, title, level, columns in tables.TABLES:
        expected = tables.table(values, title, level, columns, tables.VALUES.name)
        assert (tables.HERE / file).read_text() == expected, file


def test_places_with_levels_and_samples(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "dc_gain_input_range,ss_hot inp_above=0.15,55.61,dB,schematic\n"
                    "offset_sigma,\"tt, sigma of 40 samples\",8.8,mV,schematic\n"
                    "dc_gain_mismatch,fs_hot inp_above=0.15 sample 3,55.2,dB,layout\n"
                    "phase_margin_mismatch,ss_hot sample 40,49.5,deg,layout\n")
    values = tables.read(path)
    assert values == {("dc_gain_input_range", "ss_hot", "0.15"): 55.61, ("offset_sigma", "tt", None): 8.8}


@pytest.mark.parametrize("line, message", [
    ("dc_gain,tt,nan,dB,schematic", "cannot read the value"), ("dc_gain,tt,,dB,schematic", "cannot read the value"),
    ("dc_gain,tt a b,60,dB,schematic", "cannot read the place"), ("dc_gain,,60,dB,schematic", "cannot read the place")])
def test_garbled_value_or_place_fails(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + line + "\n")
    with pytest.raises(SystemExit, match=message):
        tables.read(path)


def test_area_row_is_left_out_of_the_corners(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "area,the bounding box of ota3,2177.1,um2,layout\n"
                    "dc_gain,tt,63.56,dB,layout\n")
    assert tables.read(path) == {("dc_gain", "tt", None): 63.56}


@pytest.mark.parametrize("place", ["the bounding box of", "the bounding box of ota3 and more", "bounding box of ota3"])
def test_garbled_area_place_fails(tmp_path, place):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + f"area,{place},2177.1,um2,layout\n")
    with pytest.raises(SystemExit, match="cannot read the place"):
        tables.read(path)


def test_missing_file_or_header_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        tables.read(tmp_path / "nowhere.csv")
    path = tmp_path / "values.csv"
    path.write_text("figure,corner\n")
    with pytest.raises(SystemExit, match="not a values table"):
        tables.read(path)


def test_missing_value_of_a_corner_fails():
    values = {("dc_gain", "tt", None): 63.0, ("dc_gain", "ss", None): 62.0, ("gbw", "tt", None): 1.8}
    columns = (("dc_gain", "DC gain (dB)", "{:.2f}"), ("gbw", "GBW (MHz)", "{:.3f}"))
    with pytest.raises(SystemExit, match="no value of gbw at ss"):
        tables.table(values, "At VCM", None, columns, "values.csv")


# the side-by-side table

def rows(*pairs):
    return [{"row": "r", "where": where, "value": value, "unit": "dB", "netlist": "layout"} for where, value in pairs]


def test_places_name_the_input_level():
    assert tables.place("ss_hot inp_above=0.15") == "ss_hot, INP 0.15 V above VCM"
    assert tables.place("ss_hot inp_above=0") == "ss_hot, INP at VCM"
    assert tables.place("tt, sigma of 40 samples") == "tt, sigma of 40 samples"
    assert tables.place("ss_hot_0v84_clow sample 12") == "ss_hot_0v84_clow, sample 12"
    assert tables.place("fs_hot inp_above=0.15 sample 3") == "fs_hot, INP 0.15 V above VCM, sample 3"


def write(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_compare_puts_both_netlists_side_by_side(tmp_path):
    schematic = write(tmp_path / "s.csv", ["dc_gain,tt,60.2,dB,schematic", "dc_gain,ss,59.6,dB,schematic"])
    extracted = write(tmp_path / "e.csv", ["dc_gain,tt,60.1,dB,layout", "dc_gain,ss,59.5,dB,layout",
                                           "area,the bounding box of ota3,2010,um2,layout"])
    text = tables.compare(schematic, extracted, {"dc_gain": (55, None, "dB"), "area": (None, 15000, "um2")})
    assert '   dc_gain, at least 55 dB, "59.6 dB, ss", "59.5 dB, ss"' in text
    assert '   area, at most 15000 um2, "not measured", "2010 um2, the bounding box of ota3"' in text


def test_compare_fails_on_a_row_that_neither_netlist_holds(tmp_path):
    schematic = write(tmp_path / "s.csv", ["dc_gain,tt,60.2,dB,schematic"])
    with pytest.raises(SystemExit, match="no value of gbw on either netlist"):
        tables.compare(schematic, schematic, {"gbw": (1, None, "MHz")})


def test_limits_refuse_a_row_without_a_limit_and_a_garbled_file(tmp_path):
    bare = tmp_path / "bare.toml"
    bare.write_text('[[spec]]\nname = "gbw"\nfigure = "loop.gbw_mhz"\n')
    with pytest.raises(SystemExit, match="the row gbw has no limit"):
        tables.limits((bare,))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(SystemExit, match="cannot read"):
        tables.limits((garbled,))


def test_committed_comparison_is_the_script_output():
    expected = tables.compare(tables.SCHEMATIC, tables.VALUES, tables.limits())
    assert (tables.HERE / "ota3_compare.inc").read_text() == expected


def test_limits_refuse_a_row_given_twice(tmp_path):
    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    for path in (first, second):
        path.write_text('[[spec]]\nname = "gbw"\nmin = 1\n')
    with pytest.raises(SystemExit, match="the row gbw has no name or comes twice"):
        tables.limits((first, second))
