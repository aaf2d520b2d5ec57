"""Bench runner tests"""

import pytest

from hatchmeter import benches
from hatchmeter.ngspice import NgspiceError

CELL = """* divider cell
.subckt halver top mid
r1 top mid 1k
r2 mid 0 1k
.ends
"""

DECK = """* halver bench
.param iload=0
vtop top 0 {vdd}
xcell top mid halver
iload mid 0 {iload}
rwarm warm 0 1k tc1=0.01
iwarm 0 warm 1m
.control
op
let mid_v = v(mid)
let warm_v = v(warm)
echo mid_v = $&mid_v
echo warm_v = $&warm_v
.endc
.end
"""


@pytest.fixture
def cell(tmp_path):
    path = tmp_path / "halver.spice"
    path.write_text(CELL)
    return (path,)


def _deck(tmp_path, text, name="bench.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_corner_supply_temperature_and_point_reach_the_deck(tmp_path, cell):
    deck = _deck(tmp_path, DECK)
    figures = benches.run(deck, "ss_cold", {"iload": 0.001}, cell, tmp_path / "run")
    print(f"ss_cold, 1 mA: mid {figures['mid_v']:.4f} V, warm {figures['warm_v']:.4f} V")
    # 3.0 V halved, less 1 mA into 500 ohm; 1 k at -40 C with tc1 = 0.01
    assert figures["mid_v"] == pytest.approx(1.5 - 0.5, abs=1e-4)
    assert figures["warm_v"] == pytest.approx(1.0 * (1 + 0.01 * (-40 - 27)), abs=1e-4)


def test_deck_default_holds_without_a_point(tmp_path, cell):
    figures = benches.run(_deck(tmp_path, DECK), "ff_hot", None, cell, tmp_path / "run")
    assert figures["mid_v"] == pytest.approx(1.8, abs=1e-4)


def test_corner_models_are_the_corners_sections(tmp_path, cell):
    text = benches.runnable(_deck(tmp_path, DECK), "ss_cold", None, cell)
    assert text.startswith("* halver bench\n")
    for section in ("cornerMOShv.lib mos_ss", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs"):
        assert section in text
    assert "\n.temp -40\n" in text
    assert text.rstrip().endswith(".param vdd=3\n.end")


def test_missing_deck_fails(tmp_path, cell):
    with pytest.raises(benches.BenchError, match="cannot read the deck"):
        benches.run(tmp_path / "absent.sp", "tt", None, cell, tmp_path / "run")


def test_deck_without_figures_fails(tmp_path, cell):
    deck = _deck(tmp_path, "* silent bench\nvtop top 0 {vdd}\nxcell top mid halver\n.control\nop\n.endc\n.end\n")
    with pytest.raises(NgspiceError, match="no figure"):
        benches.run(deck, "tt", None, cell, tmp_path / "run")


def test_failed_measure_fails(tmp_path, cell):
    deck = _deck(tmp_path, "* measure bench\nvtop top 0 {vdd}\nxcell top mid halver\n.control\n"
                           "dc vtop 0 1 0.1\nmeas dc cross when v(mid)=2\necho cross_v = $&cross\n.endc\n.end\n")
    with pytest.raises(NgspiceError, match="measure"):
        benches.run(deck, "tt", None, cell, tmp_path / "run")


def test_unknown_corner_fails(tmp_path, cell):
    with pytest.raises(benches.BenchError, match="unknown corner 'tt_hot'"):
        benches.run(_deck(tmp_path, DECK), "tt_hot", None, cell, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="no netlist"):
        benches.run(_deck(tmp_path, DECK), "tt", None, (tmp_path / "absent.spice",), tmp_path / "run")


def test_deck_without_title_fails(tmp_path, cell):
    with pytest.raises(benches.BenchError, match="no title line"):
        benches.run(_deck(tmp_path, DECK.split("\n", 1)[1]), "tt", None, cell, tmp_path / "run")


def test_deck_with_its_own_models_fails(tmp_path, cell):
    deck = _deck(tmp_path, DECK.replace(".param iload=0", ".lib cornerMOShv.lib mos_tt\n.param iload=0"))
    with pytest.raises(benches.BenchError, match="belongs to the corner"):
        benches.run(deck, "tt", None, cell, tmp_path / "run")


def test_seed_takes_the_mismatch_sections(tmp_path, cell):
    text = benches.runnable(_deck(tmp_path, DECK), "tt", None, cell, seed=7)
    for section in ("cornerMOShv.lib mos_tt_mismatch", "cornerRES.lib res_typ_mismatch", "cornerCAP.lib cap_typ_mismatch"):
        assert section in text
    assert "\n.option seed=7\n" in text
    plain = benches.runnable(_deck(tmp_path, DECK), "tt", None, cell)
    assert "mos_tt_mismatch" not in plain and ".option seed" not in plain
