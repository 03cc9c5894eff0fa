import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "planted").glob("*.patch"))


def copy_project(destination: Path) -> Path:
    shutil.copytree(ROOT / "elect", destination / "elect", ignore=shutil.ignore_patterns("__pycache__"))
    return destination


def elect(copy: Path, *args: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, "-m", "elect", *args], cwd=copy, env=environment,
                          capture_output=True, text=True, timeout=600)


def lines_of(output: str, cell: str, check: str) -> list[str]:
    return [line for line in output.splitlines() if line.split()[:2] == [cell, check]]


def test_planted_patches_exist():
    assert [patch.name for patch in PATCHES] == ["guard_ring_gap.patch"]


@pytest.mark.parametrize("patched", [False, True], ids=["as_built", "ring_gap"])
def test_ring_gap_fails_the_ring_check(tmp_path, patched):
    copy = copy_project(tmp_path)
    if patched:
        patch = ROOT / "tests" / "planted" / "guard_ring_gap.patch"
        applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=copy,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr

    built = elect(copy, "build", "--out", "build", "ota3_input")
    assert built.returncode == 0, built.stderr
    checked = elect(copy, "check", "build/gds/ota3_input.gds")

    [ring] = lines_of(checked.stdout, "ota3_input", "guard_rings")
    if patched:
        assert checked.returncode == 1, checked.stdout + checked.stderr
        assert ring.split()[2] == "FAIL"
        assert "well VCM at" in ring and "p+ ring none closed around it" in ring
        assert ring.count("none closed") == 1
        assert "well INP at" not in ring and "well INN at" not in ring
    else:
        assert checked.returncode == 0, checked.stdout + checked.stderr
        assert ring.split()[2] == "PASS"
