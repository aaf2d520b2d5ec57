"""Sensor back-end sizing tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hatchmeter import OdometerSpec, benches, count_model, ngspice
from hatchmeter.sizing import back, ring

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "odometer_3v3.toml"
POINTS = [f"{corner}_{vdd:g}" for corner in ("tt", "ss_cold", "ff_hot") for vdd in (3.0, 3.3, 3.6)]


def test_every_corner_and_supply_has_its_ring(sized):
    corners = sized.back["corners"]
    assert sorted(corners) == sorted(POINTS)
    for name, figures in corners.items():
        print(f"{name}: t_first {figures['t_first_ps']:.0f} ps, T_RO {figures['t_ro_ps']:.0f} ps")
        assert sorted(figures) == ["t_first_ps", "t_ro_ps"], name
        assert 0 < figures["t_first_ps"] < figures["t_ro_ps"], name


def test_reasoning_gives_every_point(sized):
    lines = [line for line in sized.reasoning if line.startswith(("back:", "count design:"))]
    for corner in ("tt", "ss_cold", "ff_hot"):
        for vdd in (3.0, 3.3, 3.6):
            assert any(line.startswith(f"back: {corner} at {vdd:g} V: ") and "T_RO" in line and "t_first" in line
                       for line in lines), (corner, vdd)
            assert any(line.startswith(f"count design: {corner} at {vdd:.1f} V: ") and "count_40" in line
                       for line in lines), (corner, vdd)
    assert lines[-1].startswith("count design: worst fresh")


def test_ring_deck_needs_the_pass_pair():
    with pytest.raises(ValueError, match="needs the pass pair"):
        ring.ring_deck(OdometerSpec.load(SPEC), benches.corner("tt"), 3.0, 1.7)


def test_ring_deck_holds_the_cells_ring_and_counter(sized):
    deck = ring.ring_deck(OdometerSpec.load(SPEC), benches.corner("tt"), 3.0, 1.7, sized.pass_pair)
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("X")}
    roles = ("ring enable", "ring bias", "ring", "counter", "count outputs")
    cell = {device["name"] for device in sized.back["devices"] if device["role"] in roles}
    # the replica adds the reference segment and its chain supply, and leaves out the DONE latch and the join delay
    print(f"{len(cell)} devices of the cell's ring, enable and counter, and {len(lines) - len(cell)} of the bias network")
    assert set(lines) - cell == {"XSEGR", "XCSR", "XCSRG", "XCDR"}
    assert cell <= set(lines)
    assert lines["XRSP1"].split()[1:5] == ["RP1", "RSGATE", "VDD", "VDD"]


def test_ring_reads_back_an_unchanged_run_and_runs_a_changed_or_garbled_one(sized, tables, tmp_path, monkeypatch):
    spec = OdometerSpec.load(SPEC)
    runs = tmp_path / "characterise"
    shutil.copytree(ROOT / "build" / "characterise", runs, ignore=lambda folder, names: [
        name for name in names if folder == str(ROOT / "build" / "characterise") and not name.startswith("ring_")])
    ran = []
    kept = (runs / "ring_tt_3" / "ngspice.out").read_text()

    def fake(deck, folder, timeout_s=120.0, name="deck.sp"):
        ran.append(Path(folder).name)
        return ngspice.parse(kept)

    monkeypatch.setattr("hatchmeter.sizing.characterisation.ngspice.run", fake)
    ring.characterise(spec, tables, sized.pass_pair, runs, jobs=2)
    assert ran == []

    # a deck that differs from the one kept, an output cut off before its figures, and a missing output
    (runs / "ring_ss_cold_3" / "deck.sp").write_text("* another deck\n")
    (runs / "ring_tt_3" / "ngspice.out").write_text(kept.split("t_first_ps =")[0])
    (runs / "ring_ff_hot_3.6" / "ngspice.out").unlink()
    ring.characterise(spec, tables, sized.pass_pair, runs, jobs=2)
    print(f"ran again: {', '.join(sorted(ran))}")
    assert sorted(ran) == ["ring_ff_hot_3.6", "ring_ss_cold_3", "ring_tt_3"]


def test_ring_run_without_its_figures_fails(sized, tables, tmp_path, monkeypatch):
    monkeypatch.setattr("hatchmeter.sizing.characterisation.ngspice.run",
                        lambda deck, folder, timeout_s=120.0, name="deck.sp": {"t_first_ps": 190.0, "t_ro_ps": 4600.0})
    with pytest.raises(ngspice.NgspiceError, match="printed no first_period_ps, second_period_ps, count_4_ps, rsgate_v, rnb_v"):
        ring.characterise(OdometerSpec.load(SPEC), tables, sized.pass_pair, tmp_path, jobs=2)


def _both_ends(sized):
    front = {key: dict(value) for key, value in sized.front["corners"].items()}
    ends = {key: dict(value) for key, value in sized.back["corners"].items()}
    return front, ends


def test_count_design_takes_both_ends(sized):
    front, ends = _both_ends(sized)
    reasoning = []
    result = back.count_design(front, ends, reasoning)
    figures = sized.front["corners"]["ff_hot_3.6"]
    ring_figures = sized.back["corners"]["ff_hot_3.6"]
    by_hand = (40 * figures["s_ps_per_mv"] - 1.645 * figures["sigma_ps"] - figures["t_thr_ps"]
               - ring_figures["t_first_ps"])
    print(f"ff_hot, 3.6 V: aged margin {result.corners['ff_hot', 3.6].aged_ps:.3f} ps, by hand {by_hand:.3f} ps")
    assert result.corners["ff_hot", 3.6].aged_ps == pytest.approx(by_hand, abs=1e-6)
    assert len(reasoning) == 10


@pytest.mark.parametrize("side, key, figure, value, message", [
    ("back", "ss_cold_3.3", None, None, "corner ss_cold at 3.3 V: the back end gives no t_first_ps"),
    ("front", "tt_3.6", None, None, "corner tt at 3.6 V: the front end gives no s_ps_per_mv"),
    ("back", "ff_hot_3", "t_ro_ps", None, "corner ff_hot at 3.0 V: the back end gives no t_ro_ps"),
    ("front", "tt_3", "sigma_ps", None, "corner tt at 3.0 V: the front end gives no sigma_ps"),
    ("back", "tt_3", "t_first_ps", "0.19 ns", "t_first_ps .t_first. is not a number"),
    ("back", "tt_3", "t_ro_ps", float("nan"), "t_ro_ps .T_RO. must be finite"),
    ("back", "tt_3", "t_first_ps", -1.0, "t_first_ps .t_first. must not be below zero"),
    ("front", "ss_cold_3", "t_thr_ps", "", "t_thr_ps .t_thr. is not a number"),
])
def test_count_design_with_a_missing_or_garbled_figure_fails(sized, side, key, figure, value, message):
    front, ends = _both_ends(sized)
    chosen = front if side == "front" else ends
    if figure is None:
        del chosen[key]
    elif value is None:
        del chosen[key][figure]
    else:
        chosen[key][figure] = value
    with pytest.raises(count_model.CountModelError, match=message) as refused:
        back.count_design(front, ends, [])
    print(f"refused: {refused.value}")


def test_full_odometer_against_the_replica_at_tt(sized, schematic, tmp_path, capsys):
    """T_RO and t_first of the replica against a count run of the whole odometer schematic at tt, 3.0 V, 40 mV"""
    corner = benches.corner("tt")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", *benches.model_lines("tt"), f".temp {corner.temp:g}", ".param vdd=3.0", ""]))
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(Path(path).read_text() for path in schematic))
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.0", SIGNOFF_VTH_SHIFT="0.04",
               HATCHMETER_DESIGN=str(Path(schematic[0]).parent))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "count.py")], env=env, capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "t_first run, t_ro run" in result.stderr, result.stderr[-2000:]
    figures = {name.strip(): float(value) for name, value in
               (line.split("=") for line in result.stdout.splitlines() if "=" in line)}
    replica = sized.back["corners"]["tt_3"]
    with capsys.disabled():
        print(f"\n  tt, 3.0 V, 40 mV: the odometer counts {figures['count']:.0f} with T_RO {figures['t_ro_ns']:.3f} ns and "
              f"t_first {figures['t_first_ns'] * 1000:.0f} ps; the replica gives {replica['t_ro_ps'] / 1000:.3f} ns and "
              f"{replica['t_first_ps']:.0f} ps")
    assert figures["count"] >= 3
    assert replica["t_ro_ps"] / 1000 == pytest.approx(figures["t_ro_ns"], rel=0.10)
    assert replica["t_first_ps"] / 1000 == pytest.approx(figures["t_first_ns"], rel=0.20)
