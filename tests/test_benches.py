"""Bench deck tests"""

import re
from pathlib import Path

import pytest

from hatchmeter import OdometerSpec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "odometer_3v3.toml"


def _param(deck: Path, name: str) -> float:
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)u\s*$", deck.read_text(), re.M)
    assert match, f"{deck} has no .param {name} in uA"
    return float(match.group(1))


def test_sense_bench_sinks_the_sense_current():
    spec = OdometerSpec.load(SPEC)
    assert _param(ROOT / "benches" / "sense.sp", "im") == pytest.approx(spec.sense.current_ua)
