import subprocess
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
