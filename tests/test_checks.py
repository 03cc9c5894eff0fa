import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from elect import __main__ as command
from elect.build import write_gds
from elect.checks import CHECKS, Flat, InputError, Options, read_gds
from elect.checks import guard_rings
from elect.checks.layout import labels
from elect.primitive import new_layout
from elect.primitives import BulkPair
from elect.primitives.bulk_group import RING_SPACE

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("case_drawing", CASES / "draw.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

BY_NAME = {module.NAME: module for module in CHECKS}


def drawn(name, tmp_path, kit):
    return cases.draw(name, tmp_path / f"{name}.gds", kit)


def run(name, tmp_path, kit):
    case = cases.load(name)
    layout = read_gds(drawn(name, tmp_path, kit), kit)
    (top,) = layout.top_cells()
    options = Options(**{key: frozenset(value) for key, value in case.get("options", {}).items()})
    return BY_NAME[case["check"]].check(Flat(kit, layout, top), options)


def check_cases():
    found = []
    for name in cases.names():
        case = cases.load(name)
        marks = [pytest.mark.xfail(strict=True, reason=case["miss"])] if "miss" in case else []
        if case["check"] in BY_NAME:
            found.append(pytest.param(name, marks=marks, id=name))
    return found


# cases

def test_every_case_names_a_known_check():
    for name in cases.names():
        case = cases.load(name)
        assert case["check"] in set(BY_NAME) | {"read"}, name
        assert case.get("note"), name


@pytest.mark.parametrize("name", check_cases())
def test_case(name, tmp_path, kit):
    case = cases.load(name)
    result = run(name, tmp_path, kit)

    assert result.passed is case["passes"], result.summary
    expected = case.get("figures", {})
    assert set(result.figures) == set(expected), result.summary
    for key, value in expected.items():
        if value == "none":
            assert result.figures[key] is None, f"{key}: {result.summary}"
        else:
            assert result.figures[key] is not None, f"{key}: {result.summary}"
            assert abs(result.figures[key] - value * 1000) < 0.5, f"{key}: {result.summary}"
    if "nets" in case:
        assert sorted(result.nets) == sorted(case["nets"])
    if "says" in case:
        assert case["says"] in result.summary
    assert " 0.000 um" not in result.summary


def test_unknown_layer_is_refused(tmp_path, kit):
    path = drawn("unknown_layer", tmp_path, kit)
    with pytest.raises(InputError, match="999/0"):
        read_gds(path, kit)


def test_draw_script_writes_every_case(tmp_path):
    out = tmp_path / "gds"
    result = subprocess.run([sys.executable, str(CASES / "draw.py"), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(path.stem for path in out.glob("*.gds")) == cases.names()


# pieces of the checks

def test_disc_stays_inside_its_circle():
    from elect.checks.substrate_ties import disc

    for radius in (7, 1000, 200005):
        points = disc(radius)
        assert all(x * x + y * y <= radius * radius for x, y in points)
        assert (radius, 0) in points and (0, radius) in points and (-radius, 0) in points


def test_convex_sum_matches_the_hull_of_vertex_sums():
    from elect.checks.substrate_ties import convex_hull, convex_sum, disc

    trapezoid = [(67, -242), (731, -242), (37, 556), (-801, 556)]
    shape = disc(12345)
    brute = convex_hull([(a + c, b + d) for a, b in trapezoid for c, d in shape])
    got = db.Region(convex_sum(trapezoid, shape))
    assert (got ^ db.Region(db.Polygon([db.Point(*point) for point in brute]))).is_empty()


def test_ring_nets_follow_the_taps(tmp_path, kit):
    layout = read_gds(drawn("rings_closed", tmp_path, kit), kit)
    flat = Flat(kit, layout, layout.top_cells()[0])
    activ, psd, nwell = flat.region("Activ"), flat.region("pSD"), flat.region("NWell")
    (ring,) = guard_rings.rings("p", (activ & psd) - nwell, flat.nets("ptap"))
    assert ring.nets == {"VSS"}
    assert ring.hole.bbox() == db.Box(360, 360, 11640, 11640)


@pytest.mark.parametrize("name, count", [("nwell_vcm_not_joined", 2), ("nwell_vcm_joined", 1)])
def test_one_label_is_one_net_only_when_joined(name, count, tmp_path, kit):
    layout = read_gds(drawn(name, tmp_path, kit), kit)
    wells = Flat(kit, layout, layout.top_cells()[0]).nets("NWell")
    assert {net.name for net, _ in wells} == {"VCM"}
    assert len({net for net, _ in wells}) == count


def labelled_pieces(kit, child_label, top_label):
    """A child cell's Metal1 box and a top cell's box that overlaps it, each labelled or not."""
    layout = new_layout()
    metal, text = (layout.layer(*kit.layers[name]) for name in ("Metal1.drawing", "Metal1.text"))
    child, top = layout.create_cell("group"), layout.create_cell("block")
    child.shapes(metal).insert(db.Box(0, 0, 2000, 300))
    top.shapes(metal).insert(db.Box(1500, 0, 4000, 300))
    if child_label:
        child.shapes(text).insert(db.Text(child_label, db.Trans(100, 150)))
    if top_label:
        top.shapes(text).insert(db.Text(top_label, db.Trans(3900, 150)))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    return Flat(kit, layout, top).nets("Metal1")


def test_a_child_label_does_not_name_a_net_of_the_top(kit):
    (only,) = labelled_pieces(kit, "S", "VSS")
    assert only[0].name == "VSS"


def test_a_net_with_child_labels_alone_is_unnamed(kit):
    (only,) = labelled_pieces(kit, "S", None)
    assert labels(only[0].name) == frozenset()


def test_a_top_label_names_a_net_without_child_labels(kit):
    (only,) = labelled_pieces(kit, None, "VSS")
    assert only[0].name == "VSS"


def test_bulk_pair_figures_match_its_drawing(tmp_path, kit):
    pair = BulkPair("pair", well_space=2.0)
    path = tmp_path / "pair.gds"
    write_gds(pair, path)
    layout = read_gds(path, kit)
    flat = Flat(kit, layout, layout.top_cells()[0])

    # the wells are 2.0 um apart and the outer n+ ring's well 1.8 um (NW.b1) from them
    wells = BY_NAME["nwell_separation"].check(flat, Options())
    assert wells.passed and abs(wells.figures["least"] - 1800) < 0.5
    assert sorted(wells.nets) in (["BA", "VDD"], ["BB", "VDD"])
    rings = BY_NAME["guard_rings"].check(flat, Options(inputs=frozenset()))
    assert rings.passed, rings.summary
    assert abs(rings.figures["p+ ring"] - RING_SPACE) < 0.5


def test_bulk_pair_of_the_review_passes_the_ring_check(tmp_path, kit):
    # review case DR18: drawn without its n+ ring, this pair failed guard_rings
    pair = BulkPair("pair", w=6.75, l=2.105, fingers=1)
    path = tmp_path / "pair.gds"
    write_gds(pair, path)
    layout = read_gds(path, kit)
    rings = BY_NAME["guard_rings"].check(Flat(kit, layout, layout.top_cells()[0]), Options())
    assert rings.passed, rings.summary
    assert rings.figures["n+ ring"] is not None


# the command

def lines(capsys):
    captured = capsys.readouterr()
    return captured.out.splitlines(), captured.err


def test_command_passes_a_clean_file(tmp_path, kit, capsys):
    path = drawn("nwell_apart_1800", tmp_path, kit)
    assert command.main(["check", str(path)]) == 0
    out, _ = lines(capsys)
    assert [line.split()[:3] for line in out[:-1]] == [
        ["nwell_apart_1800", name, "PASS"] for name in BY_NAME]
    assert out[-1].startswith("0 failed, 0 errors, 4 checks")


def test_command_fails_when_one_of_two_files_fails(tmp_path, kit, capsys):
    good = drawn("nwell_apart_1800", tmp_path, kit)
    bad = drawn("nwell_apart_1795", tmp_path, kit)
    assert command.main(["check", str(good), str(bad)]) == 1
    out, _ = lines(capsys)
    assert "nwell_apart_1795  nwell_separation  FAIL  least 1.795 um between A and B" in "\n".join(out)
    assert out[-1].startswith("1 failed, 0 errors, 8 checks")


def test_command_takes_other_supply_names(tmp_path, kit, capsys):
    path = drawn("rings_wrong_net", tmp_path, kit)
    assert command.main(["check", str(path)]) == 1
    assert command.main(["check", "--vss", "GND", str(path)]) == 0
    out, _ = lines(capsys)
    assert "rings_wrong_net  guard_rings  PASS  p+ ring 0.640 um from well B" in out


def test_command_refuses_broken_inputs(tmp_path, kit, capsys):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    text = tmp_path / "text.gds"
    text.write_text("DS 1 1 1;\nL NW;\nB 10 10 0 0;\nDF;\nE\n")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(drawn("rings_closed", tmp_path, kit).read_bytes()[:600])
    no_cell = tmp_path / "no_cell.gds"
    db.Layout().write(str(no_cell))
    unknown = drawn("unknown_layer", tmp_path, kit)
    missing = tmp_path / "missing.gds"

    expected = {missing: "no such file", empty: "empty", garbled: "not a GDS file", text: "not a GDS file",
                truncated: "cannot read", no_cell: "no top cell", unknown: "999/0"}
    for path, message in expected.items():
        assert command.main(["check", str(path)]) != 0, path.name
        out, err = lines(capsys)
        assert str(path) in err and message in err, err
        assert out[-1].startswith("0 failed, 1 errors")


def test_command_checks_every_top_cell(tmp_path, kit, capsys):
    layout = db.Layout()
    for name in ("nwell_apart_1800", "ties_20005"):
        layout.read(str(drawn(name, tmp_path, kit)))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert command.main(["check", str(path)]) == 1
    out, _ = lines(capsys)
    assert sorted({line.split()[0] for line in out[:-1]}) == ["nwell_apart_1800", "ties_20005"]
    assert "ties_20005  substrate_ties  FAIL  largest 20.005 um" in "\n".join(out)
    assert out[-1].startswith("1 failed, 0 errors, 8 checks")


def test_command_refuses_another_database_unit(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.0005
    cell = layout.create_cell("half")
    cell.shapes(layout.layer(31, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "half.gds"
    layout.write(str(path))
    assert command.main(["check", str(path)]) == 2
    _, err = lines(capsys)
    assert str(path) in err and "database unit" in err


def test_command_fails_when_a_check_raises(tmp_path, kit, capsys, monkeypatch):
    def broken(flat, options):
        raise ValueError("made to fail")

    monkeypatch.setattr(guard_rings, "check", broken)
    path = drawn("nwell_apart_1800", tmp_path, kit)
    assert command.main(["check", str(path)]) == 2
    out, err = lines(capsys)
    assert "nwell_apart_1800  guard_rings  ERROR  ValueError: made to fail" in out
    assert str(path) in err


def test_command_runs_as_a_module(tmp_path, kit):
    path = drawn("m1e_two_wide", tmp_path, kit)
    result = subprocess.run([sys.executable, "-m", "elect", "check", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1, result.stderr
    assert "m1e_two_wide  wide_metal  FAIL  Metal1 M1.e 0.200 um, rule 0.220 um" in result.stdout
