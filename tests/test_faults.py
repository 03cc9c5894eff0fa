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


# the m6_narrow patch on a copy of the block generator

PROBE = """
import sys
from elect.blocks.ota3 import Ota3
from elect.primitives import BulkGroup
from elect.sizing import ota3
block = Ota3(ota3.read_point())
if sys.argv[1] == "renamed":
    plain = BulkGroup.netlist
    BulkGroup.netlist = lambda self: plain(self).replace("XM6 ", "XMSIX ")
print(block.netlist())
"""


@pytest.fixture(scope="module")
def narrowed(tmp_path_factory):
    copy = tmp_path_factory.mktemp("m6_narrow")
    subprocess.run(["cp", "-r", str(ROOT / "elect"), str(copy / "elect")], check=True)
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(ROOT / "tests" / "faults" / "m6_narrow.patch")],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def probe(copy, mode):
    return subprocess.run([sys.executable, "-c", PROBE, mode], cwd=copy, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(copy)))


def test_m6_narrow_narrows_m6_alone(narrowed):
    result = probe(narrowed, "plain")
    assert result.returncode == 0, result.stderr
    group = result.stdout.split(".subckt ota3_input ")[1].split(".ends")[0]
    devices = {line.split()[0]: line for line in group.splitlines() if line.startswith("X")}
    assert " w=1.125u l=1u ng=1 " in devices["XM6"]
    assert all(" w=9u " in devices[name] for name in ("XMR", "XM1", "XM2"))


def test_m6_narrow_stops_the_build_when_m6_is_not_found(narrowed):
    result = probe(narrowed, "renamed")
    assert result.returncode != 0
    assert "m6_narrow: 0 devices M6 found" in result.stderr
