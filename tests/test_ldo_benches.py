"""LDO bench cross-checks on the schematic"""

from pathlib import Path

import pytest

from hatchmeter import benches

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECKS = Path(__file__).parent / "decks"
POINT = {"vdd": 3.3, "iload": 0.0}


def _report(capsys, line):
    with capsys.disabled():
        print(f"\n  {line}", end="")


def test_probe_agrees_with_an_lc_break(tmp_path, capsys):
    probe = benches.run(BENCHES / "stb.sp", "tt", POINT, folder=tmp_path / "probe")
    lc_break = benches.run(DECKS / "stb_lc.sp", "tt", POINT, folder=tmp_path / "lc_break")
    _report(capsys, f"phase margin at tt, 0 mA, 3.3 V: probe {probe['pm_deg']:.2f} deg, LC break {lc_break['pm_deg']:.2f} deg")
    _report(capsys, f"unity-gain frequency: probe {probe['ugf_hz'] / 1e6:.3f} MHz, LC break {lc_break['ugf_hz'] / 1e6:.3f} MHz")
    _report(capsys, f"loop gain at 10 Hz: probe {probe['gain_db']:.2f} dB, LC break with the divider's loading "
                    f"{lc_break['loaded_gain_db']:.2f} dB, without {lc_break['gain_db']:.2f} dB")
    assert probe["pm_deg"] == pytest.approx(lc_break["pm_deg"], abs=3.0)
    assert probe["ugf_hz"] == pytest.approx(lc_break["ugf_hz"], rel=0.10)

    # Near the crossover the current injection barely moves the result, so only the
    # loop gain at low frequency, where the divider loads VOUT, shows its sign.
    assert probe["gain_db"] == pytest.approx(lc_break["loaded_gain_db"], abs=1.0)


def test_psrr_agrees_with_a_ripple_transient(tmp_path, capsys):
    small_signal = benches.run(BENCHES / "ac.sp", "tt", POINT, folder=tmp_path / "ac")
    ripple = benches.run(DECKS / "psrr_ripple.sp", "tt", POINT, folder=tmp_path / "ripple")
    _report(capsys, f"PSRR at 10 kHz, tt, 0 mA, 3.3 V: ac {small_signal['psrr_10k_db']:.2f} dB, "
                    f"{ripple['ripple_in_mv']:g} mV ripple {ripple['psrr_10k_db']:.2f} dB")
    assert small_signal["psrr_10k_db"] == pytest.approx(ripple["psrr_10k_db"], abs=1.0)
