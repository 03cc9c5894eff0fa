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
                    "offset_sigma,\"tt, sigma of 40 samples\",8.8,mV,schematic\n")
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
