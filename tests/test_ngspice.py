"""ngspice runner tests"""

import pytest

from hatchmeter import ngspice


def test_figures_are_parsed():
    figures = ngspice.parse("Circuit: x\nid_ma = 6.1e+00\nvout = 1.2\n")
    assert figures == {"id_ma": 6.1, "vout": 1.2}


def test_error_line_fails():
    with pytest.raises(ngspice.NgspiceError, match="could not find"):
        ngspice.parse("Error: could not find a valid modelname\nid_ma = 1\n")


def test_cut_off_output_fails():
    with pytest.raises(ngspice.NgspiceError, match="no figure"):
        ngspice.parse("Circuit: x\nDoing analysis at TEMP = 27\n")


def test_garbled_number_is_not_a_figure():
    with pytest.raises(ngspice.NgspiceError, match="no figure"):
        ngspice.parse("id_ma = 6.1e+0x0\n")


def test_nonzero_exit_fails():
    with pytest.raises(ngspice.NgspiceError, match="exited 1"):
        ngspice.parse("id_ma = 1\n", returncode=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="ngspice not found"):
        ngspice.run("* t\n.end\n", tmp_path / "run")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="unknown process corner 'nokit'"):
        ngspice.corner_lib("nokit")


def test_real_run_gives_figures(tmp_path):
    deck = "* divider\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet i_ma = -i(v1)*1000\necho i_ma = $&i_ma\n.endc\n.end\n"
    figures = ngspice.run(deck, tmp_path / "run")
    assert figures["i_ma"] == pytest.approx(1.0)


def test_run_sets_one_thread(tmp_path):
    deck = "* threads\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho threads = $num_threads\n.endc\n.end\n"
    figures = ngspice.run(deck, tmp_path / "run")
    assert figures["threads"] == 1
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_missing_kit_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.NgspiceError, match="cannot read the kit's .spiceinit"):
        ngspice.run("* t\n.end\n", tmp_path / "run")
