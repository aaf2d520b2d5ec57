"""Sensor front-end sizing tests"""

import dataclasses
from pathlib import Path

import pytest

from hatchmeter import OdometerSpec, benches, count_model, kit, ngspice, size
from hatchmeter.sizing import characterisation
from hatchmeter.sizing import front as front_sizing

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "odometer_3v3.toml"


def _spec(**changes):
    spec = OdometerSpec.load(SPEC)
    return dataclasses.replace(spec, front=dataclasses.replace(spec.front, **changes))


def test_odd_chain_is_refused(tables, tmp_path):
    with pytest.raises(ValueError, match="chain_stages must be even"):
        size(_spec(chain_stages=71), tables, tmp_path)


def test_sense_current_off_the_sink_unit_is_refused(tables, tmp_path):
    spec = OdometerSpec.load(SPEC)
    spec = dataclasses.replace(spec, sense=dataclasses.replace(spec.sense, current_ua=1450.0))
    with pytest.raises(ValueError, match="no whole number of 40 uA sink units"):
        size(spec, tables, tmp_path)


def _sigma_leaving(sized, key, left_ps):
    """The bench sigma that leaves left_ps of 40 S - 1.645 sigma - t_thr at a point, before t_first"""
    front = sized.front["corners"][key]
    return (40 * front["s_ps_per_mv"] - front["t_thr_ps"] - left_ps) / 1.645


def test_first_edge_past_the_aged_margin_is_refused(sized, tables, monkeypatch):
    # The bench's sigma at ff_hot, 3.6 V is raised until 40 S - 1.645 sigma - t_thr is half the
    # simulated t_first, so the aged margin and count_40 fail there because of t_first alone.
    # Every run of the default design is read back.
    t_first = sized.back["corners"]["ff_hot_3.6"]["t_first_ps"]
    sigma = _sigma_leaving(sized, "ff_hot_3.6", t_first / 2)
    front = sized.front["corners"]["ff_hot_3.6"]
    print(f"ff_hot, 3.6 V: simulated t_first {t_first:.1f} ps, bench sigma raised to {sigma:.1f} ps, "
          f"fresh margin {front['t_thr_ps'] - 3 * sigma:.0f} ps")
    assert front["t_thr_ps"] - 3 * sigma > 0
    monkeypatch.setitem(front_sizing.BENCH_SIGMA_PS, ("ff_hot", 3.6), sigma)
    with pytest.raises(count_model.CountMarginError) as refused:
        size(OdometerSpec.load(SPEC), tables)
    message = str(refused.value)
    print(f"refused: {message}")
    failures = message.split(": ", 1)[1].split("; ")
    assert len(failures) == 2
    assert failures[0].startswith("aged margin -") and " ps at ff_hot at 3.6 V (" in failures[0]
    assert failures[1].startswith("count_40 0 at ff_hot at 3.6 V (")

    # the same point with t_first and half of it again to spare passes
    monkeypatch.setitem(front_sizing.BENCH_SIGMA_PS, ("ff_hot", 3.6), _sigma_leaving(sized, "ff_hot_3.6", 1.5 * t_first))
    passed = size(OdometerSpec.load(SPEC), tables)
    print(f"passed with the aged margin {t_first / 2:.1f} ps above zero: {passed.reasoning[-1]}")


def test_odd_ring_is_refused(tables, tmp_path):
    spec = OdometerSpec.load(SPEC)
    spec = dataclasses.replace(spec, back=dataclasses.replace(spec.back, ring_stages=5))
    with pytest.raises(ValueError, match="ring_stages must be even"):
        size(spec, tables)


def test_unknown_characterisation_case_fails():
    with pytest.raises(ValueError, match="unknown characterisation case 'hot'"):
        characterisation.characterise_deck(OdometerSpec.load(SPEC), benches.corner("tt"), 3.0, 1.7, "hot")


def test_every_corner_and_supply_is_sized(sized):
    corners = sized.front["corners"]
    assert sorted(corners) == sorted(f"{corner}_{vdd:g}" for corner in ("tt", "ss_cold", "ff_hot") for vdd in (3.0, 3.3, 3.6))
    for name, figures in corners.items():
        assert figures["t_thr_ps"] >= 3 * figures["sigma_ps"], name
        assert figures["s_ps_per_mv"] > 0 and figures["chain_ns"] > 0, name


def test_reasoning_names_every_block(sized):
    text = "\n".join(line for line in sized.reasoning if line.startswith("front:"))
    for words in ("sink reference", "chain-supply difference", "tt at 3 V", "ff_hot at 3.6 V", "predicted sigma",
                  "front bench R1 at c648a6f"):
        assert words in text, words


# the 90 % interval of a sigma estimated from 30 samples
SIGMA_LOW, SIGMA_HIGH = 0.79, 1.21


@pytest.mark.parametrize("corner", [
    "tt", "ss_cold",
    pytest.param("ff_hot", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: size() predicts 453 ps at ff_hot, 3.0 V against 651 ps over the bench's 30 samples "
        "(0.70 of it), so the margins take the bench's figure there"))),
])
def test_predicted_sigma_against_the_bench_at_3_v(sized, corner):
    figures = sized.front["corners"][f"{corner}_3"]
    bench = front_sizing.BENCH_SIGMA_PS[corner, 3.0]
    ratio = figures["sigma_predicted_ps"] / bench
    print(f"{corner}, 3.0 V: size() {figures['sigma_predicted_ps']:.0f} ps, bench {bench:.0f} ps, ratio {ratio:.3f}")
    assert SIGMA_LOW <= ratio <= SIGMA_HIGH


def test_every_margin_takes_the_larger_sigma(sized):
    for key, figures in sized.front["corners"].items():
        larger = max(figures["sigma_predicted_ps"], figures["sigma_bench_ps"])
        assert figures["sigma_ps"] == pytest.approx(larger, abs=0.05), key
        assert figures["sigma_source"] == ("bench" if figures["sigma_bench_ps"] >= figures["sigma_predicted_ps"] else "size()")
    print("every point takes the larger of its two sigmas")


def test_larger_sigma_in_both_orders():
    bench = front_sizing.BENCH_SIGMA_PS["tt", 3.0]
    assert front_sizing.larger_sigma("tt", 3.0, bench - 1) == (bench, bench, "bench")
    assert front_sizing.larger_sigma("tt", 3.0, bench + 1) == (bench, bench + 1, "size()")
    assert front_sizing.larger_sigma("tt", 3.0, bench) == (bench, bench, "bench")
    print(f"tt, 3.0 V: {bench - 1:g} ps takes the bench's {bench:g} ps, {bench + 1:g} ps takes size()'s")


def test_missing_or_garbled_sigma_fails(monkeypatch):
    with pytest.raises(count_model.CountModelError, match="no recorded bench sigma for tt at 3.1 V"):
        front_sizing.larger_sigma("tt", 3.1, 500.0)
    for predicted, message in ((float("nan"), "predicted sigma at tt at 3.0 V must be finite"),
                               (None, "predicted sigma at tt at 3.0 V is not a number"),
                               (0.0, "predicted sigma at tt at 3.0 V must be above zero")):
        with pytest.raises(count_model.CountModelError, match=message):
            front_sizing.larger_sigma("tt", 3.0, predicted)
    monkeypatch.setitem(front_sizing.BENCH_SIGMA_PS, ("tt", 3.0), "832 ps")
    with pytest.raises(count_model.CountModelError, match="bench sigma at tt at 3.0 V is not a number"):
        front_sizing.larger_sigma("tt", 3.0, 500.0)
    print("a missing point, a NaN, None or zero prediction and a garbled bench figure fail")


def test_front_bench_against_size_at_tt(sized, schematic, tmp_path, capsys):
    """The count model's arrival difference at 40 mV, 40 S from size(), against the front bench"""
    # Run only the bench's aged transient, through its own aging, deck and run, because both
    # figures compared come from it. The fresh run gives only the offset and the margin.
    bench = _front_bench()
    corner = benches.corner("tt")
    header = "\n".join(["* tt", *benches.model_lines("tt"), f".temp {corner.temp:g}", ".param vdd=3.0", ""])
    cells = "".join(Path(path).read_text() for path in schematic)
    views = Path(schematic[0]).parent
    guesses = (views / "odometer.xdut.nodeset").read_text()
    aged = bench.aging.age(cells, bench.load_design(views), 0.04).text
    deck = bench.deck(header, aged, guesses, 3.0, 0.0, timed_pulse=True)
    figures = bench.figures_of(bench.run(deck, tmp_path / "run", "aged"), ("dt_ps", "thr_ps", "pulse_ps"), "aged")
    dt_ns, t_thr_ns = figures["dt_ps"] / 1000, figures["thr_ps"] / 1000
    predicted_ns = 40 * sized.front["corners"]["tt_3"]["s_ps_per_mv"] / 1000
    with capsys.disabled():
        print(f"\n  tt, 3.0 V, 40 mV: the front bench gives {dt_ns:.3f} ns, size() and the count model "
              f"{predicted_ns:.3f} ns; t_thr {t_thr_ns:.3f} ns against {sized.front['corners']['tt_3']['t_thr_ps'] / 1000:.3f} ns")
    assert predicted_ns == pytest.approx(dt_ns, rel=0.10)
    assert sized.front["corners"]["tt_3"]["t_thr_ps"] / 1000 == pytest.approx(t_thr_ns, rel=0.10)


def test_characterisation_needs_the_pass_pair():
    with pytest.raises(ValueError, match="needs the pass pair"):
        characterisation.characterise_deck(OdometerSpec.load(SPEC), benches.corner("tt"), 3.0, 1.7, "nominal")


def _replica_with_mismatch(deck: str, supply: float, seed: int) -> str:
    """The characterisation deck at tt with the kit's mismatch, its timed chain on an ideal supply"""
    kept = []
    for line in deck.splitlines():
        if line.startswith((".lib", ".temp", "VSHS ", "XSEGS ", "ISINKS ", "XCSS ", "XCSSG ", "XCDS ", ".nodeset")):
            continue
        kept.append(line)
    corner = benches.corner("tt")
    return "\n".join([kept[0], *benches.model_lines("tt", seed), f".temp {corner.temp:g}", f"vcss css 0 {supply:.6f}",
                      *kept[1:], ""])


def test_chain_sigma_against_monte_carlo(sized, tmp_path, capsys):
    """size()'s chain and shifter terms against 20 mismatch seeds of its own eight-stage replica"""
    from concurrent.futures import ThreadPoolExecutor
    from hatchmeter import ngspice
    spec = OdometerSpec.load(SPEC)
    figures = sized.front["corners"]["tt_3"]
    supply = figures["supply_v"]
    deck = characterisation.characterise_deck(spec, benches.corner("tt"), 3.0, supply, "nominal", sized.pass_pair)
    deck = deck.replace("let shifter_ps", "let arrival_ps = (tout - 1.025n) * 1e12\necho arrival_ps = $&arrival_ps\nlet shifter_ps")

    # Stop each run once OS has risen, not at PULSE, because only the arrival is taken.
    # The shrinker's measurements come after it and are dropped with it.
    stop = f"stop when v(pulse) > {0.9 * 3.0:g}"
    assert stop in deck
    deck = deck.replace(stop, f"stop when v(os) > {0.9 * 3.0:g}")
    deck = "\n".join(line for line in deck.splitlines() if not any(name in line for name in ("txor", "tld", "shrink_ps")))

    def one(seed):
        return ngspice.run(_replica_with_mismatch(deck, supply, seed), tmp_path / f"seed{seed}")["arrival_ps"]

    with ThreadPoolExecutor(max_workers=3) as pool:
        arrivals = list(pool.map(one, range(1, 21)))
    mean = sum(arrivals) / len(arrivals)
    measured = (sum((value - mean) ** 2 for value in arrivals) / (len(arrivals) - 1)) ** 0.5

    # the replica runs 4 of the chain's pairs and one shifter, on one side only
    pairs = spec.front.chain_stages // 2
    chain = sum(figures[f"sigma_{term}_ps"] ** 2 for term in ("threshold", "current", "load")) / (2 * pairs)
    predicted = (4 * chain + figures["sigma_shifter_ps"] ** 2 / 2) ** 0.5
    with capsys.disabled():
        print(f"\n  tt, 3.0 V, eight-stage replica and shifter: sigma {measured:.1f} ps over 20 seeds, size() {predicted:.1f} ps")
    # a 20-seed sigma has a relative standard error of about 16 %
    assert predicted == pytest.approx(measured, rel=0.35)


def _front_bench():
    import importlib.util
    loaded = importlib.util.spec_from_file_location("front_bench", ROOT / "benches" / "front.py")
    module = importlib.util.module_from_spec(loaded)
    loaded.loader.exec_module(module)
    return module


@pytest.mark.parametrize("message", ["singular matrix", "Timestep too small"])
def test_front_bench_run_that_stops_fails_and_is_not_repeated(monkeypatch, tmp_path, message):
    bench = _front_bench()
    decks = []

    def fake(text, folder, timeout_s, name):
        decks.append(text)
        raise bench.ngspice.NgspiceError(f"ngspice error in x: {message}")

    monkeypatch.setattr(bench.ngspice, "run", fake)
    with pytest.raises(bench.ngspice.NgspiceError, match=message):
        bench.run("* deck\n.option rshunt=1e12\n.end\n", tmp_path, "fresh")
    assert len(decks) == 1


def test_characterisation_reads_back_an_unchanged_run_and_runs_a_changed_or_garbled_one(sized, tables, tmp_path, monkeypatch):
    import shutil
    spec = OdometerSpec.load(SPEC)
    runs = tmp_path / "characterise"
    shutil.copytree(ROOT / "build" / "characterise", runs)
    ran = []

    kept = (runs / "tt_3_nominal" / "ngspice.out").read_text()

    def fake(deck, folder, timeout_s=120.0, name="deck.sp"):
        ran.append(Path(folder).name)
        return characterisation.ngspice.parse(kept)

    monkeypatch.setattr(characterisation.ngspice, "run", fake)
    characterisation.characterise(spec, tables, sized.pass_pair, runs, jobs=2)
    assert ran == []

    # a deck that differs from the one kept, an output cut off before its figures, and a missing output
    (runs / "tt_3_nmos" / "deck.sp").write_text("* another deck\n")
    (runs / "tt_3_nominal" / "ngspice.out").write_text(kept.split("fall_ps")[0])
    (runs / "ff_hot_3.6_supply" / "ngspice.out").unlink()
    characterisation.characterise(spec, tables, sized.pass_pair, runs, jobs=2)
    assert sorted(ran) == ["ff_hot_3.6_supply", "tt_3_nmos", "tt_3_nominal"]


def test_characterisation_run_without_its_figures_fails(sized, tables, tmp_path, monkeypatch):
    monkeypatch.setattr(characterisation.ngspice, "run", lambda deck, folder, timeout_s=120.0, name="deck.sp": {"fall_ps": 1.0})
    with pytest.raises(characterisation.ngspice.NgspiceError, match="printed no rise_ps, shifter_ps, shrink_ps, sag_mv, supply_v"):
        characterisation.characterise(OdometerSpec.load(SPEC), tables, sized.pass_pair, tmp_path, jobs=2)


def _bench_with_runs(monkeypatch, tmp_path, runs, corner="tt", vdd="3", shift="0.04", corners=None, ring_corners=None):
    """The front bench with its design and its ngspice runs faked: runs maps 'fresh' and 'aged' to figures"""
    import types
    bench = _front_bench()
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "cells.sp").write_text("* cells\n")
    (tmp_path / "odometer.xdut.nodeset").write_text("* guesses\n")
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.sp", "SIGNOFF_NETLIST": tmp_path / "cells.sp",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": vdd,
                        "SIGNOFF_VTH_SHIFT": shift, "SIGNOFF_ILOAD": "0", "HATCHMETER_DESIGN": tmp_path}.items():
        monkeypatch.setenv(name, str(value))
    design = {"front": {"corners": corners if corners is not None else
                        {"tt_3": {"sigma_ps": 400.0, "t_thr_ps": 4000.0}}},
              "back": {"corners": ring_corners if ring_corners is not None else
                       {"tt_3": {"t_first_ps": 450.0, "t_ro_ps": 4600.0}}}}
    monkeypatch.setattr(bench, "load_design", lambda views: design)
    monkeypatch.setattr(bench.aging, "age", lambda cells, design, value: types.SimpleNamespace(text=f"* shift {value:g}\n"))
    monkeypatch.setattr(bench, "run", lambda text, folder, label: dict(runs[label]))
    return bench


def _printed(capsys) -> dict:
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_front_bench_aged_figures_against_a_hand_calculation(monkeypatch, tmp_path, capsys):
    # S = (10100 - 100) ps / 40 mV = 250 ps/mV; margin = 40 S - 1.645 sigma - t_thr - t_first
    # = 10000 - 658 - 3000 - 450 = 5892 ps, with sigma from size() and t_thr from the aged run
    runs = {"fresh": {"chain_ns": 290.0, "supply_mv": 0.5, "dt_ps": 100.0},
            "aged": {"dt_ps": 10100.0, "thr_ps": 3000.0, "pulse_ps": 7100.0}}
    assert _bench_with_runs(monkeypatch, tmp_path, runs).main() == 0
    printed = _printed(capsys)
    assert printed["s_ps_per_mv"] == pytest.approx(250.0)
    assert printed["margin_ns"] == pytest.approx(5.892)
    assert (printed["dt_ns"], printed["dt0_ns"], printed["t_thr_ns"], printed["pulse_ns"]) == (10.1, 0.1, 3.0, 7.1)


def test_front_bench_aged_run_earlier_than_the_fresh_gives_a_negative_slope(monkeypatch, tmp_path, capsys):
    runs = {"fresh": {"chain_ns": 290.0, "supply_mv": 0.5, "dt_ps": 10100.0},
            "aged": {"dt_ps": 100.0, "thr_ps": 3000.0, "pulse_ps": 0.0}}
    _bench_with_runs(monkeypatch, tmp_path, runs).main()
    printed = _printed(capsys)
    assert printed["s_ps_per_mv"] == pytest.approx(-250.0)
    assert printed["margin_ns"] == pytest.approx((-10000 - 658 - 3000 - 450) / 1000)


@pytest.mark.parametrize("dt_ps", [200.0, -200.0])
def test_front_bench_systematic_share_takes_either_chain_first(monkeypatch, tmp_path, capsys, dt_ps):
    runs = {"fresh": {"chain_ns": 290.0, "supply_mv": 0.5, "dt_ps": dt_ps}}
    _bench_with_runs(monkeypatch, tmp_path, runs, shift="0").main()
    printed = _printed(capsys)
    assert printed["dt_share"] == pytest.approx(dt_ps / 4000.0)
    assert printed["systematic_share"] == pytest.approx(0.05)
    assert "margin_ns" not in printed


def test_front_bench_without_figures_for_its_corner_fails(monkeypatch, tmp_path):
    bench = _bench_with_runs(monkeypatch, tmp_path, {}, corner="ff_hot", corners={"tt_3": {"sigma_ps": 1.0, "t_thr_ps": 1.0}})
    with pytest.raises(SystemExit, match="no count-design figures for ff_hot at 3 V"):
        bench.main()


@pytest.mark.parametrize("label, runs", [
    ("fresh", {"fresh": {"chain_ns": 290.0, "supply_mv": 0.5}, "aged": {"dt_ps": 2.0, "thr_ps": 1.0, "pulse_ps": 1.0}}),
    ("aged", {"fresh": {"chain_ns": 290.0, "supply_mv": 0.5, "dt_ps": 1.0}, "aged": {"dt_ps": 2.0, "pulse_ps": 1.0}}),
])
def test_front_bench_run_without_a_figure_fails(monkeypatch, tmp_path, label, runs):
    bench = _bench_with_runs(monkeypatch, tmp_path, runs)
    with pytest.raises(SystemExit, match=f"the {label} run printed no"):
        bench.main()


def test_front_bench_without_t_first_for_its_corner_fails(monkeypatch, tmp_path):
    bench = _bench_with_runs(monkeypatch, tmp_path, {}, ring_corners={"tt_3.3": {"t_first_ps": 1.0, "t_ro_ps": 1.0}})
    with pytest.raises(SystemExit, match="no t_first of the back end for tt at 3 V"):
        bench.main()
    bench = _bench_with_runs(monkeypatch, tmp_path, {}, ring_corners={"tt_3": {"t_ro_ps": 1.0}})
    with pytest.raises(SystemExit, match="no t_first of the back end for tt at 3 V"):
        bench.main()


def test_front_bench_stops_at_done():
    text = _front_bench().deck("* header", "* cells", "* guesses", 3.0, 0.0, timed_pulse=True)
    assert "stop when v(xdut.done) > 2.7" in text
    assert "bdone" not in text


def test_front_bench_garbled_supply_fails(monkeypatch, tmp_path):
    bench = _bench_with_runs(monkeypatch, tmp_path, {}, vdd="3.0V")
    with pytest.raises(ValueError):
        bench.main()


# reference mirror of the sink reference

def test_reference_mirror_gives_the_sinks_diode_current(sized, tables, tmp_path, capsys):
    # the chosen width, run again in the same two-device deck, carries 80 uA within 1 %
    front = sized.front
    mirror = next(device for device in front["devices"] if device["name"] == "XMSPM")
    feed = front_sizing._feed_current(tables, kit.CORNERS["tt"], 2e-6, sized.ldo["bias_w_um"], sized.ldo["bias_l_um"])
    width, vds = front_sizing._reference_mirror_w(tables, feed, front["sink_w_um"], 2.0, tmp_path)
    assert width == mirror["w"]
    trial = (tmp_path / "reference_mirror" / "deck.sp").read_text()
    again = trial.replace("w=20u", f"w={width:g}u").replace("* models", "* models again")
    current = ngspice.run(again, tmp_path / "again")["mirror_ua"]
    print(f"XMSPM {width:g} um with {vds:.2f} V across it carries {current:.2f} uA for 80 uA")
    assert current == pytest.approx(80.0, rel=0.01)


@pytest.mark.parametrize("current_ua", [0.0, -3.0])
def test_reference_mirror_without_current_fails(tables, tmp_path, monkeypatch, current_ua):
    monkeypatch.setattr(front_sizing, "run_or_read", lambda deck, folder, names: {"mirror_ua": current_ua})
    with pytest.raises(ValueError, match="carries no current"):
        front_sizing._reference_mirror_w(tables, 1.14e-6, 6.12, 2.0, tmp_path)
