"""Shared test fixtures"""

import json
from pathlib import Path

import pytest

from hatchmeter import OdometerSpec, size

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "odometer_3v3.toml"


@pytest.fixture(scope="session")
def design_dict():
    """The default design as design.json holds it"""
    return json.loads(json.dumps(size(OdometerSpec.load(SPEC)).to_dict()))
