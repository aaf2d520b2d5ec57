"""Command-line tests"""

import contextlib
import io
import json
import shutil
from pathlib import Path

import pytest

from hatchmeter.cli import main

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "odometer_3v3.toml"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def sized_folder(tmp_path_factory):
    """The folder that 'hatchmeter size' writes, and what it printed"""
    folder = tmp_path_factory.mktemp("sized")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = main(["size", str(SPEC), "--out", str(folder)])
    return status, printed.getvalue(), folder


def _design_in(tmp_path, sized_folder):
    status, _, folder = sized_folder
    assert status == 0
    shutil.copy(folder / "design.json", tmp_path / "design.json")


def test_size_writes_design(sized_folder):
    status, printed, folder = sized_folder
    assert status == 0
    assert "so W = 6.25 mA / ID/W" in printed
    data = json.loads((folder / "design.json").read_text())
    assert data["pass_pair"]["cell"] == "pass_pair"
    assert data["spec"]["kit"] == "ihp-sg13g2"


def test_emit_spice(tmp_path, sized_folder):
    _design_in(tmp_path, sized_folder)
    assert main(["emit", str(tmp_path), "--views", "spice"]) == 0
    text = (tmp_path / "pass_pair.spice").read_text()
    assert ".subckt pass_pair VDD VDDS VSS VOUT GATE" in text


def test_bad_spec_fails(capsys):
    assert main(["size", str(CASES / "spec_nokit.toml"), "--out", "/nonexistent/out"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_unknown_view_fails(tmp_path, capsys, sized_folder):
    _design_in(tmp_path, sized_folder)
    assert main(["emit", str(tmp_path), "--views", "spice,oasis"]) == 2
    assert "unknown view oasis" in capsys.readouterr().err


def test_emit_without_design_fails(tmp_path, capsys):
    assert main(["emit", str(tmp_path), "--views", "spice"]) == 1
    assert "run 'hatchmeter size' first" in capsys.readouterr().err


def test_emit_garbled_design_fails(tmp_path, capsys):
    (tmp_path / "design.json").write_text('{"spec": {"kit": ')
    assert main(["emit", str(tmp_path), "--views", "spice"]) == 1
    assert "not valid JSON" in capsys.readouterr().err
    (tmp_path / "design.json").write_text('{"spec": {}}')
    assert main(["emit", str(tmp_path), "--views", "spice"]) == 1
    assert "missing section 'pass_pair'" in capsys.readouterr().err
