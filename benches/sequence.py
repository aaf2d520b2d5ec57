"""Mode-change sequences of the count bench"""

# Run by signoff as a command bench for the cell odometer, from the project's root, with the
# sequence's name as its argument. It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in
# $SIGNOFF_DIR, and prints its figures as 'name = number'.

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import count as bench  # noqa: E402
from hatchmeter import aging, ngspice  # noqa: E402
from hatchmeter.benches import TRANSIENT_OPTIONS as OPTIONS, TRANSIENT_STEP_NS as STEP_NS, run_with_retry  # noqa: E402
from hatchmeter.design import load_design  # noqa: E402

BenchError = bench.BenchError

# stimulus, in ns
EN_AT_NS = 5.0
EDGE_NS = 0.2
RAMP_NS = 2000.0
HOLD_NS = 2000.0
BROWNOUT_AT_NS = 6000.0
BROWNOUT_FALL_NS = 2000.0
BROWNOUT_LOW_NS = 200.0
RETURN_NS = 1000.0
BROWNOUT_V = 0.5
# the EN low pulse of a fresh IBIAS-late run, this long after its first START
PULSE_AFTER_START_NS = 100.0
PULSE_NS = 20.0
IBIAS_AT_NS = EN_AT_NS + 3000.0
IBIAS_EDGE_NS = 1000.0
IBIAS_LEAK_A = 1e-9
READ_NS = 10.0
WINDOW_NS = 60.0
# the fine steps of a measurement start once TCAP is this close to VDD/2, about 30 ns before START
TIMER_GUARD_V = 0.5
# the fine steps of the power-up and the brown-out start at these supplies
MARK_RISING_V = 2.75
MARK_FALLING_V = 2.85
LIMIT_NS = {"ramp": 16000.0, "ibias_late": 20000.0}

# The latches and counter flip-flops are pushed high while VDD is below this, so that they
# come out of every power-up and brown-out in the state that F3 fears.
FORCE_BELOW_V = 1.5
FORCE_UA = 100.0
FORCED = ("DONE", "Q0", "Q1", "Q2", "Q3")

# Breakpoints every CLOCK_NS bound the step while it is coarse. With only the run's default
# bound (a fiftieth of the run) IBIAS-late runs stopped with 'timestep too small' where the
# pin's diode began to conduct, and with 50 ns the power-up did where GOOD rose (tt, at 0cffcef).
# A 40 mV IBIAS-late run at tt still stopped so with 20 ns, where the regulator starts, and with
# a fine step of 0.5 ns in place of 0.3 ns every IBIAS-late run did, whatever the tolerances.
CLOCK_NS = {"ramp": 20.0, "ibias_late": 10.0}

# The latches charge at 1 V/us, so that their voltage in mV is the time in ns since they started.
LATCH_A = 1e-6
LATCH_F = 1e-12

VOUT_NOMINAL = 1.2
VOUT_BAND = 0.03
# the reference segment counts as back at rest below this gate-source voltage
REST_VGS = 0.1
# GOOD is read only while VDD is above this
LIVE_V = 1.2

SIGNALS = {
    "vdd": "v(vdd)", "en": "v(en)", "good": "v(xdut.good)", "trun": "v(xdut.trun)", "start": "v(xdut.start)",
    "done": "v(xdut.done)", "count0": "v(count0)", "count1": "v(count1)", "count2": "v(count2)",
    "count3": "v(count3)", "vout": "v(vout)", "ibias": "v(ibias)", "rsgate": "v(xdut.rsgate)",
    "css": "v(xdut.css)", "csr": "v(xdut.csr)",
}


def forced_cells(cells: str) -> str:
    """The cell with a current into each forced node while the global node force is high"""
    lines = cells.splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", "odometer"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            sources = [f"GFORCE{node} VSS {node} force 0 {FORCE_UA * 1e-6:g}" for node in FORCED]
            return "\n".join(lines[:index] + sources + lines[index:]) + "\n"
    raise BenchError("the netlist holds no subcircuit odometer to force")


def supply_points(sequence: str, vdd: float, brownout: bool) -> list:
    """(ns, V) of VDD"""
    if sequence != "ramp":
        return [(0.0, vdd)]
    points = [(0.0, 0.0), (RAMP_NS, vdd)]
    if brownout:
        low = BROWNOUT_AT_NS + BROWNOUT_FALL_NS
        points += [(BROWNOUT_AT_NS, vdd), (low, BROWNOUT_V), (low + BROWNOUT_LOW_NS, BROWNOUT_V),
                   (low + BROWNOUT_LOW_NS + RETURN_NS, vdd)]
    return points


def falling_through(points: list, level: float) -> list:
    """Times in ns at which a piecewise-linear supply falls through level"""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 > level >= v1:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def rising_through(points: list, level: float) -> list:
    """Times in ns at which a piecewise-linear supply rises through level"""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < level <= v1:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def pwl(points: list) -> str:
    return "pwl(" + " ".join(f"{at:g}n {value:g}" for at, value in points) + ")"


def deck(sequence: str, header: str, cells: str, guesses: str, vdd: float, aged: bool) -> str:
    """One sequence; an aged power-up goes on with EN held past DONE and a brown-out, and a fresh
    IBIAS-late run carries an EN low pulse"""
    half = vdd / 2
    brownout = sequence == "ramp" and aged
    pulsed = sequence == "ibias_late" and not aged
    supply = supply_points(sequence, vdd, brownout)
    lines = [header.rstrip(), cells.rstrip(), f"* {sequence} sequence",
             f"vvdd vdd 0 {pwl(supply)}", "vref vref 0 0.9"]
    if sequence == "ibias_late":
        # A leakage of 1 nA before IBIAS is switched on gives the bias nodes an operating point;
        # with none, runs stopped with 'timestep too small' where the pin's diode began to conduct.
        # IBIAS rises over IBIAS_EDGE_NS, as a bias block's output does; with a 10 ns edge, runs
        # stopped so where the regulator started.
        lines.append(f"ibias 0 ibias pwl(0 {IBIAS_LEAK_A:g} {IBIAS_AT_NS:g}n {IBIAS_LEAK_A:g} "
                     f"{IBIAS_AT_NS + IBIAS_EDGE_NS:g}n 2u)")
    else:
        lines.append("ibias 0 ibias 2u")
    spacing = CLOCK_NS[sequence]
    clock = " ".join(f"{index * spacing:g}n {index % 2}m" for index in range(int(LIMIT_NS[sequence] / spacing) + 1))
    lines += ["cibias ibias 0 1p", f"vclock clock 0 pwl({clock})", "rclock clock 0 1k",
              "xdut vdd 0 vout vout vref ibias en count3 count2 count1 count0 odometer",
              *(f"rcount{bit} count{bit} 0 1meg" for bit in range(4)),
              "iload vout 0 0"]

    # EN tied to VDD through the ramp, or a pulse of its own
    if sequence == "ramp":
        lines.append("ben en 0 v = v(vdd)")
        # push the latches high while VDD is below FORCE_BELOW_V, in each rise from low supply
        force = [(0.0, 1.0)]
        lows = [0.0] + ([BROWNOUT_AT_NS + BROWNOUT_FALL_NS] if brownout else [])
        for low, ends in zip(lows, rising_through(supply, FORCE_BELOW_V)):
            force += ([(low - 1.0, 0.0)] if low > 0 else []) + [(low, 1.0), (ends, 1.0), (ends + 1.0, 0.0)]
        lines += [".global force", f"vforce force 0 {pwl(sorted(set(force)))}"]
    elif pulsed:
        # Latches of START's time high (since) and of the time since it reached
        # PULSE_AFTER_START_NS (pulse); EN is low while pulse is below PULSE_NS, with edges of
        # EDGE_NS. Neither latch holds itself, so their operating point is 0 V.
        begins, length, edge = PULSE_AFTER_START_NS * 1e-3, PULSE_NS * 1e-3, EDGE_NS * 1e-3
        lines += [f"venup enup 0 pwl(0 0 {EN_AT_NS:g}n 0 {EN_AT_NS + EDGE_NS:g}n {vdd:g})",
                  f"bsince 0 since i = {LATCH_A:g} * 0.5 * (1 + tanh((v(xdut.start) - {half:g}) / 0.05))",
                  f"csince since 0 {LATCH_F:g}",
                  f"bpulse 0 pulse i = {LATCH_A:g} * 0.5 * (1 + tanh((v(since) - {begins:g}) / {edge:g}))",
                  f"cpulse pulse 0 {LATCH_F:g}",
                  f"ben en 0 v = v(enup) * (1 - 0.25 * (1 + tanh((v(since) - {begins:g}) / {edge:g}))"
                  f" * (1 + tanh(({length:g} - v(pulse)) / {edge:g})))"]
    else:
        lines.append(f"ven en 0 pwl(0 0 {EN_AT_NS:g}n 0 {EN_AT_NS + EDGE_NS:g}n {vdd:g})")

    # Latches that charge at 1 V/us while their condition holds, so that their voltage in mV is
    # the time in ns it has held: DONE after the first and after the second push on the latches
    # has ended, GOOD before and after the brown-out, and RESET in the brown-out.
    pushed = rising_through(supply, FORCE_BELOW_V) if sequence == "ramp" else []
    first_after = pushed[0] + 100.0 if pushed else 0.0
    second_after = pushed[-1] + 100.0 if brownout else LIMIT_NS[sequence]
    brownout_at = BROWNOUT_AT_NS if brownout else LIMIT_NS[sequence]
    latches = {
        "first": (f"v(xdut.done) - {half:g}", first_after, LIMIT_NS[sequence]),
        "second": (f"v(xdut.done) - {half:g}", second_after, LIMIT_NS[sequence]),
        "good": (f"v(xdut.good) - {half:g}", 0.0, brownout_at),
        "again": (f"v(xdut.good) - {half:g}", second_after, LIMIT_NS[sequence]),
        "reset": ("v(xdut.reset) - 1", brownout_at, LIMIT_NS[sequence]),
    }
    for name, (level, begins, ends) in latches.items():
        window = f"(time > {begins * 1e-9:g} ? 1 : 0)" if begins > 0 else "1"
        lines += [f"b{name} 0 {name} i = {LATCH_A:g} * 0.5 * (1 + tanh(({level}) / 0.05)) * {window}"
                  + (f" * (time < {ends * 1e-9:g} ? 1 : 0)" if ends < LIMIT_NS[sequence] else ""),
                  f"c{name} {name} 0 {LATCH_F:g}"]

    # Coarse steps while nothing switches, fine steps through each change of GOOD and from the
    # end of the timer's run until the count is read. In the power-up and the brown-out the fine steps
    # start at fixed supplies ahead of the trip (marks), because a coarse step across the rise of
    # GOOD, the entry into measurement or the timer's edge made runs stop with 'timestep too
    # small'. The power-up starts from every node at 0 V.
    read = f"{(READ_NS + 1) * 1e-3:g}"
    window = f"{WINDOW_NS * 1e-3:g}"
    timer = f"v(xdut.tcap) < {half + TIMER_GUARD_V:g}"
    coarse, fine = ["set nostepsizelimit"], ["unset nostepsizelimit"]
    start = f"tran {STEP_NS:g}n {LIMIT_NS[sequence]:g}n" + (" uic" if sequence == "ramp" else "")
    if sequence == "ramp":
        marks = [rising_through(supply, MARK_RISING_V)[0]]
        if brownout:
            marks += [falling_through(supply, MARK_FALLING_V)[0], rising_through(supply, MARK_RISING_V)[-1]]
        lines.append("vmark mark 0 pwl(0 0 " + " ".join(f"{at:g}n {index} {at + 1:g}n {index + 1}"
                                                      for index, at in enumerate(marks)) + ")")
        phases = [(coarse, "v(mark) > 0.5"), (fine, f"v(good) > {window}"),
                  (coarse, timer), (fine, f"v(first) > {read}")]
        if brownout:
            phases += [(coarse, "v(mark) > 1.5"), (fine, f"v(reset) > {window}"),
                       (coarse, "v(mark) > 2.5"), (fine, f"v(again) > {window}"),
                       (coarse, timer), (fine, f"v(second) > {read}")]
    elif pulsed:
        # fine from the timer's end through START, the pulse and 80 ns after EN returns, coarse
        # while the timer runs again
        back = PULSE_NS * 1e-3 + 0.08
        phases = [(coarse, f"v(xdut.good) > {half:g}"), (fine, f"v(good) > {window}"),
                  (coarse, timer), (fine, f"v(pulse) > {back:g}"), (coarse, timer), (fine, f"v(first) > {read}")]
    else:
        phases = [(coarse, f"v(xdut.good) > {half:g}"), (fine, f"v(good) > {window}"),
                  (coarse, timer), (fine, f"v(first) > {read}")]
    steps = []
    for index, (setting, condition) in enumerate(phases):
        steps += setting + ([] if index == 0 else ["delete all"]) + [f"stop when {condition}", start if index == 0 else "resume"]
    # with IBIAS off the pass gate sits at VDD
    if sequence == "ibias_late":
        biased = ("gate", "sgate", "n1", "sdrain", "fb", "tail")
        lines += [f".nodeset v(vout)=0 v(ibias)=0 v(xdut.gate)={vdd:g} v(xdut.sgate)={vdd:g}",
                  *(line for line in guesses.splitlines() if not any(f"v(xdut.{name})=" in line for name in biased))]
    lines += [f".option {OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames", *steps,
              f"wrdata waves.txt {' '.join(SIGNALS.values())}", ".endc", ".end", ""]
    return "\n".join(lines)


def at_level(time: list, values: list, at: float) -> float:
    return bench.value_at(time, values, at)


def count_at(waves: dict, at: float, vdd: float) -> int:
    return bench.count_read(waves, at, vdd)


def rise(waves, key, level, what, after=float("-inf")) -> float:
    return bench.first(waves["time"], waves[key], level, True, what, after)


def fall(waves, key, level, what, after=float("-inf")) -> float:
    return bench.first(waves["time"], waves[key], level, False, what, after)


def measurement(waves: dict, vdd: float, after: float) -> dict:
    """START, DONE and the count of the first measurement after a time"""
    half = vdd / 2
    t_start = rise(waves, "start", half, "START", after)
    t_done = rise(waves, "done", half, "DONE", t_start)
    return {"start": t_start, "done": t_done, "count": count_at(waves, t_done + READ_NS * 1e-9, vdd)}


def good_edges(waves: dict, rising: bool, after: float = float("-inf")) -> float:
    """First time after a time at which GOOD crosses half of the VDD of the moment, with VDD above LIVE_V"""
    time = waves["time"]
    margin = [good - supply / 2 if supply > LIVE_V else -supply / 2
              for good, supply in zip(waves["good"], waves["vdd"])]
    return bench.first(time, margin, 0.0, rising, "GOOD", after)


def ramp(waves: dict, vdd: float, aged: bool) -> dict:
    """The count after the power-up and the power-good trip; aged, the rest after DONE with EN held,
    and the trip and count of the brown-out"""
    time, half = waves["time"], vdd / 2
    t_good = good_edges(waves, True)
    first = measurement(waves, vdd, t_good)
    figures = {"count": first["count"], "trip_rising_v": at_level(time, waves["vdd"], t_good),
               "start_after_good_ns": (first["start"] - t_good) * 1e9}

    # no START at all before GOOD
    early = bench.crossings(time, waves["start"], half, True, 0.0)
    if early and early[0] < t_good:
        figures["start_after_good_ns"] = (early[0] - t_good) * 1e9
    if not aged:
        return figures

    # EN held high after DONE: the count stays, and the reference segment returns to rest
    t_done = first["done"]
    held_at = t_done + HOLD_NS * 1e-9
    if held_at > BROWNOUT_AT_NS * 1e-9:
        raise BenchError(f"DONE at {t_done * 1e9:.0f} ns leaves no {HOLD_NS:g} ns of EN held before the brown-out")
    figures["count_held_change"] = abs(count_at(waves, held_at, vdd) - first["count"])
    gate_source = [supply - gate for supply, gate in zip(waves["vdd"], waves["rsgate"])]
    settles = bench.crossings(time, gate_source, REST_VGS, False, t_done)
    settles = [at for at in settles if at <= held_at]
    # a segment still busy at the end of the hold reports the whole hold
    if bench.value_at(time, gate_source, held_at) > REST_VGS:
        settles = [held_at]
    figures["rest_after_done_us"] = ((settles[-1] - t_done) if settles else 0.0) * 1e6

    # the brown-out: a new measurement once GOOD returns
    t_low = good_edges(waves, False, held_at)
    figures["trip_falling_v"] = at_level(time, waves["vdd"], t_low)
    t_back = good_edges(waves, True, t_low)
    second = measurement(waves, vdd, t_back)
    figures["count_after_brownout"] = second["count"]
    # a new measurement: the counter was clear between the brown-out and the new START
    figures["cleared_before_restart"] = int(count_at(waves, t_back, vdd) == 0)
    return figures


def en_pulse(waves: dict, vdd: float, t_start: float, full_ns: float) -> dict:
    """The count after an EN low pulse during a measurement that started at t_start, and START after
    EN returns as a share of the timer's full delay from EN"""
    half = vdd / 2
    if not full_ns > 0:
        raise BenchError(f"the timer's full delay from EN is {full_ns:g} ns, not a positive time")
    t_pulse = fall(waves, "en", half, "EN", t_start)
    done_before = bench.crossings(waves["time"], waves["done"], half, True, t_start)
    if done_before and done_before[0] < t_pulse:
        raise BenchError(f"EN fell {(t_pulse - done_before[0]) * 1e9:.1f} ns after DONE, not during a measurement")
    t_back = rise(waves, "en", half, "EN", t_pulse)
    second = measurement(waves, vdd, t_back)
    return {"count": second["count"], "restart_ns": (second["start"] - t_back) * 1e9,
            "restart_share": (second["start"] - t_back) * 1e9 / full_ns}


def ibias_late(waves: dict, vdd: float, settled: dict, pulsed: bool) -> dict:
    """START against IBIAS and VOUT, the chain supplies at START against their settled values, and the
    count; pulsed, the count after the EN pulse and START after EN returns"""
    time = waves["time"]
    first = measurement(waves, vdd, 0.0)
    t_start = first["start"]
    figures = {"count": first["count"], "start_after_ibias_ns": (t_start - IBIAS_AT_NS * 1e-9) * 1e9,
               "vout_at_start_v": at_level(time, waves["vout"], t_start)}
    for key in ("css", "csr"):
        figures[f"{key}_at_start_v"] = at_level(time, waves[key], t_start)
        figures[f"{key}_start_mv"] = (figures[f"{key}_at_start_v"] - settled[f"{key}_v"]) * 1e3
    if pulsed:
        figures.update(en_pulse(waves, vdd, t_start, settled["start_ns"]))
    return figures


NAMES = {
    "ramp": ["count", "trip_rising_v", "start_after_good_ns"],
    "ramp_aged": ["count_held_change", "rest_after_done_us", "trip_falling_v", "count_after_brownout",
                  "cleared_before_restart"],
    "ibias_late": ["count", "start_after_ibias_ns", "vout_at_start_v", "css_at_start_v", "csr_at_start_v",
                   "css_start_mv", "csr_start_mv"],
    "ibias_late_fresh": ["restart_ns", "restart_share"],
}


def main(argv: list) -> int:
    if len(argv) != 2 or argv[1] not in LIMIT_NS:
        print(f"usage: sequence.py {'|'.join(LIMIT_NS)}", file=sys.stderr)
        return 2
    sequence = argv[1]
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    shift = float(os.environ.get("SIGNOFF_VTH_SHIFT", "0"))

    views = Path(os.environ.get("HATCHMETER_DESIGN", ROOT / "build" / "odometer"))
    design = load_design(views)
    guesses = (views / "odometer.xdut.nodeset").read_text()

    # The hold and the brown-out follow the power-up on a die with a count to lose, and the EN
    # pulse goes into the fresh IBIAS-late run.
    aged = shift > 0
    extra = {("ramp", True): ", EN held and a brown-out", ("ibias_late", False): ", an EN pulse"}.get((sequence, aged), "")
    print(f"sequence bench: {sequence}{extra}, {corner}, {vdd:g} V, shift {shift * 1e3:g} mV", file=sys.stderr, flush=True)
    try:
        if shift > 0:
            cells = aging.age(cells, design, shift).text
        if sequence == "ramp":
            cells = forced_cells(cells)
        settled = None
        if sequence == "ibias_late":
            settled = design.get("control", {}).get("corners", {}).get(corner)
            wanted = ["css_v", "csr_v"] + ([] if aged else ["start_ns"])
            if settled is None or any(key not in settled for key in wanted):
                raise BenchError(f"design.json has no {', '.join(wanted)} of size()'s replica for {corner}")
        run_with_retry(ngspice.execute, deck(sequence, header, cells, guesses, vdd, aged), folder, f"{sequence}.sp",
                       lambda text: print(f"sequence bench: {text}", file=sys.stderr, flush=True))
        waves = bench.read_waves(folder / "waves.txt", SIGNALS)
        if sequence == "ramp":
            figures = ramp(waves, vdd, aged)
        else:
            figures = ibias_late(waves, vdd, settled, not aged)
    except (ngspice.NgspiceError, BenchError, aging.AgingError) as error:
        print(f"sequence bench: {error}", file=sys.stderr)
        return 1

    names = NAMES[sequence] + NAMES.get(f"{sequence}_{'aged' if aged else 'fresh'}", [])
    missing = [name for name in names if name not in figures]
    if missing:
        print(f"sequence bench: no figure {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {figures[name]:.6g}")

    # CPU time of the ngspice run
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime
    print(f"sequence bench: {cpu:.1f} s CPU, {time.monotonic() - wall:.1f} s wall", file=sys.stderr)
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
