"""Bench deck tests"""

import re
from pathlib import Path

import pytest

from hatchmeter import OdometerSpec, benches, ngspice

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "odometer_3v3.toml"


def _param(deck: Path, name: str) -> float:
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)u\s*$", deck.read_text(), re.M)
    assert match, f"{deck} has no .param {name} in uA"
    return float(match.group(1))


def test_sense_bench_sinks_the_sense_current():
    spec = OdometerSpec.load(SPEC)
    assert _param(ROOT / "benches" / "sense.sp", "im") == pytest.approx(spec.sense.current_ua)


# one retry of a transient that stops with 'timestep too small'

def _stub(failures):
    calls = []

    def execute(deck, folder, timeout_s=0.0, name=""):
        calls.append(deck)
        if failures and len(calls) <= len(failures) and failures[len(calls) - 1]:
            raise ngspice.NgspiceError(failures[len(calls) - 1])
    return execute, calls


DECK = f"* deck\n.option {benches.TRANSIENT_OPTIONS}\n.end\n"
SMALL = "ngspice error in run: doAnalyses: TRAN:  Timestep too small; time = 4.4e-07: trouble with node \"ibias\""


def test_run_that_stops_on_the_step_is_run_once_more_at_the_tighter_tolerance(tmp_path):
    execute, calls = _stub([SMALL])
    said = []
    benches.run_with_retry(execute, DECK, tmp_path, "count.sp", said.append)
    assert len(calls) == 2 and f".option {benches.RETRY_OPTIONS}" in calls[1]
    assert said == [f"ngspice stopped on its time step at 4.4e-07 s; running it once more at {benches.RETRY_OPTIONS}"]
    assert "rror" not in said[0] and "Timestep too small" not in said[0]


def test_retry_that_stops_again_fails(tmp_path):
    execute, calls = _stub([SMALL, SMALL])
    with pytest.raises(ngspice.NgspiceError, match="Timestep too small"):
        benches.run_with_retry(execute, DECK, tmp_path, "count.sp", lambda text: None)
    assert len(calls) == 2


@pytest.mark.parametrize("message, deck", [("ngspice error in run: singular matrix", DECK),
                                           (SMALL, "* deck\n.option rshunt=1e12\n.end\n")])
def test_other_errors_and_other_decks_are_not_run_again(tmp_path, message, deck):
    execute, calls = _stub([message])
    with pytest.raises(ngspice.NgspiceError):
        benches.run_with_retry(execute, deck, tmp_path, "count.sp", lambda text: None)
    assert len(calls) == 1
