"""Sequence bench arithmetic"""

import importlib.util
import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from hatchmeter import aging, ngspice

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.0
EDGE_NS = 0.1
# GOOD trips where the 2 us ramp to 3.0 V passes 2.8 V, on the 2 us fall to 0.5 V and on the 1 us return
# that follows 200 ns at 0.5 V
GOOD_RISES_NS = 2000.0 * 2.8 / VDD
GOOD_FALLS_NS = 6000.0 + 2000.0 * (VDD - 2.8) / (VDD - 0.5)
GOOD_RETURNS_NS = 8200.0 + 1000.0 * (2.8 - 0.5) / (VDD - 0.5)
# the replica's delay from EN to START in design.json
FULL_NS = 180.0
FOREVER = math.inf


def _load_bench():
    loaded = importlib.util.spec_from_file_location("sequence_bench", ROOT / "benches" / "sequence.py")
    module = importlib.util.module_from_spec(loaded)
    loaded.loader.exec_module(module)
    return module


bench = _load_bench()


def _supply(aged=False):
    points = [(0.0, 0.0), (2000.0, VDD)]
    if aged:
        points += [(6000.0, VDD), (8000.0, 0.5), (8200.0, 0.5), (9200.0, VDD)]
    return points


def _level(points, at):
    return float(numpy.interp(at, *zip(*points)))


def _following(supply, spans):
    """(ns, V) points of a logic signal at the VDD of the moment in each (rise, fall) span and low outside"""
    points = []
    for rise, fall in spans:
        if rise > 0:
            points += [(rise - EDGE_NS / 2, 0.0), (rise + EDGE_NS / 2, _level(supply, rise + EDGE_NS / 2))]
        else:
            points.append((0.0, _level(supply, 0.0)))
        points += [(at, value) for at, value in supply if rise + EDGE_NS / 2 < at < fall - EDGE_NS / 2]
        if fall < FOREVER:
            points += [(fall - EDGE_NS / 2, _level(supply, fall - EDGE_NS / 2)), (fall + EDGE_NS / 2, 0.0)]
    if not points or points[0][0] > 0:
        points.insert(0, (0.0, 0.0))
    return points


def _counter(supply, values):
    """COUNT[3:0] from (ns, count) pairs, each count held until the next"""
    bits = {}
    for bit in range(4):
        spans, rise = [], None
        for at, count in [*values, (FOREVER, 0)]:
            high = count >> bit & 1
            if high and rise is None:
                rise = at
            elif not high and rise is not None:
                spans.append((rise, at))
                rise = None
        bits[f"count{bit}"] = _following(supply, spans)
    return bits


def _gate(supply, gate_source):
    """RSGATE for a given gate-source voltage of the reference segment"""
    grid = sorted({at for at, _ in supply} | {at for at, _ in gate_source})
    return [(at, _level(supply, at) - _level(gate_source, at)) for at in grid]


def _waves(end_ns, points):
    """Columns of a faked run on the union of every signal's points; a signal not given sits at 0 V"""
    series = {key: points.get(key, [(0.0, 0.0)]) for key in bench.SIGNALS}
    grid = sorted({0.0, end_ns, *(at for line in series.values() for at, _ in line if at <= end_ns)})
    columns = {"time": [at * 1e-9 for at in grid]}
    for key, line in series.items():
        columns[key] = numpy.interp(grid, *zip(*line)).tolist()
    return columns


def _ramp(aged=False, start_ns=3000.0, done_ns=3300.0, count=5, second_count=3, cleared_ns=8650.0, rest_ns=600.0,
          gate_source=None, counts=None, **changes):
    """Points of a faked power-up, cut 11 ns after DONE when fresh and going on through the hold and the
    brown-out when aged. DONE and the counter are pushed high until 1050 ns and, in the brown-out, from 8000 ns;
    the reference segment's gate-source voltage is 0.8 V through the measurement and 0.5 V for rest_ns after DONE"""
    start, done = start_ns, done_ns
    supply = _supply(aged)
    end = 11400.0 if aged else done + 11.0
    good = [(GOOD_RISES_NS, GOOD_FALLS_NS), (GOOD_RETURNS_NS, FOREVER)] if aged else [(GOOD_RISES_NS, FOREVER)]
    starts = [(start, done + 50.0)] + ([(11000.0, 11350.0)] if aged else [])
    dones = [(0.0, 1050.0)] + ([(done, 6500.0), (8000.0, 8650.0), (11300.0, FOREVER)] if aged else [(done, FOREVER)])
    if counts is None:
        counts = [(0.0, 15), (1050.0, 0), (done - 100.0, count)]
        if aged:
            counts += [(7000.0, 0), (8000.0, 15), (cleared_ns, 0), (11200.0, second_count)]
    if gate_source is None:
        gate_source = [(0.0, 0.0), (start - 0.05, 0.0), (start + 0.05, 0.8), (done - 0.05, 0.8), (done + 0.05, 0.5),
                       (done + rest_ns, 0.5), (done + rest_ns + 0.01, 0.0)]
    points = {"vdd": supply, "en": supply, "good": _following(supply, good), "start": _following(supply, starts),
              "done": _following(supply, dones), "rsgate": _gate(supply, gate_source), **_counter(supply, counts)}
    points.update(changes)
    return _waves(end, points)


def _aged_counts(*held):
    """The aged power-up's counter with (ns, count) changes in the hold"""
    return [(0.0, 15), (1050.0, 0), *held, (7000.0, 0), (8000.0, 15), (8650.0, 0), (11200.0, 3)]


def _steady(start_ns=95.1, done_ns=400.0, count=0, end=420.0, **changes):
    """Points of a faked run at a steady VDD with EN rising at 5.1 ns"""
    start, done = start_ns, done_ns
    supply = [(0.0, VDD)]
    points = {"vdd": supply, "en": _following(supply, [(5.1, FOREVER)]), "good": _following(supply, [(40.0, FOREVER)]),
              "start": _following(supply, [(start, done + 50.0)]), "done": _following(supply, [(done, FOREVER)]),
              "vout": [(0.0, 1.2)], "rsgate": supply, **_counter(supply, [(done - 20.0, count)])}
    points.update(changes)
    return _waves(end, points)


def _pulsed(first_ns=95.1, restart_ns=90.0, count=6, pulses=None, **changes):
    """Points of a faked fresh IBIAS-late run: START at first_ns, EN low from 100 to 120 ns after it, START again
    restart_ns after EN returns and DONE 300 ns later, the run cut 11 ns after DONE"""
    supply = [(0.0, VDD)]
    pulses = pulses or [(first_ns + 100.0, first_ns + 120.0)]
    back = pulses[0][1]
    restart = back + restart_ns
    done = restart + 300.0
    highs = [(5.1, pulses[0][0]), *((up, down) for (_, up), (down, _) in zip(pulses, pulses[1:])),
             (pulses[-1][1], FOREVER)]
    points = {"en": _following(supply, highs),
              "start": _following(supply, [(first_ns, pulses[0][0] + 0.4), (restart, done + 50.0)])}
    points.update(changes)
    return _steady(start_ns=first_ns, done_ns=done, count=count, end=done + 11.0, **points)


# power-up

def test_power_up_figures_against_a_hand_calculation():
    # GOOD rises at 1866.67 ns where the ramp is at 2.8 V, START at 3000 ns (1133.33 ns later), DONE at 3300 ns
    # with COUNT 5 read at 3310 ns
    figures = bench.ramp(_ramp(), VDD, False)
    assert figures["count"] == 5
    assert figures["trip_rising_v"] == pytest.approx(2.8, abs=1e-5)
    assert figures["start_after_good_ns"] == pytest.approx(1133.333, abs=1e-3)


def test_fresh_power_up_gives_only_its_three_figures():
    # the fresh run ends 11 ns after DONE, too early for the hold, which only the aged run reads
    waves = _ramp()
    assert waves["time"][-1] == pytest.approx(3311e-9, abs=1e-15)
    assert sorted(bench.ramp(waves, VDD, False)) == sorted(["count", "trip_rising_v", "start_after_good_ns"])
    with pytest.raises(bench.BenchError, match="^no waveform at 5300.000 ns, which ends at 3311.000 ns"):
        bench.ramp(waves, VDD, True)


def test_aged_power_up_gives_the_hold_and_brownout_figures_as_well():
    # the same 1133.33 ns from GOOD to START and count 5 as the fresh run, with the same count 2 us after DONE and
    # the segment at rest 600 ns after DONE
    figures = bench.ramp(_ramp(aged=True), VDD, True)
    assert sorted(figures) == sorted(["count", "trip_rising_v", "start_after_good_ns", "count_held_change",
                                      "rest_after_done_us", "trip_falling_v", "count_after_brownout",
                                      "cleared_before_restart"])
    assert figures["start_after_good_ns"] == pytest.approx(1133.333, abs=1e-3)
    assert (figures["count"], figures["count_held_change"]) == (5, 0)
    assert figures["rest_after_done_us"] == pytest.approx(0.6, abs=1e-5)


@pytest.mark.parametrize("read_ns, count", [(9.9, 5), (10.1, 7)])
def test_count_is_read_10ns_after_done(read_ns, count):
    # COUNT passes from 7 to 5 at 3310 -+ 0.1 ns, and the read 10 ns after DONE sees 5 only when the change is earlier
    counts = [(0.0, 15), (1050.0, 0), (3200.0, 7), (3300.0 + read_ns, 5)]
    assert bench.ramp(_ramp(counts=counts), VDD, False)["count"] == count


def test_good_high_at_low_vdd_is_not_taken():
    # GOOD follows VDD from 400 ns (0.6 V) to 760 ns (1.14 V), all below LIVE_V, so the trip stays at 2.8 V
    supply = _supply()
    good = _following(supply, [(400.0, 760.0), (GOOD_RISES_NS, FOREVER)])
    figures = bench.ramp(_ramp(good=good), VDD, False)
    assert figures["trip_rising_v"] == pytest.approx(2.8, abs=1e-5)
    assert figures["start_after_good_ns"] == pytest.approx(1133.333, abs=1e-3)


def test_good_still_high_as_vdd_passes_live_v_is_taken_there():
    # VDD sampled every 10 ns: at 800 ns it is 1.2 V, not above LIVE_V (margin -0.6 V), and at 810 ns 1.215 V with
    # GOOD high (margin +0.6075 V), so GOOD counts as rising at 804.97 ns where VDD is 1.2075 V
    supply = sorted({*_supply(), *((at, VDD * at / 2000.0) for at in range(700, 900, 10))})
    good = _following(supply, [(400.0, FOREVER)])
    figures = bench.ramp(_ramp(vdd=supply, good=good), VDD, False)
    assert figures["trip_rising_v"] == pytest.approx(1.2 + 0.015 * 0.6 / 1.2075, abs=1e-6)


@pytest.mark.parametrize("early, after_good_ns", [
    ([], 1133.333),
    ([(1500.0, 1600.0)], 1500.0 - GOOD_RISES_NS),
    ([(1200.0, 1300.0), (1500.0, 1600.0)], 1200.0 - GOOD_RISES_NS),
])
def test_start_before_good_turns_the_figure_negative(early, after_good_ns):
    # the earliest START before GOOD counts, here -366.67 or -666.67 ns, within the 0.1 ns of its edge
    supply = _supply()
    starts = _following(supply, [*early, (3000.0, 3350.0)])
    figures = bench.ramp(_ramp(start=starts), VDD, False)
    assert figures["start_after_good_ns"] == pytest.approx(after_good_ns, abs=0.05)


def test_start_held_high_from_before_good_fails():
    supply = _supply()
    with pytest.raises(bench.BenchError, match="^START never rose through 1.5 V"):
        bench.ramp(_ramp(start=_following(supply, [(1500.0, FOREVER)])), VDD, False)


# EN held after DONE, in the aged power-up

@pytest.mark.parametrize("change_ns, held_change", [(5290.0, 1), (5310.0, 0)])
def test_count_held_2us_after_done(change_ns, held_change):
    # DONE at 3300 ns, so the held count is read at 5300 ns; COUNT drops from 5 to 4
    counts = _aged_counts((3200.0, 5), (change_ns, 4))
    assert bench.ramp(_ramp(aged=True, counts=counts), VDD, True)["count_held_change"] == held_change


@pytest.mark.parametrize("level, rest_us", [(0.101, 0.6), (0.099, 0.0)])
def test_rest_after_done_just_above_and_below_100mv(level, rest_us):
    # the gate-source voltage sits at level from DONE (3300 ns) until 3900 ns and then drops to 0 V
    source = [(0.0, 0.0), (2999.95, 0.0), (3000.05, 0.8), (3299.95, 0.8), (3300.05, level), (3899.95, level),
              (3900.05, 0.0)]
    figures = bench.ramp(_ramp(aged=True, gate_source=source), VDD, True)
    assert figures["rest_after_done_us"] == pytest.approx(rest_us, abs=1e-4)


def test_rest_after_done_takes_the_last_excursion():
    # 0.5 V until 3600 ns, below 0.1 V to 4000 ns, then 0.3 V again until 4500 ns: at rest 1.2 us after DONE
    source = [(0.0, 0.0), (2999.95, 0.0), (3000.05, 0.8), (3299.95, 0.8), (3300.05, 0.5), (3599.95, 0.5),
              (3600.05, 0.05), (3999.95, 0.05), (4000.05, 0.3), (4499.95, 0.3), (4500.05, 0.0)]
    figures = bench.ramp(_ramp(aged=True, gate_source=source), VDD, True)
    assert figures["rest_after_done_us"] == pytest.approx(1.2, abs=1e-4)


def test_segment_busy_through_the_hold_reports_the_whole_hold():
    source = [(0.0, 0.0), (2999.95, 0.0), (3000.05, 0.8), (3299.95, 0.8), (3300.05, 0.5), (5300.0, 0.5)]
    figures = bench.ramp(_ramp(aged=True, gate_source=source), VDD, True)
    assert figures["rest_after_done_us"] == pytest.approx(2.0, abs=1e-6)


def test_rest_after_done_is_interpolated_between_coarse_steps():
    # Samples 20 ns apart after DONE, as the clock's breakpoints allow on the coarse step: 0.5 V at 3900 ns and
    # 0 V at 3920 ns cross 0.1 V at 3916 ns, so the segment rests 0.616 us after DONE, not 0.600 us.
    source = [(0.0, 0.0), (2999.95, 0.0), (3000.05, 0.8), (3299.95, 0.8), (3300.05, 0.5), (3900.0, 0.5),
              (3920.0, 0.0)]
    figures = bench.ramp(_ramp(aged=True, gate_source=source), VDD, True)
    assert figures["rest_after_done_us"] == pytest.approx(0.616, abs=1e-4)


# brown-out

def test_brownout_figures_against_a_hand_calculation():
    # VDD passes 2.8 V on the way down at 6000 + 2000 x 0.2 / 2.5 = 6160 ns and back up at
    # 8200 + 1000 x 2.3 / 2.5 = 9120 ns; the counter is clear there and counts 3 after the START at 11000 ns
    figures = bench.ramp(_ramp(aged=True), VDD, True)
    assert (figures["count"], figures["count_held_change"]) == (5, 0)
    assert figures["trip_falling_v"] == pytest.approx(2.8, abs=1e-5)
    assert figures["count_after_brownout"] == 3
    assert figures["cleared_before_restart"] == 1
    assert (GOOD_FALLS_NS, GOOD_RETURNS_NS) == pytest.approx((6160.0, 9120.0))


@pytest.mark.parametrize("cleared_ns, cleared", [(9110.0, 1), (9130.0, 0)])
def test_counter_clear_just_before_and_after_good_returns(cleared_ns, cleared):
    figures = bench.ramp(_ramp(aged=True, cleared_ns=cleared_ns), VDD, True)
    assert figures["cleared_before_restart"] == cleared
    assert figures["count_after_brownout"] == 3


@pytest.mark.parametrize("done, fails", [(3999.0, False), (4001.0, True)])
def test_done_too_late_for_the_hold_before_the_brownout_fails(done, fails):
    # the hold ends at DONE + 2000 ns, and VDD starts to fall at 6000 ns
    waves = _ramp(aged=True, start_ns=done - 300.0, done_ns=done)
    if fails:
        with pytest.raises(bench.BenchError, match="^DONE at 4001 ns leaves no 2000 ns of EN held before the brown-out"):
            bench.ramp(waves, VDD, True)
    else:
        assert bench.ramp(waves, VDD, True)["count_after_brownout"] == 3


def test_good_that_never_falls_in_the_brownout_while_vdd_is_live_is_taken_at_live_v():
    # VDD sampled every 10 ns in the fall: 1.2125 V at 7430 ns with GOOD high (margin +0.60625 V), 1.2 V at
    # 7440 ns, where it is no longer read (margin -0.6 V), so the trip is 1.2125 - 0.0125 x 0.60625 / 1.20625 V
    supply = sorted({*_supply(True), *((at, VDD - 2.5 * (at - 6000.0) / 2000.0) for at in range(7400, 7500, 10))})
    good = _following(supply, [(GOOD_RISES_NS, 7600.0), (GOOD_RETURNS_NS, FOREVER)])
    figures = bench.ramp(_ramp(aged=True, vdd=supply, good=good), VDD, True)
    assert figures["trip_falling_v"] == pytest.approx(1.2125 - 0.0125 * 0.60625 / 1.20625, abs=1e-6)


# EN pulse of the fresh IBIAS-late run

@pytest.mark.parametrize("full_ns, share", [(180.0, 0.5), (90.0, 1.0), (360.0, 0.25)])
def test_restart_share_against_the_replica_delay(full_ns, share):
    # START at 95.1 ns, EN low from 195.1 to 215.1 ns and START again at 305.1 ns, 90 ns after EN returns
    figures = bench.en_pulse(_pulsed(), VDD, 95.1e-9, full_ns)
    assert figures["restart_ns"] == pytest.approx(90.0, abs=1e-6)
    assert figures["restart_share"] == pytest.approx(share, abs=1e-6)
    assert figures["count"] == 6
    assert sorted(figures) == ["count", "restart_ns", "restart_share"]


@pytest.mark.parametrize("restart_ns", [45.0, 135.0])
def test_restart_is_measured_from_en_returning(restart_ns):
    figures = bench.en_pulse(_pulsed(restart_ns=restart_ns), VDD, 95.1e-9, FULL_NS)
    assert figures["restart_ns"] == pytest.approx(restart_ns, abs=1e-6)
    assert figures["restart_share"] == pytest.approx(restart_ns / FULL_NS, abs=1e-6)


@pytest.mark.parametrize("pulses, restart_ns", [([(195.1, 215.1), (250.0, 260.0)], 90.0),
                                                ([(195.1, 205.1), (250.0, 270.0)], 100.0)])
def test_first_pulse_after_start_is_taken(pulses, restart_ns):
    # two pulses, the longer one first or last; START returns at 305.1 ns
    waves = _pulsed(pulses=pulses, start=_following([(0.0, VDD)], [(95.1, 195.5), (305.1, 655.1)]))
    assert bench.en_pulse(waves, VDD, 95.1e-9, FULL_NS)["restart_ns"] == pytest.approx(restart_ns, abs=1e-6)


@pytest.mark.parametrize("done_ns, fails", [(195.0, True), (195.2, False)])
def test_en_falling_after_done_fails(done_ns, fails):
    # EN falls at 195.1 ns; DONE of the first measurement rises 0.1 ns before or after it
    supply = [(0.0, VDD)]
    waves = _pulsed(done=_following(supply, [(done_ns, 210.0), (605.1, FOREVER)]))
    if fails:
        with pytest.raises(bench.BenchError, match="^EN fell 0.1 ns after DONE, not during a measurement"):
            bench.en_pulse(waves, VDD, 95.1e-9, FULL_NS)
    else:
        assert bench.en_pulse(waves, VDD, 95.1e-9, FULL_NS)["restart_ns"] == pytest.approx(90.0, abs=1e-6)


def test_en_falling_well_after_done_fails():
    # the first measurement runs from 95.1 to 150 ns, so the pulse at 195.1 ns falls outside it
    supply = [(0.0, VDD)]
    waves = _pulsed(done=_following(supply, [(150.0, 200.5), (605.1, FOREVER)]))
    with pytest.raises(bench.BenchError, match="^EN fell 45.1 ns after DONE, not during a measurement"):
        bench.en_pulse(waves, VDD, 95.1e-9, FULL_NS)


def test_en_falling_before_start_fails():
    # EN low from 200.1 to 220.1 ns and START only at 250 ns: no pulse falls after START
    supply = [(0.0, VDD)]
    points = {"en": _following(supply, [(5.1, 200.1), (220.1, FOREVER)]), "start": _following(supply, [(250.0, 450.0)])}
    with pytest.raises(bench.BenchError, match="^EN never fell through 1.5 V"):
        bench.ibias_late(_steady(**points), VDD, {"css_v": 0.0, "csr_v": 0.0, "start_ns": FULL_NS}, True)


@pytest.mark.parametrize("en, start, message", [
    ([(5.1, FOREVER)], [(95.1, 450.0)], "^EN never fell through 1.5 V"),
    ([(5.1, 195.1)], [(95.1, 195.5)], "^EN never rose through 1.5 V"),
    ([(5.1, 195.1), (215.1, FOREVER)], [(95.1, 195.5)], "^START never rose through 1.5 V"),
])
def test_pulse_or_restart_missing_fails(en, start, message):
    supply = [(0.0, VDD)]
    waves = _pulsed(en=_following(supply, en), start=_following(supply, start))
    with pytest.raises(bench.BenchError, match=message):
        bench.en_pulse(waves, VDD, 95.1e-9, FULL_NS)


@pytest.mark.parametrize("full_ns", [0.0, -180.0])
def test_replica_delay_of_zero_or_less_fails(full_ns):
    with pytest.raises(bench.BenchError):
        bench.en_pulse(_pulsed(), VDD, 95.1e-9, full_ns)


# IBIAS late

@pytest.mark.parametrize("pulsed", [False, True])
@pytest.mark.parametrize("settled, css_mv, csr_mv", [
    ({"css_v": 0.9, "csr_v": 0.8}, 3.0, -4.0),
    ({"css_v": 0.906, "csr_v": 0.792}, -3.0, 4.0),
])
@pytest.mark.parametrize("start", [3200.0, 2900.0])
def test_ibias_late_figures_against_a_hand_calculation(settled, css_mv, csr_mv, start, pulsed):
    # IBIAS starts at 3005 ns, so START at 3200 ns is 195 ns after it and START at 2900 ns 105 ns before it;
    # VOUT, CSS and CSR pass 1.1, 0.903 and 0.796 V at START. The fresh run's EN is low from 100 to 120 ns after
    # START, and START returns 90 ns after EN, half the replica's 180 ns.
    points = {"vout": [(0.0, 1.0), (start - 100.0, 1.0), (start + 100.0, 1.2)],
              "css": [(0.0, 0.9), (start - 100.0, 0.9), (start + 100.0, 0.906)],
              "csr": [(0.0, 0.8), (start - 100.0, 0.8), (start + 100.0, 0.792)]}
    if pulsed:
        waves = _pulsed(first_ns=start, count=2, **points)
    else:
        waves = _steady(start_ns=start, done_ns=start + 300.0, count=2, end=start + 400.0, **points)
    figures = bench.ibias_late(waves, VDD, {**settled, "start_ns": FULL_NS}, pulsed)
    names = ["count", "start_after_ibias_ns", "vout_at_start_v", "css_at_start_v", "csr_at_start_v", "css_start_mv",
             "csr_start_mv"]
    assert sorted(figures) == sorted(names + (["restart_ns", "restart_share"] if pulsed else []))
    if pulsed:
        assert (figures["restart_ns"], figures["restart_share"]) == pytest.approx((90.0, 0.5), abs=1e-6)
    assert figures["start_after_ibias_ns"] == pytest.approx(start - 3005.0, abs=1e-6)
    assert figures["vout_at_start_v"] == pytest.approx(1.1, abs=1e-9)
    assert (figures["css_at_start_v"], figures["csr_at_start_v"]) == pytest.approx((0.903, 0.796), abs=1e-9)
    assert figures["css_start_mv"] == pytest.approx(css_mv, abs=1e-6)
    assert figures["csr_start_mv"] == pytest.approx(csr_mv, abs=1e-6)
    assert figures["count"] == 2


@pytest.mark.parametrize("pulsed, count", [(False, 9), (True, 6)])
def test_pulsed_run_takes_the_count_after_the_pulse(pulsed, count):
    # DONE rises at 200 ns, 4.9 ns into the pulse, with COUNT 9 on the bus; the measurement after EN returns
    # starts at 305.1 ns and ends at 605.1 ns with COUNT 6
    supply = [(0.0, VDD)]
    waves = _pulsed(done=_following(supply, [(200.0, 205.0), (605.1, FOREVER)]),
                    **_counter(supply, [(190.0, 9), (212.0, 0), (585.1, 6)]))
    figures = bench.ibias_late(waves, VDD, {"css_v": 0.0, "csr_v": 0.0, "start_ns": FULL_NS}, pulsed)
    assert figures["count"] == count


# measurement

@pytest.mark.parametrize("key, name", [("start", "START"), ("done", "DONE")])
def test_signal_of_a_measurement_that_never_rises_fails_with_its_name(key, name):
    with pytest.raises(bench.BenchError, match=f"^{name} never rose through 1.5 V"):
        bench.measurement(_steady(**{key: [(0.0, 0.0)]}), VDD, 0.0)


def test_done_before_start_is_not_taken():
    supply = [(0.0, VDD)]
    with pytest.raises(bench.BenchError, match="^DONE never rose through 1.5 V"):
        bench.measurement(_steady(done=_following(supply, [(60.0, 80.0)])), VDD, 0.0)


@pytest.mark.parametrize("after, start", [(0.0, 95.1), (150.0, 300.0)])
def test_measurement_takes_the_first_start_after_the_time(after, start):
    supply = [(0.0, VDD)]
    waves = _steady(start=_following(supply, [(95.1, 120.0), (300.0, 350.0)]))
    assert bench.measurement(waves, VDD, after * 1e-9)["start"] == pytest.approx(start * 1e-9, abs=1e-15)


# forced cells

PASS_PAIR = ".subckt pass_pair D G S B\nXM1 D G S B sg13_hv_pmos w=10u l=0.5u\n.ends pass_pair"
ODOMETER = ".SUBCKT odometer VDD VSS VOUT EN\nXPASS VDD VDD VSS VOUT pass_pair\n.ENDS odometer"


@pytest.mark.parametrize("cells", [f"{PASS_PAIR}\n{ODOMETER}\n", f"{ODOMETER}\n{PASS_PAIR}\n"])
def test_forced_cells_adds_one_source_per_node_before_the_odometer_ends(cells):
    # 100 uA per volt on the global node force, so 1 V pushes 100 uA into each node
    forced = bench.forced_cells(cells).splitlines()
    sources = [f"GFORCE{node} VSS {node} force 0 0.0001" for node in ("DONE", "Q0", "Q1", "Q2", "Q3")]
    ends = forced.index(".ENDS odometer")
    assert forced[ends - 5:ends] == sources
    assert "\n".join(forced).count("GFORCE") == 5
    assert PASS_PAIR in "\n".join(forced)


@pytest.mark.parametrize("cells", [PASS_PAIR, ".subckt odometer VDD VSS\nR1 VDD VSS 1k\n", ".subckt odometer_x A\n.ends"])
def test_forced_cells_without_an_odometer_fails(cells):
    with pytest.raises(bench.BenchError, match="no subcircuit odometer to force"):
        bench.forced_cells(cells)


# supply and its 1.5 V crossings

def test_supply_points_of_each_sequence():
    assert bench.supply_points("ramp", VDD, False) == [(0.0, 0.0), (2000.0, VDD)]
    assert bench.supply_points("ramp", VDD, True) == _supply(True)
    assert bench.supply_points("ibias_late", VDD, False) == [(0.0, VDD)]
    assert bench.supply_points("ibias_late", VDD, True) == [(0.0, VDD)]


@pytest.mark.parametrize("vdd, crossings", [(3.0, [1000.0, 8600.0]), (3.3, [2000.0 * 1.5 / 3.3, 8200.0 + 1000.0 / 2.8])])
def test_power_up_and_return_cross_1v5_at_hand_times(vdd, crossings):
    # 2000 ns x 1.5 / VDD on the power-up, and 8200 ns + 1000 ns x (1.5 - 0.5) / (VDD - 0.5) on the return
    assert bench.rising_through(bench.supply_points("ramp", vdd, True), 1.5) == pytest.approx(crossings)
    assert bench.rising_through(bench.supply_points("ramp", vdd, False), 1.5) == pytest.approx(crossings[:1])


@pytest.mark.parametrize("first_ns, second_ns", [(100.0, 1000.0), (1000.0, 100.0)])
def test_two_rises_come_back_in_time_order(first_ns, second_ns):
    # two rises from 0 to 3 V, the slower one first or last
    points = [(0.0, 0.0), (first_ns, 3.0), (2000.0, 3.0), (2100.0, 0.0), (3000.0, 0.0), (3000.0 + second_ns, 3.0)]
    assert bench.rising_through(points, 1.5) == pytest.approx([first_ns / 2, 3000.0 + second_ns / 2])


@pytest.mark.parametrize("low, crossings", [(1.5, []), (1.499, [1000.0 + 0.001 / 1.501 * 1000.0])])
def test_rise_from_exactly_the_level_does_not_cross_it(low, crossings):
    points = [(0.0, 3.0), (500.0, low), (1000.0, low), (2000.0, 3.0)]
    assert bench.rising_through(points, 1.5) == pytest.approx(crossings)


# deck

def _control(text):
    lines = text.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def _deck(sequence, aged=False, vdd=VDD):
    cells = f"{PASS_PAIR}\n{ODOMETER}\n"
    if sequence == "ramp":
        cells = bench.forced_cells(cells)
    return bench.deck(sequence, "* header", cells, ".nodeset v(xdut.start)=0", vdd, aged)


def _pwl(text, name):
    match = re.search(rf"^{name} \S+ \S+ pwl\((.*)\)$", text, re.M)
    words = match.group(1).split()
    return [(float(at.rstrip("n")), float(value)) for at, value in zip(words[::2], words[1::2])]


def _en(text, since_ns):
    """EN of the pulse's B-source with EN up at VDD, since_ns after the first START; START falls 2 ns after EN,
    so the latch since stops at 102 ns, and the latch pulse charges from 100 ns on"""
    line = next(line for line in text.splitlines() if line.startswith("ben en 0 v = "))
    since, pulse = min(since_ns, 102.0) * 1e-3, max(since_ns - 100.0, 0.0) * 1e-3
    expression = (line.split(" = ", 1)[1].replace("v(enup)", repr(VDD)).replace("v(since)", repr(since))
                  .replace("v(pulse)", repr(pulse)))
    return eval(expression, {"__builtins__": {}, "tanh": math.tanh})


SIGNAL_LINE = ("wrdata waves.txt v(vdd) v(en) v(xdut.good) v(xdut.trun) v(xdut.start) v(xdut.done) v(count0) v(count1) "
               "v(count2) v(count3) v(vout) v(ibias) v(xdut.rsgate) v(xdut.css) v(xdut.csr)")
FRONT_PHASES = ["set nostepsizelimit", "stop when v(xdut.good) > 1.5", None,
                "unset nostepsizelimit", "delete all", "stop when v(good) > 0.06", "resume",
                "set nostepsizelimit", "delete all", "stop when v(xdut.tcap) < 2", "resume"]
PULSE_PHASES = ["unset nostepsizelimit", "delete all", "stop when v(pulse) > 0.1", "resume",
                "set nostepsizelimit", "delete all", "stop when v(xdut.tcap) < 2", "resume"]
READ_PHASE = ["unset nostepsizelimit", "delete all", "stop when v(first) > 0.011", "resume"]
RAMP_FRONT = ["set nostepsizelimit", "stop when v(mark) > 0.5", None,
              "unset nostepsizelimit", "delete all", "stop when v(good) > 0.06", "resume",
              "set nostepsizelimit", "delete all", "stop when v(xdut.tcap) < 2", "resume", *READ_PHASE]
BROWNOUT_PHASES = ["set nostepsizelimit", "delete all", "stop when v(mark) > 1.5", "resume",
                   "unset nostepsizelimit", "delete all", "stop when v(reset) > 0.06", "resume",
                   "set nostepsizelimit", "delete all", "stop when v(mark) > 2.5", "resume",
                   "unset nostepsizelimit", "delete all", "stop when v(again) > 0.06", "resume",
                   "set nostepsizelimit", "delete all", "stop when v(xdut.tcap) < 2", "resume",
                   "unset nostepsizelimit", "delete all", "stop when v(second) > 0.011", "resume"]


@pytest.mark.parametrize("sequence, aged, tran, phases", [
    ("ramp", False, "tran 0.3n 16000n uic", RAMP_FRONT),
    ("ramp", True, "tran 0.3n 16000n uic", RAMP_FRONT + BROWNOUT_PHASES),
    ("ibias_late", False, "tran 0.3n 20000n", FRONT_PHASES + PULSE_PHASES + READ_PHASE),
    ("ibias_late", True, "tran 0.3n 20000n", FRONT_PHASES + READ_PHASE),
])
def test_phases_of_each_sequence(sequence, aged, tran, phases):
    # Coarse until GOOD (in the power-up, until VDD passes 2.75 V), fine for 60 ns after GOOD, coarse until TCAP
    # falls below VDD/2 + 0.5 V, fine until 11 ns after DONE. The fresh IBIAS-late run is fine from the timer's
    # end until 200 ns after START (80 ns after EN returns) and coarse through the timer's second run. The aged
    # power-up goes on coarse through the hold, fine from VDD falling through 2.85 V until 60 ns after RESET and
    # from VDD rising through 2.75 V until 60 ns after GOOD.
    steps = [tran if step is None else step for step in phases]
    assert _control(_deck(sequence, aged)) == ["set wr_singlescale", "set wr_vecnames", *steps, SIGNAL_LINE]


def test_fresh_power_up_stops_11ns_after_done():
    # the first latch charges at 1 mV/ns from DONE, and 11 mV ends the run; nothing holds EN past it
    text = _deck("ramp")
    control = _control(text)
    assert control[-3:] == ["stop when v(first) > 0.011", "resume", SIGNAL_LINE]
    assert bench.LATCH_A / bench.LATCH_F * 1e-9 * 1e3 == pytest.approx(1.0)
    assert re.search(r"^bfirst 0 first i = 1e-06 \* .*v\(xdut\.done\) - 1\.5.*$", text, re.M)
    assert "cfirst first 0 1e-12" in text.splitlines()
    assert _pwl(text, "vvdd") == [(0.0, 0.0), (2000.0, VDD)]
    assert not any(step.startswith("stop when v(first) > 2") for step in control)


def test_marks_of_the_power_up_and_the_brown_out():
    # VDD passes 2.75 V at 2000 x 2.75 / 3.0 ns on the way up, falls through 2.85 V at 6000 + 2000 x 0.15 / 2.5 ns
    # and passes 2.75 V again at 8200 + 1000 x 2.25 / 2.5 ns
    marks = _pwl(_deck("ramp", True), "vmark")
    assert marks[1][0] == pytest.approx(2000 * 2.75 / 3.0, abs=0.01)
    assert marks[3][0] == pytest.approx(6000 + 2000 * 0.15 / 2.5, abs=0.01)
    assert marks[5][0] == pytest.approx(8200 + 1000 * 2.25 / 2.5, abs=0.01)
    assert [value for _, value in marks] == [0, 0, 1, 1, 2, 2, 3]
    fresh = _pwl(_deck("ramp"), "vmark")
    assert [value for _, value in fresh] == [0, 0, 1]
    assert fresh[1][0] == pytest.approx(2000 * 2.75 / 3.0, abs=0.01)


def test_brownout_supply_of_the_aged_power_up():
    # 0.5 V from 8000 to 8200 ns, back at VDD 1000 ns later
    assert _pwl(_deck("ramp", True), "vvdd") == [(0, 0), (2000, 3), (6000, 3), (8000, 0.5), (8200, 0.5), (9200, 3)]


def test_pulsed_deck_has_the_since_latch_and_the_en_source():
    # since charges at 1 mV/ns while START is above VDD/2, and pulse once since has passed 100 mV; neither holds itself
    lines = _deck("ibias_late").splitlines()
    assert "bsince 0 since i = 1e-06 * 0.5 * (1 + tanh((v(xdut.start) - 1.5) / 0.05))" in lines
    assert "csince since 0 1e-12" in lines
    assert "bpulse 0 pulse i = 1e-06 * 0.5 * (1 + tanh((v(since) - 0.1) / 0.0002))" in lines
    assert "cpulse pulse 0 1e-12" in lines
    assert _pwl("\n".join(lines), "venup") == [(0, 0), (5, 0), (5.2, 3)]
    assert sum(line.startswith("ben en 0 v = v(enup) * ") for line in lines) == 1
    assert not any(line.startswith("ven ") for line in lines)


@pytest.mark.parametrize("since_ns, en", [(0.0, VDD), (99.0, VDD), (100.0, VDD / 2), (101.0, 0.0), (110.0, 0.0),
                                          (119.0, 0.0), (120.0, VDD / 2), (121.0, VDD), (200.0, VDD)])
def test_en_is_low_from_100_to_120ns_after_start(since_ns, en):
    # EN crosses VDD/2 100 and 120 ns after START, and is within 0.2 mV of its rail 1 ns either side (edges of 0.2 ns)
    assert _en(_deck("ibias_late"), since_ns) == pytest.approx(en, abs=2e-4)


def test_aged_ibias_late_deck_has_no_pulse():
    text = _deck("ibias_late", True)
    lines = text.splitlines()
    assert not any(line.split()[:1] in (["bsince"], ["csince"], ["bpulse"], ["venup"], ["ben"]) for line in lines)
    assert "v(since)" not in text and "v(pulse)" not in text
    assert _pwl(text, "ven") == [(0, 0), (5, 0), (5.2, 3)]


@pytest.mark.parametrize("aged", [False, True])
def test_ramp_ties_en_to_vdd(aged):
    lines = _deck("ramp", aged).splitlines()
    assert "ben en 0 v = v(vdd)" in lines
    assert not any(line.split()[:1] in (["bsince"], ["venup"], ["ven"]) for line in lines)


@pytest.mark.parametrize("sequence, aged", [("ramp", False), ("ramp", True), ("ibias_late", False),
                                            ("ibias_late", True)])
def test_ramp_alone_starts_from_zero_and_forces_the_latches(sequence, aged):
    text = _deck(sequence, aged)
    ramp = sequence == "ramp"
    assert (" uic" in text) == ramp
    assert (".global force" in text.splitlines()) == ramp
    assert ("vforce force 0 pwl(" in text) == ramp
    assert ("GFORCEDONE VSS DONE force 0 0.0001" in text) == ramp
    # IBIAS and VOUT at 0 V with the pass gate at VDD for IBIAS late
    assert (".nodeset v(vout)=0 v(ibias)=0 v(xdut.gate)=3 v(xdut.sgate)=3" in text.splitlines()) == (not ramp)
    assert (".nodeset v(xdut.start)=0" in text.splitlines()) == (not ramp)


@pytest.mark.parametrize("aged", [False, True])
def test_ibias_late_switches_ibias_on_at_3005ns_from_1na(aged):
    # switched on 3 us after EN, which rises at 5 ns, and up to 2 uA over 1 us
    assert "ibias 0 ibias pwl(0 1e-09 3005n 1e-09 4005n 2u)" in _deck("ibias_late", aged).splitlines()
    assert "ibias 0 ibias 2u" in _deck("ramp", aged).splitlines()


def test_latches_start_100ns_after_each_push_ends():
    # the pushes end where VDD passes 1.5 V, at 1000 and 8600 ns, so the DONE latches start at 1100 and 8700 ns
    text = _deck("ramp", True)
    assert re.search(r"^bfirst 0 first i = .*\(time > 1\.1e-06 \? 1 : 0\)$", text, re.M)
    assert re.search(r"^bsecond 0 second i = .*\(time > 8\.7e-06 \? 1 : 0\)$", text, re.M)
    assert re.search(r"^bgood 0 good i = .* \* 1 \* \(time < 6e-06 \? 1 : 0\)$", text, re.M)
    force = _pwl(text, "vforce")
    assert force[:3] == [(0.0, 1.0), (1000.0, 1.0), (1001.0, 0.0)]
    assert force[-2:] == [(8600.0, 1.0), (8601.0, 0.0)]


def test_fresh_power_up_releases_the_push_once():
    assert _pwl(_deck("ramp"), "vforce") == [(0.0, 1.0), (1000.0, 1.0), (1001.0, 0.0)]


def test_force_is_off_between_the_two_pushes():
    # Between the release at 1001 ns and the bottom of the brown-out at 8000 ns the force must be 0 V; a
    # straight line between those points gives 0.43 V (43 uA into each node) at 4000 ns, inside the first count.
    force = _pwl(_deck("ramp", True), "vforce")
    times = numpy.linspace(1001.0, 7999.0, 50)
    assert numpy.interp(times, *zip(*force)).max() == 0.0


def test_unknown_sequence_exits_2_with_the_usage(capsys):
    for argv in (["sequence.py", "brownout"], ["sequence.py", "enpulse"], ["sequence.py"],
                 ["sequence.py", "ramp", "extra"]):
        assert bench.main(argv) == 2
        assert capsys.readouterr().err == "usage: sequence.py ramp|ibias_late\n"


# main() with ngspice replaced

EXPECTED = {
    "ramp": {"count": 5, "trip_rising_v": 2.8, "start_after_good_ns": 1133.333},
    "ramp_aged": {"count_held_change": 0, "rest_after_done_us": 0.6, "trip_falling_v": 2.8, "count_after_brownout": 3,
                  "cleared_before_restart": 1},
    "ibias_late": {"count": 2, "start_after_ibias_ns": 195.0, "vout_at_start_v": 1.1, "css_at_start_v": 0.903,
                   "csr_at_start_v": 0.796, "css_start_mv": 3.0, "csr_start_mv": -4.0},
    "ibias_late_fresh": {"count": 6, "restart_ns": 90.0, "restart_share": 0.5},
}


def _faked(sequence, aged):
    if sequence == "ramp":
        return _ramp(aged=aged)
    points = {"vout": [(0.0, 1.0), (3100.0, 1.0), (3300.0, 1.2)], "css": [(0.0, 0.9), (3100.0, 0.9), (3300.0, 0.906)],
              "csr": [(0.0, 0.8), (3100.0, 0.8), (3300.0, 0.792)]}
    if aged:
        return _steady(start_ns=3200.0, done_ns=3500.0, count=2, end=3600.0, **points)
    return _pulsed(first_ns=3200.0, count=6, **points)


def _write(path, columns):
    keys = ["time", *bench.SIGNALS]
    lines = [" ".join(["time", *bench.SIGNALS.values()])]
    lines += [" ".join(f"{columns[key][index]:.10e}" for key in keys) for index in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def _environment(monkeypatch, tmp_path, sequence, shift="0", corner="tt", waves=None, settled=None):
    """A design folder with settled chain supplies and the replica's delay at tt, and an ngspice that writes faked
    waves in $SIGNOFF_DIR"""
    design = tmp_path / "design"
    design.mkdir()
    sections = {key: {} for key in ("spec", "pass_pair", "ldo", "front", "back", "floorplan")}
    settled = settled if settled is not None else {"css_v": 0.9, "csr_v": 0.8, "start_ns": FULL_NS}
    sections["control"] = {"corners": {"tt": settled}}
    (design / "design.json").write_text(json.dumps(sections))
    (design / "odometer.xdut.nodeset").write_text(".nodeset v(xdut.start)=0\n")
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text(f"{PASS_PAIR}\n{ODOMETER}\n")
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "3.0",
                        "SIGNOFF_VTH_SHIFT": shift, "HATCHMETER_DESIGN": design}.items():
        monkeypatch.setenv(name, str(value))

    # aging and ngspice stand-ins
    monkeypatch.setattr(aging, "age", lambda cells, design, shift: SimpleNamespace(text=cells + "* aged\n"))
    runs = []
    columns = waves if waves is not None else _faked(sequence, float(shift) > 0)

    def execute(deck, folder, timeout_s=120.0, name="deck.sp"):
        runs.append(SimpleNamespace(deck=deck, folder=Path(folder), name=name))
        Path(folder).mkdir(parents=True, exist_ok=True)
        if columns:
            _write(Path(folder) / "waves.txt", columns)
        return ""

    monkeypatch.setattr(ngspice, "execute", execute)
    return runs


def _printed(capsys):
    """(name, value) in the order printed, and the messages"""
    captured = capsys.readouterr()
    figures = [(line.split(" = ")[0], float(line.split(" = ")[1])) for line in captured.out.splitlines() if " = " in line]
    return figures, captured.err


RAMP_NAMES = ["count", "trip_rising_v", "start_after_good_ns"]
IBIAS_LATE_NAMES = ["count", "start_after_ibias_ns", "vout_at_start_v", "css_at_start_v", "csr_at_start_v",
                    "css_start_mv", "csr_start_mv"]


@pytest.mark.parametrize("sequence, shift, names, expected, extra", [
    ("ramp", "0", RAMP_NAMES, EXPECTED["ramp"], ""),
    ("ramp", "0.04", RAMP_NAMES + ["count_held_change", "rest_after_done_us", "trip_falling_v", "count_after_brownout",
                                   "cleared_before_restart"],
     {**EXPECTED["ramp"], **EXPECTED["ramp_aged"]}, ", EN held and a brown-out"),
    ("ibias_late", "0", IBIAS_LATE_NAMES + ["restart_ns", "restart_share"],
     {**EXPECTED["ibias_late"], **EXPECTED["ibias_late_fresh"]}, ", an EN pulse"),
    ("ibias_late", "0.04", IBIAS_LATE_NAMES, EXPECTED["ibias_late"], ""),
])
def test_main_prints_every_figure_against_a_hand_calculation(monkeypatch, tmp_path, capsys, sequence, shift, names,
                                                             expected, extra):
    # The fresh IBIAS-late run restarts 90 ns after EN returns at 3320 ns, half the replica's 180 ns, and counts 6
    # in the measurement after the pulse; its aged run has no pulse and counts 2.
    runs = _environment(monkeypatch, tmp_path, sequence, shift)
    assert bench.main(["sequence.py", sequence]) == 0
    printed, messages = _printed(capsys)

    assert [name for name, _ in printed] == [*names, "cpu_s"]
    for name, value in printed[:-1]:
        assert value == pytest.approx(expected[name], rel=1e-5, abs=1e-5), name

    # one run, named for its sequence, with the cell forced and aged as asked
    assert [run.name for run in runs] == [f"{sequence}.sp"]
    assert runs[0].folder == tmp_path / "run"
    assert ("GFORCEDONE" in runs[0].deck) == (sequence == "ramp")
    assert ("* aged" in runs[0].deck) == (shift != "0")
    assert ("8200n 0.5 9200n 3" in runs[0].deck) == (sequence == "ramp" and shift != "0")
    assert ("bsince 0 since" in runs[0].deck) == (sequence == "ibias_late" and shift == "0")
    assert messages.startswith(f"sequence bench: {sequence}{extra}, tt, 3 V, shift {float(shift) * 1e3:g} mV\n")


@pytest.mark.parametrize("sequence, shift, name", [
    ("ramp", "0", "start_after_good_ns"),
    ("ramp", "0.04", "rest_after_done_us"),
    ("ramp", "0.04", "cleared_before_restart"),
    ("ibias_late", "0", "restart_share"),
    ("ibias_late", "0.04", "csr_start_mv"),
])
def test_figure_left_out_of_the_analysis_exits_1_and_is_named(monkeypatch, tmp_path, capsys, sequence, shift, name):
    _environment(monkeypatch, tmp_path, sequence, shift)
    analyse = getattr(bench, sequence)

    def without(*arguments):
        figures = analyse(*arguments)
        del figures[name]
        return figures

    monkeypatch.setattr(bench, sequence, without)
    assert bench.main(["sequence.py", sequence]) == 1
    printed, messages = _printed(capsys)
    assert printed == []
    assert f"no figure {name}" in messages


@pytest.mark.parametrize("garble, message", [
    (lambda lines: [lines[0].replace("v(xdut.csr)", "v(xdut.css)"), *lines[1:]], "columns time v(vdd)"),
    (lambda lines: [*lines[:2], lines[2].rsplit(" ", 1)[0], *lines[3:]], "waves.txt:3: 15 fields, expected 16"),
    (lambda lines: [*lines[:2], "1.5e-0x " + lines[2].split(" ", 1)[1], *lines[3:]], "waves.txt:3: not a number"),
    (lambda lines: lines[:2], "no waveform data"),
])
def test_garbled_waves_exit_1(monkeypatch, tmp_path, capsys, garble, message):
    runs = _environment(monkeypatch, tmp_path, "ibias_late")
    execute = ngspice.execute

    def garbling(deck, folder, timeout_s=120.0, name="deck.sp"):
        execute(deck, folder, timeout_s, name)
        path = Path(folder) / "waves.txt"
        path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
        return ""

    monkeypatch.setattr(ngspice, "execute", garbling)
    assert bench.main(["sequence.py", "ibias_late"]) == 1
    printed, messages = _printed(capsys)
    assert printed == []
    assert message in messages
    assert len(runs) == 1


def test_missing_waves_exit_1(monkeypatch, tmp_path, capsys):
    _environment(monkeypatch, tmp_path, "ibias_late", waves={})
    assert bench.main(["sequence.py", "ibias_late"]) == 1
    printed, messages = _printed(capsys)
    assert printed == []
    assert "no waveform file" in messages


def test_ngspice_error_exits_1(monkeypatch, tmp_path, capsys):
    _environment(monkeypatch, tmp_path, "ramp")

    def failing(deck, folder, timeout_s=120.0, name="deck.sp"):
        raise ngspice.NgspiceError(f"ngspice error in {folder}: timestep too small")

    monkeypatch.setattr(ngspice, "execute", failing)
    assert bench.main(["sequence.py", "ramp"]) == 1
    printed, messages = _printed(capsys)
    assert printed == []
    assert "timestep too small" in messages


def test_ibias_late_without_settled_supplies_fails_before_ngspice(monkeypatch, tmp_path, capsys):
    runs = _environment(monkeypatch, tmp_path, "ibias_late", corner="ss_cold")
    assert bench.main(["sequence.py", "ibias_late"]) == 1
    printed, messages = _printed(capsys)
    assert printed == []
    assert "design.json has no css_v, csr_v, start_ns of size()'s replica for ss_cold" in messages
    assert runs == []


def test_aged_ibias_late_needs_no_replica_delay(monkeypatch, tmp_path, capsys):
    _environment(monkeypatch, tmp_path, "ibias_late", "0.04", settled={"css_v": 0.9, "csr_v": 0.8})
    assert bench.main(["sequence.py", "ibias_late"]) == 0
    printed, _ = _printed(capsys)
    assert [name for name, _ in printed] == [*IBIAS_LATE_NAMES, "cpu_s"]


def test_fresh_ibias_late_without_the_replica_delay_fails_before_ngspice(monkeypatch, tmp_path, capsys):
    runs = _environment(monkeypatch, tmp_path, "ibias_late", settled={"css_v": 0.9, "csr_v": 0.8})
    assert bench.main(["sequence.py", "ibias_late"]) == 1
    printed, messages = _printed(capsys)
    assert printed == []
    assert "start_ns" in messages
    assert runs == []
