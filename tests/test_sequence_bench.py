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
# GOOD trips where the 2 us ramp to 3.0 V passes 2.8 V, and again on the way down and back up
GOOD_RISES_NS = 2000.0 * 2.8 / VDD
GOOD_FALLS_NS = 6000.0 + 2000.0 * (VDD - 2.8) / (VDD - 0.5)
GOOD_RETURNS_NS = 8500.0 + 2000.0 * (2.8 - 0.5) / (VDD - 0.5)
FOREVER = math.inf


def _load_bench():
    loaded = importlib.util.spec_from_file_location("sequence_bench", ROOT / "benches" / "sequence.py")
    module = importlib.util.module_from_spec(loaded)
    loaded.loader.exec_module(module)
    return module


bench = _load_bench()


def _supply(brownout=False):
    points = [(0.0, 0.0), (2000.0, VDD)]
    if brownout:
        points += [(6000.0, VDD), (8000.0, 0.5), (8500.0, 0.5), (10500.0, VDD)]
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


def _ramp(brownout=False, start_ns=3000.0, done_ns=3300.0, count=5, second_count=3, cleared_ns=9350.0, rest_ns=600.0,
          gate_source=None, **changes):
    """Points of a faked power-up, with a brown-out after it if asked. DONE and the counter are pushed high
    until 1050 ns and, in the brown-out, from 8000 ns; the reference segment's gate-source voltage is 0.8 V
    through the measurement and 0.5 V for rest_ns after DONE"""
    start, done = start_ns, done_ns
    supply = _supply(brownout)
    end = 11400.0 if brownout else done + 2100.0
    good = [(GOOD_RISES_NS, GOOD_FALLS_NS), (GOOD_RETURNS_NS, FOREVER)] if brownout else [(GOOD_RISES_NS, FOREVER)]
    starts = [(start, done + 50.0)] + ([(11000.0, 11350.0)] if brownout else [])
    dones = [(0.0, 1050.0)] + ([(done, 6500.0), (8000.0, 9350.0), (11300.0, FOREVER)] if brownout else [(done, FOREVER)])
    counts = [(0.0, 15), (1050.0, 0), (done - 100.0, count)]
    if brownout:
        counts += [(7000.0, 0), (8000.0, 15), (cleared_ns, 0), (11200.0, second_count)]
    if gate_source is None:
        gate_source = [(0.0, 0.0), (start - 0.05, 0.0), (start + 0.05, 0.8), (done - 0.05, 0.8), (done + 0.05, 0.5),
                       (done + rest_ns, 0.5), (done + rest_ns + 0.01, 0.0)]
    points = {"vdd": supply, "en": supply, "good": _following(supply, good), "start": _following(supply, starts),
              "done": _following(supply, dones), "rsgate": _gate(supply, gate_source), **_counter(supply, counts)}
    points.update(changes)
    return _waves(end, points)


def _steady(start_ns=95.1, done_ns=400.0, count=0, end=420.0, **changes):
    """Points of a faked run at a steady VDD with EN rising at 5.1 ns"""
    start, done = start_ns, done_ns
    supply = [(0.0, VDD)]
    points = {"vdd": supply, "en": _following(supply, [(5.1, FOREVER)]), "good": _following(supply, [(40.0, FOREVER)]),
              "start": _following(supply, [(start, done + 50.0)]), "done": _following(supply, [(done, FOREVER)]),
              "vout": [(0.0, 1.2)], "rsgate": supply, **_counter(supply, [(done - 20.0, count)])}
    points.update(changes)
    return _waves(end, points)


# power-up

def test_power_up_figures_against_a_hand_calculation():
    # GOOD rises at 1866.67 ns where the ramp is at 2.8 V, START at 3000 ns (1133.33 ns later), DONE at 3300 ns
    # with COUNT 5 read at 3310 ns, the same count at 5300 ns, and the segment at rest 600 ns after DONE
    figures = bench.ramp(_ramp(), VDD, False)
    assert figures["count"] == 5
    assert figures["trip_rising_v"] == pytest.approx(2.8, abs=1e-5)
    assert figures["start_after_good_ns"] == pytest.approx(1133.333, abs=1e-3)
    assert figures["count_held_change"] == 0
    assert figures["rest_after_done_us"] == pytest.approx(0.6, abs=1e-5)
    assert sorted(figures) == sorted(["count", "trip_rising_v", "start_after_good_ns", "count_held_change",
                                      "rest_after_done_us"])


@pytest.mark.parametrize("read_ns, count", [(9.9, 5), (10.1, 7)])
def test_count_is_read_10ns_after_done(read_ns, count):
    # COUNT passes from 7 to 5 at 3310 -+ 0.1 ns, and the read 10 ns after DONE sees 5 only when the change is earlier
    supply = _supply()
    bits = _counter(supply, [(0.0, 15), (1050.0, 0), (3200.0, 7), (3300.0 + read_ns, 5)])
    assert bench.ramp(_ramp(**bits), VDD, False)["count"] == count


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


@pytest.mark.parametrize("change_ns, held_change", [(5290.0, 1), (5310.0, 0)])
def test_count_held_2us_after_done(change_ns, held_change):
    # DONE at 3300 ns, so the held count is read at 5300 ns; COUNT drops from 5 to 4
    supply = _supply()
    bits = _counter(supply, [(0.0, 15), (1050.0, 0), (3200.0, 5), (change_ns, 4)])
    assert bench.ramp(_ramp(**bits), VDD, False)["count_held_change"] == held_change


@pytest.mark.parametrize("level, rest_us", [(0.101, 0.6), (0.099, 0.0)])
def test_rest_after_done_just_above_and_below_100mv(level, rest_us):
    # the gate-source voltage sits at level from DONE (3300 ns) until 3900 ns and then drops to 0 V
    source = [(0.0, 0.0), (2999.95, 0.0), (3000.05, 0.8), (3299.95, 0.8), (3300.05, level), (3899.95, level),
              (3900.05, 0.0)]
    figures = bench.ramp(_ramp(gate_source=source), VDD, False)
    assert figures["rest_after_done_us"] == pytest.approx(rest_us, abs=1e-4)


def test_rest_after_done_takes_the_last_excursion():
    # 0.5 V until 3600 ns, below 0.1 V to 4000 ns, then 0.3 V again until 4500 ns: at rest 1.2 us after DONE
    source = [(0.0, 0.0), (2999.95, 0.0), (3000.05, 0.8), (3299.95, 0.8), (3300.05, 0.5), (3599.95, 0.5),
              (3600.05, 0.05), (3999.95, 0.05), (4000.05, 0.3), (4499.95, 0.3), (4500.05, 0.0)]
    figures = bench.ramp(_ramp(gate_source=source), VDD, False)
    assert figures["rest_after_done_us"] == pytest.approx(1.2, abs=1e-4)


def test_segment_busy_through_the_hold_reports_the_whole_hold():
    source = [(0.0, 0.0), (2999.95, 0.0), (3000.05, 0.8), (3299.95, 0.8), (3300.05, 0.5), (5300.0, 0.5)]
    figures = bench.ramp(_ramp(gate_source=source), VDD, False)
    assert figures["rest_after_done_us"] == pytest.approx(2.0, abs=1e-6)


def test_rest_after_done_is_interpolated_between_coarse_steps():
    # Samples 20 ns apart after DONE, as the clock's breakpoints allow on the coarse step: 0.5 V at 3900 ns and
    # 0 V at 3920 ns cross 0.1 V at 3916 ns, so the segment rests 0.616 us after DONE, not 0.600 us.
    source = [(0.0, 0.0), (2999.95, 0.0), (3000.05, 0.8), (3299.95, 0.8), (3300.05, 0.5), (3900.0, 0.5),
              (3920.0, 0.0)]
    figures = bench.ramp(_ramp(gate_source=source), VDD, False)
    assert figures["rest_after_done_us"] == pytest.approx(0.616, abs=1e-4)


# brown-out

def test_brownout_figures_against_a_hand_calculation():
    # VDD passes 2.8 V on the way down at 6000 + 2000 x 0.2 / 2.5 = 6160 ns and back up at
    # 8500 + 2000 x 2.3 / 2.5 = 10340 ns; the counter is clear there and counts 3 after the START at 11000 ns
    figures = bench.ramp(_ramp(brownout=True), VDD, True)
    assert (figures["count"], figures["count_held_change"]) == (5, 0)
    assert figures["trip_falling_v"] == pytest.approx(2.8, abs=1e-5)
    assert figures["count_after_brownout"] == 3
    assert figures["cleared_before_restart"] == 1
    assert (GOOD_FALLS_NS, GOOD_RETURNS_NS) == pytest.approx((6160.0, 10340.0))


@pytest.mark.parametrize("cleared_ns, cleared", [(10330.0, 1), (10350.0, 0)])
def test_counter_clear_just_before_and_after_good_returns(cleared_ns, cleared):
    figures = bench.ramp(_ramp(brownout=True, cleared_ns=cleared_ns), VDD, True)
    assert figures["cleared_before_restart"] == cleared
    assert figures["count_after_brownout"] == 3


@pytest.mark.parametrize("done, fails", [(3999.0, False), (4001.0, True)])
def test_done_too_late_for_the_hold_before_the_brownout_fails(done, fails):
    # the hold ends at DONE + 2000 ns, and VDD starts to fall at 6000 ns
    waves = _ramp(brownout=True, start_ns=done - 300.0, done_ns=done)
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
    figures = bench.ramp(_ramp(brownout=True, vdd=supply, good=good), VDD, True)
    assert figures["trip_falling_v"] == pytest.approx(1.2125 - 0.0125 * 0.60625 / 1.20625, abs=1e-6)


# EN pulse

@pytest.mark.parametrize("second_start, share", [(265.1, 0.5), (310.1, 1.0)])
def test_restart_share_from_known_edges(second_start, share):
    # EN rises at 5.1 ns and START 90 ns later; EN is low from 200.1 to 220.1 ns, and START returns 45 or 90 ns after
    supply = [(0.0, VDD)]
    points = {"en": _following(supply, [(5.1, 200.1), (220.1, FOREVER)]),
              "start": _following(supply, [(95.1, 200.5), (second_start, 450.0)])}
    figures = bench.enpulse(_steady(**points), VDD)
    assert figures["first_start_ns"] == pytest.approx(90.0, abs=1e-6)
    assert figures["restart_ns"] == pytest.approx(second_start - 220.1, abs=1e-6)
    assert figures["restart_share"] == pytest.approx(share, abs=1e-6)
    assert figures["count"] == 0


def test_en_falling_before_start_fails():
    # START only at 250 ns, 49.9 ns after EN fell
    supply = [(0.0, VDD)]
    points = {"en": _following(supply, [(5.1, 200.1), (220.1, FOREVER)]), "start": _following(supply, [(250.0, 450.0)])}
    with pytest.raises(bench.BenchError, match="^EN fell 49.9 ns before START, not during a measurement"):
        bench.enpulse(_steady(**points), VDD)


def test_en_falling_after_done_fails():
    # the first measurement runs from 95.1 to 150 ns, so the pulse at 200.1 ns falls outside it
    supply = [(0.0, VDD)]
    points = {"en": _following(supply, [(5.1, 200.1), (220.1, FOREVER)]),
              "start": _following(supply, [(95.1, 200.5), (310.1, 450.0)]),
              "done": _following(supply, [(150.0, 200.5), (400.0, FOREVER)])}
    with pytest.raises(bench.BenchError):
        bench.enpulse(_steady(**points), VDD)


# IBIAS late

@pytest.mark.parametrize("settled, css_mv, csr_mv", [
    ({"css_v": 0.9, "csr_v": 0.8}, 3.0, -4.0),
    ({"css_v": 0.906, "csr_v": 0.792}, -3.0, 4.0),
])
@pytest.mark.parametrize("start", [3200.0, 2900.0])
def test_ibias_late_figures_against_a_hand_calculation(settled, css_mv, csr_mv, start):
    # IBIAS starts at 3005 ns, so START at 3200 ns is 195 ns after it and START at 2900 ns 105 ns before it;
    # VOUT, CSS and CSR pass 1.1, 0.903 and 0.796 V at START
    points = {"vout": [(0.0, 1.0), (start - 100.0, 1.0), (start + 100.0, 1.2)],
              "css": [(0.0, 0.9), (start - 100.0, 0.9), (start + 100.0, 0.906)],
              "csr": [(0.0, 0.8), (start - 100.0, 0.8), (start + 100.0, 0.792)]}
    figures = bench.ibias_late(_steady(start_ns=start, done_ns=start + 300.0, count=2, end=start + 400.0, **points), VDD,
                               settled)
    assert figures["start_after_ibias_ns"] == pytest.approx(start - 3005.0, abs=1e-6)
    assert figures["vout_at_start_v"] == pytest.approx(1.1, abs=1e-9)
    assert (figures["css_at_start_v"], figures["csr_at_start_v"]) == pytest.approx((0.903, 0.796), abs=1e-9)
    assert figures["css_start_mv"] == pytest.approx(css_mv, abs=1e-6)
    assert figures["csr_start_mv"] == pytest.approx(csr_mv, abs=1e-6)
    assert figures["count"] == 2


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
    assert bench.supply_points("enpulse", VDD, False) == [(0.0, VDD)]
    assert bench.supply_points("ibias_late", VDD, False) == [(0.0, VDD)]


@pytest.mark.parametrize("vdd, crossings", [(3.0, [1000.0, 9300.0]), (3.3, [2000.0 * 1.5 / 3.3, 8500.0 + 2000.0 / 2.8])])
def test_power_up_and_return_cross_1v5_at_hand_times(vdd, crossings):
    # 2000 ns x 1.5 / VDD on the power-up, and 8500 ns + 2000 ns x (1.5 - 0.5) / (VDD - 0.5) on the return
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


def _deck(sequence, brownout=False, vdd=VDD):
    cells = f"{PASS_PAIR}\n{ODOMETER}\n"
    if sequence == "ramp":
        cells = bench.forced_cells(cells)
    return bench.deck(sequence, "* header", cells, ".nodeset v(xdut.start)=0", vdd, brownout)


def _pwl(text, name):
    match = re.search(rf"^{name} \S+ \S+ pwl\((.*)\)$", text, re.M)
    words = match.group(1).split()
    return [(float(at.rstrip("n")), float(value)) for at, value in zip(words[::2], words[1::2])]


SIGNAL_LINE = ("wrdata waves.txt v(vdd) v(en) v(xdut.good) v(xdut.trun) v(xdut.start) v(xdut.done) v(count0) v(count1) "
               "v(count2) v(count3) v(vout) v(ibias) v(xdut.rsgate) v(xdut.css) v(xdut.csr)")
FRONT_PHASES = ["set nostepsizelimit", "stop when v(xdut.good) > 1.5", None,
                "unset nostepsizelimit", "delete all", "stop when v(good) > 0.06", "resume",
                "set nostepsizelimit", "delete all", "stop when v(xdut.tcap) < 2", "resume",
                "unset nostepsizelimit", "delete all", "stop when v(first) > 0.011", "resume"]


RAMP_FRONT = ["set nostepsizelimit", "stop when v(mark) > 0.5", None,
              "unset nostepsizelimit", "delete all", "stop when v(good) > 0.06", "resume",
              "set nostepsizelimit", "delete all", "stop when v(xdut.tcap) < 2", "resume",
              "unset nostepsizelimit", "delete all", "stop when v(first) > 0.011", "resume"]


@pytest.mark.parametrize("sequence, brownout, tran, front, tail", [
    ("ramp", False, "tran 0.3n 16000n uic", RAMP_FRONT,
     ["set nostepsizelimit", "delete all", "stop when v(first) > 2.011", "resume"]),
    ("ramp", True, "tran 0.3n 16000n uic", RAMP_FRONT,
     ["set nostepsizelimit", "delete all", "stop when v(mark) > 1.5", "resume",
      "unset nostepsizelimit", "delete all", "stop when v(reset) > 0.06", "resume",
      "set nostepsizelimit", "delete all", "stop when v(mark) > 2.5", "resume",
      "unset nostepsizelimit", "delete all", "stop when v(again) > 0.06", "resume",
      "set nostepsizelimit", "delete all", "stop when v(xdut.tcap) < 2", "resume",
      "unset nostepsizelimit", "delete all", "stop when v(second) > 0.011", "resume"]),
    ("ibias_late", False, "tran 0.3n 20000n", FRONT_PHASES, []),
])
def test_phases_of_each_sequence(sequence, brownout, tran, front, tail):
    # coarse until GOOD (in the power-up, until VDD passes 2.6 V), fine for 60 ns after GOOD, coarse until TRUN,
    # fine until 11 ns after DONE; the fresh power-up then holds 2011 ns past DONE on the coarse step, and the
    # brown-out runs fine from VDD falling through 2.95 V until 60 ns after RESET and from VDD rising through
    # 2.6 V until 60 ns after GOOD
    phases = [tran if step is None else step for step in front] + tail
    assert _control(_deck(sequence, brownout)) == ["set wr_singlescale", "set wr_vecnames", *phases, SIGNAL_LINE]


def test_marks_of_the_power_up_and_the_brown_out():
    # VDD passes 2.6 V at 2000 x 2.6 / 3.0 ns on the way up, falls through 2.95 V at 6000 + 2000 x 0.05 / 2.5 ns
    # and passes 2.6 V again at 8500 + 2000 x 2.1 / 2.5 ns
    marks = _pwl(_deck("ramp", True), "vmark")
    assert marks[1][0] == pytest.approx(2000 * 2.6 / 3.0, abs=0.01)
    assert marks[3][0] == pytest.approx(6000 + 2000 * 0.05 / 2.5, abs=0.01)
    assert marks[5][0] == pytest.approx(8500 + 2000 * 2.1 / 2.5, abs=0.01)
    assert [value for _, value in marks] == [0, 0, 1, 1, 2, 2, 3]


def test_en_pulse_runs_on_the_fine_step_throughout():
    text = _deck("enpulse")
    assert _control(text) == ["set wr_singlescale", "set wr_vecnames", "stop when v(first) > 0.011", "tran 0.3n 2000n",
                              SIGNAL_LINE]
    # EN up at 5 ns, low from 200 to 220 ns, each edge 0.2 ns
    assert _pwl(text, "ven") == [(0, 0), (5, 0), (5.2, 3), (200, 3), (200.2, 0), (220, 0), (220.2, 3)]


@pytest.mark.parametrize("sequence, brownout", [("ramp", False), ("ramp", True), ("enpulse", False),
                                                ("ibias_late", False)])
def test_ramp_alone_starts_from_zero_and_forces_the_latches(sequence, brownout):
    text = _deck(sequence, brownout)
    ramp = sequence == "ramp"
    assert (" uic" in text) == ramp
    assert (".global force" in text.splitlines()) == ramp
    assert ("vforce force 0 pwl(" in text) == ramp
    assert ("GFORCEDONE VSS DONE force 0 0.0001" in text) == ramp
    # normal operation's guesses for the EN pulse, IBIAS and VOUT at 0 V with the pass gate at VDD for IBIAS late
    assert (".nodeset v(vout)=1.2 v(ibias)=0.75" in text.splitlines()) == (sequence == "enpulse")
    assert (".nodeset v(vout)=0 v(ibias)=0 v(xdut.gate)=3 v(xdut.sgate)=3" in text.splitlines()) == (sequence == "ibias_late")
    assert (".nodeset v(xdut.start)=0" in text.splitlines()) == (not ramp)


def test_ibias_late_switches_ibias_on_at_3005ns():
    assert "ibias 0 ibias pwl(0 0 3005n 0 3015n 2u)" in _deck("ibias_late").splitlines()
    assert "ibias 0 ibias 2u" in _deck("enpulse").splitlines()


def test_latches_start_100ns_after_each_push_ends():
    # the pushes end where VDD passes 1.5 V, at 1000 and 9300 ns, so the DONE latches start at 1100 and 9400 ns
    text = _deck("ramp", True)
    assert re.search(r"^bfirst 0 first i = .*\(time > 1\.1e-06 \? 1 : 0\)$", text, re.M)
    assert re.search(r"^bsecond 0 second i = .*\(time > 9\.4e-06 \? 1 : 0\)$", text, re.M)
    assert re.search(r"^bgood 0 good i = .* \* 1 \* \(time < 6e-06 \? 1 : 0\)$", text, re.M)
    force = _pwl(text, "vforce")
    assert force[:3] == [(0.0, 1.0), (1000.0, 1.0), (1001.0, 0.0)]
    assert force[-2:] == [(9300.0, 1.0), (9301.0, 0.0)]


def test_fresh_power_up_releases_the_push_once():
    assert _pwl(_deck("ramp"), "vforce") == [(0.0, 1.0), (1000.0, 1.0), (1001.0, 0.0)]


def test_force_is_off_between_the_two_pushes():
    # Between the release at 1001 ns and the bottom of the brown-out at 8000 ns the force must be 0 V; a
    # straight line between those points gives 0.43 V (43 uA into each node) at 4000 ns, inside the first count.
    force = _pwl(_deck("ramp", True), "vforce")
    times = numpy.linspace(1001.0, 7999.0, 50)
    assert numpy.interp(times, *zip(*force)).max() == 0.0


def test_unknown_sequence_exits_2_with_the_usage(capsys):
    for argv in (["sequence.py", "brownout"], ["sequence.py"], ["sequence.py", "ramp", "extra"]):
        assert bench.main(argv) == 2
        assert capsys.readouterr().err == "usage: sequence.py ramp|enpulse|ibias_late\n"


# main() with ngspice replaced

EXPECTED = {
    "ramp": {"count": 5, "trip_rising_v": 2.8, "start_after_good_ns": 1133.333, "count_held_change": 0,
             "rest_after_done_us": 0.6},
    "ramp_brownout": {"trip_falling_v": 2.8, "count_after_brownout": 3, "cleared_before_restart": 1},
    "enpulse": {"count": 0, "first_start_ns": 90.0, "restart_ns": 89.0, "restart_share": 89.0 / 90.0},
    "ibias_late": {"count": 2, "start_after_ibias_ns": 195.0, "vout_at_start_v": 1.1, "css_at_start_v": 0.903,
                   "csr_at_start_v": 0.796, "css_start_mv": 3.0, "csr_start_mv": -4.0},
}


def _faked(sequence, brownout):
    supply = [(0.0, VDD)]
    if sequence == "ramp":
        return _ramp(brownout=brownout)
    if sequence == "enpulse":
        return _steady(en=_following(supply, [(5.1, 200.1), (220.1, FOREVER)]),
                       start=_following(supply, [(95.1, 200.5), (309.1, 450.0)]))
    return _steady(start_ns=3200.0, done_ns=3500.0, count=2, end=3600.0, vout=[(0.0, 1.0), (3100.0, 1.0), (3300.0, 1.2)],
                   css=[(0.0, 0.9), (3100.0, 0.9), (3300.0, 0.906)], csr=[(0.0, 0.8), (3100.0, 0.8), (3300.0, 0.792)])


def _write(path, columns):
    keys = ["time", *bench.SIGNALS]
    lines = [" ".join(["time", *bench.SIGNALS.values()])]
    lines += [" ".join(f"{columns[key][index]:.10e}" for key in keys) for index in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def _environment(monkeypatch, tmp_path, sequence, shift="0", corner="tt", waves=None):
    """A design folder with settled chain supplies at tt, and an ngspice that writes faked waves in $SIGNOFF_DIR"""
    design = tmp_path / "design"
    design.mkdir()
    sections = {key: {} for key in ("spec", "pass_pair", "ldo", "front", "back", "floorplan")}
    sections["control"] = {"corners": {"tt": {"css_v": 0.9, "csr_v": 0.8}}}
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
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines() if " = " in line}
    return figures, captured.err


@pytest.mark.parametrize("sequence, shift", [("ramp", "0"), ("ramp", "0.04"), ("enpulse", "0"), ("ibias_late", "0"),
                                             ("ibias_late", "0.04")])
def test_main_prints_every_figure_against_a_hand_calculation(monkeypatch, tmp_path, capsys, sequence, shift):
    # the EN pulse run restarts 89 ns after EN returns at 220.1 ns, a share of 89 / 90 of the first START
    runs = _environment(monkeypatch, tmp_path, sequence, shift)
    assert bench.main(["sequence.py", sequence]) == 0
    printed, messages = _printed(capsys)

    brownout = sequence == "ramp" and shift != "0"
    expected = {**EXPECTED[sequence], **(EXPECTED["ramp_brownout"] if brownout else {})}
    assert sorted(printed) == sorted([*expected, "cpu_s"])
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-5, abs=1e-5), name

    # one run, named for its sequence, with the cell forced and aged as asked
    assert [run.name for run in runs] == [f"{sequence}.sp"]
    assert runs[0].folder == tmp_path / "run"
    assert ("GFORCEDONE" in runs[0].deck) == (sequence == "ramp")
    assert ("* aged" in runs[0].deck) == (shift != "0")
    assert ("with a brown-out" in messages) == brownout


@pytest.mark.parametrize("sequence, analysis, name", [("ramp", "ramp", "rest_after_done_us"),
                                                      ("enpulse", "enpulse", "restart_share"),
                                                      ("ibias_late", "ibias_late", "csr_start_mv")])
def test_figure_left_out_of_the_analysis_exits_1_and_is_named(monkeypatch, tmp_path, capsys, sequence, analysis, name):
    _environment(monkeypatch, tmp_path, sequence)
    analyse = getattr(bench, analysis)

    def without(*arguments):
        figures = analyse(*arguments)
        del figures[name]
        return figures

    monkeypatch.setattr(bench, analysis, without)
    assert bench.main(["sequence.py", sequence]) == 1
    printed, messages = _printed(capsys)
    assert printed == {}
    assert f"no figure {name}" in messages


def test_brownout_figure_left_out_exits_1(monkeypatch, tmp_path, capsys):
    _environment(monkeypatch, tmp_path, "ramp", "0.04")
    analyse = bench.ramp
    monkeypatch.setattr(bench, "ramp", lambda *arguments: {key: value for key, value in analyse(*arguments).items()
                                                          if key != "cleared_before_restart"})
    assert bench.main(["sequence.py", "ramp"]) == 1
    printed, messages = _printed(capsys)
    assert printed == {}
    assert "no figure cleared_before_restart" in messages


@pytest.mark.parametrize("garble, message", [
    (lambda lines: [lines[0].replace("v(xdut.csr)", "v(xdut.css)"), *lines[1:]], "columns time v(vdd)"),
    (lambda lines: [*lines[:2], lines[2].rsplit(" ", 1)[0], *lines[3:]], "waves.txt:3: 15 fields, expected 16"),
    (lambda lines: [*lines[:2], "1.5e-0x " + lines[2].split(" ", 1)[1], *lines[3:]], "waves.txt:3: not a number"),
    (lambda lines: lines[:2], "no waveform data"),
])
def test_garbled_waves_exit_1(monkeypatch, tmp_path, capsys, garble, message):
    runs = _environment(monkeypatch, tmp_path, "enpulse")
    execute = ngspice.execute

    def garbling(deck, folder, timeout_s=120.0, name="deck.sp"):
        execute(deck, folder, timeout_s, name)
        path = Path(folder) / "waves.txt"
        path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
        return ""

    monkeypatch.setattr(ngspice, "execute", garbling)
    assert bench.main(["sequence.py", "enpulse"]) == 1
    printed, messages = _printed(capsys)
    assert printed == {}
    assert message in messages
    assert len(runs) == 1


def test_missing_waves_exit_1(monkeypatch, tmp_path, capsys):
    _environment(monkeypatch, tmp_path, "ibias_late", waves={})
    assert bench.main(["sequence.py", "ibias_late"]) == 1
    printed, messages = _printed(capsys)
    assert printed == {}
    assert "no waveform file" in messages


def test_ngspice_error_exits_1(monkeypatch, tmp_path, capsys):
    _environment(monkeypatch, tmp_path, "ramp")

    def failing(deck, folder, timeout_s=120.0, name="deck.sp"):
        raise ngspice.NgspiceError(f"ngspice error in {folder}: timestep too small")

    monkeypatch.setattr(ngspice, "execute", failing)
    assert bench.main(["sequence.py", "ramp"]) == 1
    printed, messages = _printed(capsys)
    assert printed == {}
    assert "timestep too small" in messages


def test_ibias_late_without_settled_supplies_fails_before_ngspice(monkeypatch, tmp_path, capsys):
    runs = _environment(monkeypatch, tmp_path, "ibias_late", corner="ss_cold")
    assert bench.main(["sequence.py", "ibias_late"]) == 1
    printed, messages = _printed(capsys)
    assert printed == {}
    assert "design.json has no settled chain supplies for ss_cold" in messages
    assert runs == []
