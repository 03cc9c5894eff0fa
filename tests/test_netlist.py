from collections import Counter

import pytest

from elect.build import build
from elect.primitives import BulkPair
from elect.cells import blocks, cells, netlists
from elect.primitives.mirror import Mirror, row_order


def subckt_line(netlist: str) -> list[str]:
    return next(line.split() for line in netlist.splitlines() if line.startswith(".subckt"))


def instances(netlist: str) -> list[list[str]]:
    return [line.split() for line in netlist.splitlines() if line[:1].upper() == "X"]


def model_of(words: list[str]) -> str:
    return [word for word in words[1:] if "=" not in word][-1]


def kit_device(model: str) -> bool:
    return model.startswith("sg13_") or model in ("rhigh", "rppd", "rsil")


def test_bulk_pair_port_order():
    assert subckt_line(BulkPair("pair").netlist()) == [".subckt", "pair", "DA", "DB", "G", "S", "BA", "BB", "VSS",
                                                       "VDD"]


def test_mirror_port_order():
    netlist = Mirror("mirror", ratios=(1, 1, 2)).netlist()
    assert subckt_line(netlist) == [".subckt", "mirror", "D1", "D2", "D3", "G", "S", "VSS"]


def test_mirror_device_count():
    devices = instances(Mirror("mirror", ratios=(1, 1, 2), dummies=1).netlist())

    assert [model_of(words) for words in devices] == ["sg13_lv_nmos"] * 6
    assert Counter(words[1] for words in devices) == {"S": 2, "D1": 1, "D2": 1, "D3": 2}


def test_split_pair_keeps_equal_widths():
    devices = instances(BulkPair("pair", w=9.0, fingers=4, split=True).netlist())

    widths = Counter()
    for words in devices:
        width = next(word for word in words if word.startswith("w="))
        widths[words[1]] += float(width[2:-1])
    assert widths == {"DA": 9.0, "DB": 9.0}


def test_no_multiplier_on_own_subcircuits(root):
    netlists = [cell.netlist() for cell in cells() + blocks()]
    netlists += [path.read_text() for path in sorted((root / "cells").glob("*.spice"))]

    checked = 0
    for netlist in netlists:
        for words in instances(netlist):
            checked += 1
            if not kit_device(model_of(words)):
                assert not [word for word in words if word.lower().startswith("m=")], " ".join(words)
    assert checked


def test_row_order_of_three_branches():
    assert row_order((1, 1, 2)) == [2, 0, 1, 2]


@pytest.mark.parametrize("ratios", [(1, 3), (3, 1), (2, 5), (5, 2)])
def test_row_order_mirrored_in_branch_counts(ratios):
    row = row_order(ratios)
    half = len(row) // 2
    left, right = Counter(row[:half]), Counter(row[-half:])

    assert Counter(row) == {branch: count for branch, count in enumerate(ratios)}
    for branch, count in enumerate(ratios):
        assert abs(left[branch] - right[branch]) <= count % 2


def test_committed_views_match_build(root, tmp_path):
    build(cells(), tmp_path, blocks(), netlists())

    for built, committed in (("spice", "cells"), ("lef", "lef")):
        fresh = {path.name: path.read_text() for path in (tmp_path / built).iterdir()}
        kept = {path.name: path.read_text() for path in (root / committed).glob(f"*.{built}")}
        assert kept == fresh, f"{committed}/ differs from a fresh build"


def test_a_block_without_layout_writes_its_netlist_alone(tmp_path):
    (block,) = netlists()
    written = build([], tmp_path, (), (block,))
    assert written == [tmp_path / "spice" / f"{block.name}.spice"]
    assert written[0].read_text() == block.netlist()
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()
