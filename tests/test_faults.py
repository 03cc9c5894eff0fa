import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
PLANTED = sorted((ROOT / "tests" / "planted").glob("*.patch"))


def test_every_listed_fault_has_its_patch():
    config = (ROOT / "signoff" / "ota3.toml").read_text()
    for patch in PATCHES:
        assert f'patch = "tests/faults/{patch.name}"' in config
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES + PLANTED, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES + PLANTED, ids=lambda path: path.stem)
def test_patch_applies_to_the_sources(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# the patches on a copy of the generators

PROBE = """
import json
import sys

import klayout.db as db

from elect.blocks.ota3 import Ota3
from elect.checks import Flat
from elect.primitive import new_layout
from elect.sizing import ota3

block = Ota3(ota3.read_point())
groups = block.groups()
lines = block.netlist().split(".subckt ota3_input ")[1].split(".ends")[0].splitlines()
devices = {line.split()[0]: line for line in lines if line.startswith("X")}

layout = new_layout()
cell = groups["input"].draw(layout)
activ = db.Region(cell.begin_shapes_rec(layout.layer(*block.kit.layers["Activ.drawing"])))
psd = db.Region(cell.begin_shapes_rec(layout.layer(*block.kit.layers["pSD.drawing"])))
nwell = db.Region(cell.begin_shapes_rec(layout.layer(*block.kit.layers["NWell.drawing"])))
heights = sorted(polygon.bbox().height() for polygon in (activ & psd & nwell).merged().each())
wells = {}
for net, region in Flat(block.kit, layout, cell).nets("NWell"):
    wells[net.name] = wells.get(net.name, 0) + region.area()

layout = new_layout()
cell = groups["resistors"].draw(layout)
metal = sorted(net.name for net, _ in Flat(block.kit, layout, cell).nets("Metal1"))
print(json.dumps({"devices": devices, "heights": heights, "wells": wells, "metal1": metal}))
"""


def patched(tmp_path_factory, name):
    copy = tmp_path_factory.mktemp(name)
    subprocess.run(["cp", "-r", str(ROOT / "elect"), str(copy / "elect")], check=True)
    if name != "clean":
        result = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")],
                                cwd=copy, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([sys.executable, "-c", PROBE], cwd=copy, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(copy)))
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return patched(tmp_path_factory, "clean")


def others(found, name):
    return {device: line for device, line in found["devices"].items() if device != name}


def test_clean_copy_draws_m6_at_its_width(clean):
    assert " w=4.5u l=1u ng=1 " in clean["devices"]["XM6"]
    assert set(clean["heights"]) == {4500}
    assert not any("A1" in net and "B1" in net for net in clean["metal1"])


def test_m6_narrow_narrows_m6_in_both_views(tmp_path_factory, clean):
    found = patched(tmp_path_factory, "m6_narrow")
    assert " w=1.125u l=1u ng=1 " in found["devices"]["XM6"]
    assert others(found, "XM6") == others(clean, "XM6")
    assert sorted(found["heights"]) == sorted(clean["heights"][1:] + [1125])


def test_m6_narrow_layout_narrows_the_layout_alone(tmp_path_factory, clean):
    found = patched(tmp_path_factory, "m6_narrow_layout")
    assert found["devices"] == clean["devices"]
    assert sorted(found["heights"]) == sorted(clean["heights"][1:] + [2250])


def test_mr_body_vdd_layout_moves_the_well_alone(tmp_path_factory, clean):
    found = patched(tmp_path_factory, "mr_body_vdd_layout")
    assert found["devices"] == clean["devices"]
    moved = clean["wells"]["VCM"] - found["wells"]["VCM"]
    assert 0.3 * clean["wells"]["VCM"] < moved < 0.7 * clean["wells"]["VCM"]
    assert found["wells"]["VDD"] - clean["wells"]["VDD"] == moved


def test_r_short_shorts_both_resistors_in_the_layout_alone(tmp_path_factory, clean):
    found = patched(tmp_path_factory, "r_short")
    assert found["devices"] == clean["devices"]
    names = [set(net.split(",")) for net in found["metal1"]]
    assert {"A1", "B1"} in names and {"A2", "B2"} in names
