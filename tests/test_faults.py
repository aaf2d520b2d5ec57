"""Fault patch tests"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_applies_and_says_it_is_a_test_bug(patch):
    head = patch.read_text().splitlines()[0]
    assert head.startswith("Deliberate test bug"), head
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    print(f"{patch.name}: {result.stdout.strip()}")
    assert result.returncode == 0, result.stdout + result.stderr


def test_there_are_five_faults():
    assert [patch.stem for patch in PATCHES] == ["pair_halved", "pair_one_side_half", "ring_segment", "spacing_cut", "vout_short"]
