"""Bench deck tests"""

import re
from pathlib import Path

import pytest

from hatchmeter import OdometerSpec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "odometer_3v3.toml"


def _param(deck: Path, name: str) -> float:
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)u\s*$", deck.read_text(), re.M)
    assert match, f"{deck} has no .param {name} in uA"
    return float(match.group(1))


def test_sense_bench_sinks_the_sense_current():
    spec = OdometerSpec.load(SPEC)
    assert _param(ROOT / "benches" / "sense.sp", "im") == pytest.approx(spec.sense.current_ua)


def test_sense_bench_prints_every_figure_of_its_rows():
    text = (ROOT / "benches" / "sense.sp").read_text()
    assert text.startswith("* ")
    for name in ("vd_stressed_v", "vd_reference_v", "dv_mv"):
        assert re.search(rf"^echo {name} = \$&", text, re.M), name


REGULATOR_FIGURES = {
    "dc": ("vout", "iq_ua"),
    "dropout": ("dropout_v",),
    "ac": ("psrr_10k_db",),
    "stb": ("pm_deg", "ugf_hz", "gain_db"),
    "startup": ("vout_end", "vout_peak_v", "settle_us"),
    "steps": ("load_undershoot_mv", "line_deviation_mv"),
}


@pytest.mark.parametrize("bench", REGULATOR_FIGURES)
def test_regulator_bench_prints_its_figures_once(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert text.startswith("* ")
    for name in REGULATOR_FIGURES[bench]:
        assert len(re.findall(rf"^echo {name} = \$&\w+$", text, re.M)) == 1, name
