"""Shared test fixtures"""

import json
from pathlib import Path

import pytest

from hatchmeter import OdometerSpec, layout, netlist, size
from hatchmeter.tables import TableSet

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "odometer_3v3.toml"
TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="session")
def tables():
    """The gm/ID tables of the build, made where missing"""
    return TableSet(TABLES)


@pytest.fixture(scope="session")
def sized(tables):
    """The default design"""
    return size(OdometerSpec.load(SPEC), tables)


@pytest.fixture(scope="session")
def design_dict(sized):
    """The default design as design.json holds it"""
    return json.loads(json.dumps(sized.to_dict()))


@pytest.fixture(scope="session")
def schematic(design_dict, tmp_path_factory):
    """Netlists of the default design, pass_pair first"""
    folder = tmp_path_factory.mktemp("schematic")
    (folder / "design.json").write_text(json.dumps(design_dict))
    written = netlist.write(design_dict, folder)
    return tuple(path for path in written if path.suffix == ".spice")


@pytest.fixture(scope="session")
def built_gds(design_dict, tmp_path_factory):
    """pass_pair.gds of the default design, drawn once"""
    (path,) = layout.write_gds(design_dict, tmp_path_factory.mktemp("built"))
    return path
