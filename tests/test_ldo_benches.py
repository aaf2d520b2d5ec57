"""LDO bench cross-checks on the schematic"""

import statistics
from pathlib import Path

import pytest

from hatchmeter import benches

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECKS = Path(__file__).parent / "cases" / "decks"
POINT = {"vdd": 3.3, "iload": 0.0}


def _largest_cload(sized):
    """The tt, 0 mA point with the largest load capacitance of the specification on VOUT"""
    return POINT | {"cload": sized.spec.output_load.cload_max_pf * 1e-12}


def _report(capsys, line):
    with capsys.disabled():
        print(f"\n  {line}", end="")


@pytest.fixture(scope="module")
def probe(schematic, tmp_path_factory):
    """The stb bench at tt, 0 mA, 3.3 V"""
    return benches.run(BENCHES / "stb.sp", "tt", POINT, schematic, folder=tmp_path_factory.mktemp("stb") / "probe")


def test_probe_agrees_with_an_lc_break(probe, schematic, tmp_path, capsys):
    lc_break = benches.run(DECKS / "stb_lc.sp", "tt", POINT, schematic, folder=tmp_path / "lc_break")
    _report(capsys, f"phase margin at tt, 0 mA, 3.3 V: probe {probe['pm_deg']:.2f} deg, LC break {lc_break['pm_deg']:.2f} deg")
    _report(capsys, f"unity-gain frequency: probe {probe['ugf_hz'] / 1e6:.3f} MHz, LC break {lc_break['ugf_hz'] / 1e6:.3f} MHz")
    _report(capsys, f"loop gain at 10 Hz: probe {probe['gain_db']:.2f} dB, LC break with the divider's loading "
                    f"{lc_break['loaded_gain_db']:.2f} dB, without {lc_break['gain_db']:.2f} dB")
    assert probe["pm_deg"] == pytest.approx(lc_break["pm_deg"], abs=3.0)
    assert probe["ugf_hz"] == pytest.approx(lc_break["ugf_hz"], rel=0.10)

    # Near the crossover the current injection barely moves the result, so only the
    # loop gain at low frequency, where the divider loads VOUT, shows its sign.
    assert probe["gain_db"] == pytest.approx(lc_break["loaded_gain_db"], abs=1.0)


@pytest.fixture(scope="module")
def probe_cload(sized, schematic, tmp_path_factory):
    """The stb bench at tt, 0 mA, 3.3 V with the largest load capacitance"""
    return benches.run(BENCHES / "stb.sp", "tt", _largest_cload(sized), schematic,
                       folder=tmp_path_factory.mktemp("stb") / "probe_cload")


def test_probe_agrees_with_an_lc_break_at_the_largest_load_capacitance(sized, probe_cload, schematic, tmp_path, capsys):
    point = _largest_cload(sized)
    probe = probe_cload
    lc_break = benches.run(DECKS / "stb_lc.sp", "tt", point, schematic, folder=tmp_path / "lc_break")
    _report(capsys, f"phase margin at tt, 0 mA, 3.3 V, {point['cload'] * 1e12:g} pF: probe {probe['pm_deg']:.2f} deg, "
                    f"LC break {lc_break['pm_deg']:.2f} deg")
    assert probe["pm_deg"] == pytest.approx(lc_break["pm_deg"], abs=2.0)
    assert probe["ugf_hz"] == pytest.approx(lc_break["ugf_hz"], rel=0.10)


def test_psrr_agrees_with_a_ripple_transient(schematic, tmp_path, capsys):
    small_signal = benches.run(BENCHES / "ac.sp", "tt", POINT, schematic, folder=tmp_path / "ac")
    ripple = benches.run(DECKS / "psrr_ripple.sp", "tt", POINT, schematic, folder=tmp_path / "ripple")
    _report(capsys, f"PSRR at 10 kHz, tt, 0 mA, 3.3 V: ac {small_signal['psrr_10k_db']:.2f} dB, "
                    f"{ripple['ripple_in_mv']:g} mV ripple {ripple['psrr_10k_db']:.2f} dB")
    assert small_signal["psrr_10k_db"] == pytest.approx(ripple["psrr_10k_db"], abs=1.0)


def test_predicted_loop_against_the_stb_bench(sized, probe, capsys):
    core = sized.ldo
    _report(capsys, f"tt, 0 mA, 3.3 V: size() predicts {core['ugf_predicted_hz'] / 1e6:.3f} MHz and "
                    f"{core['pm_predicted_deg']:.2f} deg, the stb bench gives {probe['ugf_hz'] / 1e6:.3f} MHz and "
                    f"{probe['pm_deg']:.2f} deg")
    assert core["ugf_predicted_hz"] == pytest.approx(probe["ugf_hz"], rel=0.15)
    assert core["pm_predicted_deg"] == pytest.approx(probe["pm_deg"], abs=5.0)


def test_predicted_loop_against_the_stb_bench_at_the_largest_load_capacitance(sized, probe_cload, capsys):
    core = sized.ldo
    point = _largest_cload(sized)
    probe = probe_cload
    _report(capsys, f"tt, 0 mA, 3.3 V, {point['cload'] * 1e12:g} pF: size() predicts "
                    f"{core['ugf_predicted_cload_max_hz'] / 1e6:.3f} MHz and {core['pm_predicted_cload_max_deg']:.2f} deg, "
                    f"the stb bench gives {probe['ugf_hz'] / 1e6:.3f} MHz and {probe['pm_deg']:.2f} deg")
    assert core["ugf_predicted_cload_max_hz"] == pytest.approx(probe["ugf_hz"], rel=0.15)
    assert core["pm_predicted_cload_max_deg"] == pytest.approx(probe["pm_deg"], abs=5.0)


def test_predicted_offset_sigma_against_30_samples(sized, schematic, tmp_path, capsys):
    outputs = [benches.run(BENCHES / "dc.sp", "tt", POINT, schematic, folder=tmp_path / f"seed{seed}", seed=seed)["vout"]
               for seed in range(1, 31)]
    measured = statistics.stdev(outputs) * 1e3
    predicted = sized.ldo["offset_sigma_predicted_mv"]
    _report(capsys, f"output offset sigma at tt, 0 mA, 3.3 V: size() predicts {predicted:.2f} mV, "
                    f"30 samples give {measured:.2f} mV (mean {statistics.mean(outputs):.4f} V)")
    assert predicted == pytest.approx(measured, rel=0.35)
