"""LEF tests"""

import copy

import pytest

from hatchmeter import lef
from hatchmeter.cli import main


@pytest.fixture(scope="module")
def design(design_dict):
    return design_dict


def test_design_without_pass_pair_sizes_fails(design, tmp_path):
    changed = copy.deepcopy(design)
    del changed["pass_pair"]["rows"]
    with pytest.raises(ValueError, match="pass_pair or floorplan lacks 'rows'"):
        lef.write(changed, tmp_path)


def test_missing_design_fails(tmp_path, capsys):
    assert main(["emit", str(tmp_path), "--views", "lef"]) == 1
    assert "cannot read the design" in capsys.readouterr().err
    assert not (tmp_path / "pass_pair.lef").exists()


def test_garbled_design_fails(tmp_path, capsys):
    (tmp_path / "design.json").write_text('{"spec": {"kit": "ihp-sg13g2"}, "pass_pair": {"ce')
    assert main(["emit", str(tmp_path), "--views", "lef"]) == 1
    assert "not valid JSON" in capsys.readouterr().err
    assert not (tmp_path / "pass_pair.lef").exists()
