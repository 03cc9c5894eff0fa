import math

import pytest

from elect.kit import KitError
from elect.sizing import tables
from elect.sizing.devices import FOLDER, HEADER, DeviceTable, OperatingPoint, TableError, load_table

SMALL = f"""# small table
{HEADER}
tt,27,1,2,0.4,0,1e-06,0.3,2e-05,3e-06,1e-07
tt,27,1,2,0.4,0,2e-06,0.32,3.5e-05,5e-06,2e-07
"""


def committed_rows(model, corner, length, width):
    rows = []
    for line in (FOLDER / f"{model}.csv").read_text().splitlines()[2:]:
        fields = line.split(",")
        if fields[0] == corner and float(fields[2]) == length and float(fields[3]) == width:
            rows.append(line)
    return rows


def write(tmp_path, text, name="sg13_lv_nmos.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Reproducibility

@pytest.mark.parametrize("model, corner, length, width", [
    ("sg13_lv_pmos", "ss_hot", 1.0, 4.5),
    ("sg13_lv_nmos", "tt_cold", 0.5, 2.0),
])
def test_slice_regenerates_exactly(tmp_path, model, corner, length, width):
    expected = committed_rows(model, corner, length, width)
    assert len(expected) > 20

    [path] = tables.generate(tmp_path, jobs=2, models=[model], corners=[corner],
                             lengths=[length], widths=[width])
    lines = path.read_text().splitlines()
    assert lines[0] == (FOLDER / f"{model}.csv").read_text().splitlines()[0]
    assert lines[1] == HEADER
    assert lines[2:] == expected


# Hand check against a second simulation

def drain_currents(model, corner, length, width, biases):
    """Drain current magnitudes from an op run, one device copy per (vgs, vds, vsb)."""
    sweep = tables.Sweep(model, tables.corner(corner), length, width, 0.0)
    lines = [f"* hand check of {model}", f".lib {tables.LIBRARY} mos_{sweep.corner.process}",
             f".temp {sweep.corner.temp_c:g}", f"vs s 0 {sweep.node(0)}"]
    for index, (vgs, vds, vsb) in enumerate(biases):
        lines += [f"vg{index} g{index} 0 {sweep.node(vgs)}",
                  f"vd{index} d{index} 0 {sweep.node(vds)}",
                  f"vb{index} b{index} 0 {sweep.node(vsb)}",
                  f"xm{index} d{index} g{index} s b{index} {model} w={width:g}u l={length:g}u ng=1"]
    names = [f"i(vd{index})" for index in range(len(biases))]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12 reltol=1e-8", "op", "wrdata hand.txt " + " ".join(names),
              ".endc", ".end", ""]
    header, values = tables.run_deck("\n".join(lines), "hand.txt").split("\n")[:2]
    currents = dict(zip(header.split(), map(float, values.split())))
    return [-sweep.polarity * currents[name] for name in names]


@pytest.mark.parametrize("model, length, width, vds, vsb, id_a", [
    ("sg13_lv_pmos", 1.0, 4.5, 0.45, 0.4, 4.642e-06),
    ("sg13_lv_nmos", 1.0, 2.0, 0.45, 0.0, 1e-06),
])
def test_table_matches_a_second_simulation(model, length, width, vds, vsb, id_a):
    point = load_table(model).at("tt", length, width, vsb, vds, id_a)
    step = 1e-3
    centre, *moved = drain_currents(model, "tt", length, width, [
        (point.vgs, vds, vsb),
        (point.vgs + step, vds, vsb), (point.vgs - step, vds, vsb),
        (point.vgs, vds, vsb + step), (point.vgs, vds, vsb - step),
        (point.vgs, vds + step, vsb), (point.vgs, vds - step, vsb),
    ])
    gm, gmb, gds = ((moved[2 * index] - moved[2 * index + 1]) / (2 * step) for index in range(3))

    assert centre == pytest.approx(point.id, rel=0.01)
    assert gm == pytest.approx(point.gm, rel=0.05)
    assert gmb == pytest.approx(point.gmb, rel=0.05)
    assert gds == pytest.approx(point.gds, rel=0.05)


# Reader

@pytest.fixture(scope="module")
def pmos():
    return load_table("sg13_lv_pmos")


def test_grid_lists(pmos):
    assert pmos.model == "sg13_lv_pmos"
    assert pmos.corners()[:4] == ["tt", "tt_cold", "tt_hot", "ss"]
    assert len(pmos.corners()) == 15
    assert pmos.lengths() == [0.5, 1.0, 2.0]
    assert pmos.widths() == [2.0, 4.5]
    assert pmos.vds_values() == [0.15, 0.3, 0.45, 0.6, 0.75]
    assert pmos.vsb_values() == [0.0, 0.2, 0.4]
    assert load_table("sg13_lv_nmos").vsb_values() == [0.0]


def test_grid_point_returns_its_row(pmos):
    [row] = [line for line in committed_rows("sg13_lv_pmos", "tt", 1.0, 4.5)
             if line.startswith("tt,27,1,4.5,0.45,0.4,4.642e-06,")]
    id_a, vgs, gm, gmb, gds = map(float, row.split(",")[6:])
    assert pmos.at("tt", 1, 4.5, 0.4, 0.45, 4.642e-6) == OperatingPoint(id_a, vgs, gm, gmb, gds)
    assert pmos.at_vgs("tt", 1, 4.5, 0.4, 0.45, vgs) == OperatingPoint(id_a, vgs, gm, gmb, gds)


def test_values_between_grid_points_lie_between(pmos):
    low = pmos.at("tt", 1, 4.5, 0.4, 0.4, 3.162e-6)
    high = pmos.at("tt", 1, 4.5, 0.4, 0.4, 4.642e-6)
    middle = pmos.at("tt", 1, 4.5, 0.4, 0.4, 4e-6)
    for name in ("vgs", "gm", "gmb", "gds"):
        assert getattr(low, name) < getattr(middle, name) < getattr(high, name)
    assert low.id < pmos.at_vgs("tt", 1, 4.5, 0.4, 0.4, 0.4).id < high.id

    short = pmos.at("tt", 1, 4.5, 0.4, 0.2, 4e-6)
    long = pmos.at("tt", 1, 4.5, 0.4, 0.4, 4e-6)
    between = pmos.at("tt", 1, 4.5, 0.4, 0.3, 4e-6)
    for name in ("vgs", "gm", "gmb", "gds"):
        assert min(getattr(short, name), getattr(long, name)) <= getattr(between, name) \
            <= max(getattr(short, name), getattr(long, name))
    assert middle.gm_id == pytest.approx(middle.gm / 4e-6)
    assert middle.ro == pytest.approx(1 / middle.gds)


@pytest.mark.parametrize("arguments, message", [
    (dict(id=1e-9), "id=1e-09 A is outside"),
    (dict(id=1e-3), "id=0.001 A is outside"),
    (dict(vds=0.76), "vds=0.76 V is outside"),
    (dict(vds=0.1), "vds=0.1 V is outside"),
    (dict(corner="nokit"), "corner 'nokit' is not in"),
    (dict(l=0.7), "l=0.7 is not in the table, which has 0.5, 1, 2"),
    (dict(w=3.0), "w=3 is not in the table"),
    (dict(vsb=0.1), "vsb=0.1 is not in the table"),
])
def test_lookups_off_the_grid_are_refused(pmos, arguments, message):
    bias = dict(corner="tt", l=1.0, w=4.5, vsb=0.4, vds=0.4, id=4e-6) | arguments
    with pytest.raises(TableError, match=message):
        pmos.at(**bias)


def test_vgs_off_the_grid_is_refused(pmos):
    with pytest.raises(TableError, match="vgs=0.9 V is outside"):
        pmos.at_vgs("tt", 1, 4.5, 0.4, 0.4, 0.9)


def test_small_table_loads(tmp_path):
    table = DeviceTable.load(write(tmp_path, SMALL))
    assert table.model == "sg13_lv_nmos"
    point = table.at("tt", 1, 2, 0, 0.4, math.sqrt(2) * 1e-6)
    assert point.vgs == pytest.approx(0.31)
    assert point.gm == pytest.approx(math.sqrt(2e-5 * 3.5e-5))


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("# only a comment\n", "is empty"),
    (SMALL.replace(HEADER + "\n", ""), "expected the header line"),
    (SMALL.replace("gds_s", "gds"), "expected the header line"),
    (SMALL.replace(",1e-07", ""), "expected 11 fields, found 10"),
    (SMALL.replace("0.32,", "abc,"), "could not convert"),
    (SMALL.replace("2e-05", "-2e-05"), "gm_s must be positive"),
])
def test_bad_files_are_refused(tmp_path, text, message):
    with pytest.raises(TableError, match=message):
        DeviceTable.load(write(tmp_path, text))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(TableError, match="no device table"):
        DeviceTable.load(tmp_path / "sg13_lv_nmos.csv")
    with pytest.raises(TableError, match="no table for the model 'nokit'"):
        load_table("nokit")


# Generator failures

def test_unknown_corner_section_fails():
    sweep = tables.Sweep("sg13_lv_nmos", tables.Corner("nokit", "nokit", 27), 1.0, 2.0, 0.0)
    with pytest.raises(tables.SimulationError, match="mos_nokit not found"):
        tables.run_sweep(sweep)
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        tables.generate(corners=["nokit"])


def test_unparsable_deck_fails():
    with pytest.raises(tables.SimulationError, match="unknown parameter"):
        tables.run_deck("* garbled\nvb b 0 dc abc\n.end\n")


def test_missing_output_fails():
    deck = "* no output\nvs s 0 1\nrs s 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(tables.SimulationError, match="wrote no sweep.txt"):
        tables.run_deck(deck)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        tables.run_deck("* any\n.end\n")
