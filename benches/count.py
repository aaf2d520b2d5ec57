"""Count bench: one measurement from EN low"""

# Run by signoff as a command bench for the cell odometer, from the project's root.
# It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, and prints
# its figures as 'name = number'.

import math
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hatchmeter import aging, count_model, ngspice  # noqa: E402
from hatchmeter.benches import TRANSIENT_OPTIONS as OPTIONS, TRANSIENT_STEP_NS as STEP_NS, run_with_retry  # noqa: E402
from hatchmeter.design import load_design  # noqa: E402

# stimulus, in ns
EN_AT_NS = 5.0
EN_EDGE_NS = 0.2
SETTLE_NS = 10.0
HOLD_NS = 20.0
RECOVERY_NS = 400.0
QUIET_NS = 50.0
LIMIT_NS = 1500.0
KICK_WINDOW_NS = 50.0
CLOCK_NS = 20.0
FINE_BEFORE_START_NS = 40.0

VOUT_NOMINAL = 1.2
VOUT_BAND = 0.03
# The latches charge at 1 V/us, so that their voltage in mV is the time in ns since they started.
LATCH_A = 1e-6
LATCH_F = 1e-12

SIGNALS = {
    "en": "v(en)", "start": "v(xdut.start)", "os": "v(xdut.os)", "or": "v(xdut.or)", "xor": "v(xdut.xor)",
    "ld": "v(xdut.ld)", "pulse": "v(xdut.pulse)", "re": "v(xdut.re)", "ck": "v(xdut.ck)", "done": "v(xdut.done)",
    "count0": "v(count0)", "count1": "v(count1)", "count2": "v(count2)", "count3": "v(count3)",
    "vout": "v(vout)", "ibias": "v(ibias)",
}


class BenchError(RuntimeError):
    pass


def deck(header: str, cells: str, guesses: str, vdd: float, iload: float | None, start_ns: float) -> str:
    """One measurement from EN low; with a load given, EN falls HOLD_NS after DONE and the run goes on"""
    goes_on = iload is not None
    half = vdd / 2
    lines = [
        header.rstrip(),
        cells.rstrip(),
        "* count bench",
        f"vvdd vdd 0 {vdd:g}",
        "vref vref 0 0.9",
        # the chip's bias line: an ideal 2 uA into the pin, with 1 pF to VSS
        "ibias 0 ibias 2u",
        "cibias ibias 0 1p",
        "xdut vdd 0 vout vout vref ibias en count3 count2 count1 count0 odometer",
        *(f"rcount{bit} count{bit} 0 1meg" for bit in range(4)),
        f"iload vout 0 {iload or 0.0:g}",
        # a latch that starts to charge when DONE is first set and holds its charge after
        f"blat 0 lat i = {LATCH_A:g} * 0.5 * (1 + tanh((v(xdut.done) - {half:g}) / 0.05))",
        f"clat lat 0 {LATCH_F:g}",
        f"venup enup 0 pwl(0 0 {EN_AT_NS:g}n 0 {EN_AT_NS + EN_EDGE_NS:g}n {vdd:g})",
    ]
    if goes_on:
        hold = HOLD_NS * 1e-3
        lines += [
            f"ben en 0 v = v(enup) * 0.5 * (1 - tanh((v(lat) - {hold:g}) / 0.002))",
            # a second latch that times the run after EN has fallen
            f"bfall 0 fall i = {LATCH_A:g} * 0.5 * (1 + tanh((v(lat) - {hold:g}) / 0.002))",
            f"cfall fall 0 {LATCH_F:g}",
        ]
        # fine steps until the back end has settled after EN falls, then coarse steps through
        # the recovery
        ending = [f"stop when v(fall) > {QUIET_NS * 1e-3:g}", "resume", "set nostepsizelimit", "delete all",
                  f"stop when v(fall) > {RECOVERY_NS * 1e-3:g}", "resume"]
    else:
        lines.append("ben en 0 v = v(enup)")
        ending = [f"stop when v(lat) > {(SETTLE_NS + 1) * 1e-3:g}", "resume"]

    # Fine steps through EN and the start of the settling timer, coarse steps while the timer
    # runs, and fine steps again from FINE_BEFORE_START_NS before START is due by size()'s replica;
    # ngspice reads nostepsizelimit again at each resume. A coarse step across the entry into
    # measurement or the timer's edge made runs stop with 'timestep too small', and so did a return
    # to fine steps at a stop on TCAP, so the return is at a fixed time, where a breakpoint lies.
    # Breakpoints every CLOCK_NS bound the coarse step.
    clock = " ".join(f"{index * CLOCK_NS:g}n {index % 2}m" for index in range(int(LIMIT_NS / CLOCK_NS) + 1))
    mark = EN_AT_NS + start_ns - FINE_BEFORE_START_NS
    lines += [f"vclock clock 0 pwl({clock})", "rclock clock 0 1k",
              f"vmark mark 0 pwl(0 0 {mark:g}n 0 {mark + 0.1:g}n 1)"]
    steps = [f"stop when v(xdut.trun) > {half:g}", f"tran {STEP_NS:g}n {LIMIT_NS:g}n",
             "set nostepsizelimit", "delete all", "stop when v(mark) > 0.5", "resume",
             "unset nostepsizelimit", "delete all", *ending]
    lines += [
        ".nodeset v(vout)=1.2 v(ibias)=0.75",
        guesses.rstrip(),
        # A large shunt on every node keeps the unpowered chains from a singular first operating point.
        f".option {OPTIONS}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *steps,
        f"wrdata waves.txt {' '.join(SIGNALS.values())}",
        f"echo half = {half:g}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_waves(path: Path, signals: dict = SIGNALS) -> dict:
    """Columns of a wrdata file with one time scale and a header of vector names"""
    try:
        text = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no waveform file {path} ({error.strerror})") from error
    if len(text) < 3:
        raise BenchError(f"{path}: no waveform data")
    names = text[0].split()
    wanted = ["time", *signals.values()]
    if names != wanted:
        raise BenchError(f"{path}: columns {' '.join(names)}, expected {' '.join(wanted)}")
    columns = {key: [] for key in ["time", *signals]}
    keys = list(columns)
    for number, line in enumerate(text[1:], start=2):
        fields = line.split()
        if len(fields) != len(keys):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(keys)}")
        try:
            values = [float(field) for field in fields]
            if not all(map(math.isfinite, values)):
                raise ValueError
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        for key, value in zip(keys, values):
            columns[key].append(value)
    return columns


def crossings(time: list, values: list, level: float, rising: bool, after: float = float("-inf")) -> list:
    """Times at which values cross level in one sense, by linear interpolation"""
    found = []
    for index in range(1, len(time)):
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed and time[index] > after:
            at = time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (now - before)
            if at > after:
                found.append(at)
    return found


def first(time, values, level, rising, what, after=float("-inf")) -> float:
    found = crossings(time, values, level, rising, after)
    if not found:
        raise BenchError(f"{what} never {'rose' if rising else 'fell'} through {level:g} V")
    return found[0]


def value_at(time: list, values: list, at: float) -> float:
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"no waveform at {at * 1e9:.3f} ns, which ends at {time[-1] * 1e9:.3f} ns")
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (at - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def count_read(waves: dict, at: float, vdd: float) -> int:
    """COUNT[3:0] at a time; a bit between 20 % and 80 % of VDD is no count"""
    count = 0
    for bit in range(4):
        level = value_at(waves["time"], waves[f"count{bit}"], at)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"COUNT[{bit}] is {level:.3f} V at {at * 1e9:.3f} ns, neither low nor high")
        count += (level >= 0.8 * vdd) << bit
    return count


def analyse(waves: dict, vdd: float, model: dict, goes_on: bool) -> dict:
    """Every figure of one run from its waveforms; model holds size()'s t_thr_ps, t_first_ps and t_ro_ps"""
    time = waves["time"]
    half = vdd / 2
    t_en = first(time, waves["en"], half, True, "EN")
    t_start = first(time, waves["start"], half, True, "START", t_en)
    t_stressed = first(time, waves["os"], half, True, "OS", t_start)
    t_reference = first(time, waves["or"], half, True, "OR", t_start)
    t_done = first(time, waves["done"], half, True, "DONE", t_start)
    t_read = t_done + SETTLE_NS * 1e-9
    count = count_read(waves, t_read, vdd)
    figures = {"count": count, "is_zero": int(count == 0), "is_nonzero": int(count >= 1)}

    # t_thr, t_first and T_RO of this run where it shows them, else size()'s
    sources = {}
    t_xor = crossings(time, waves["xor"], half, True, t_start)
    t_delayed = crossings(time, waves["ld"], half, True, t_xor[0]) if t_xor else []
    if t_delayed and t_delayed[0] < t_done:
        t_thr, sources["t_thr"] = t_delayed[0] - t_xor[0], "run"
    else:
        t_thr, sources["t_thr"] = model["t_thr_ps"] * 1e-12, "size()"
    enabled = crossings(time, waves["re"], half, True, t_start)
    edges = []
    if enabled:
        ended = crossings(time, waves["re"], half, False, enabled[0])
        last = ended[0] if ended else t_read
        edges = [edge for edge in crossings(time, waves["ck"], half, True, enabled[0]) if edge <= last]
    if edges:
        t_first, sources["t_first"] = edges[0] - enabled[0], "run"
    else:
        t_first, sources["t_first"] = model["t_first_ps"] * 1e-12, "size()"
    if len(edges) >= 2:
        t_ro, sources["t_ro"] = (edges[-1] - edges[0]) / (len(edges) - 1), "run"
    else:
        t_ro, sources["t_ro"] = model["t_ro_ps"] * 1e-12, "size()"

    # the count model on this run's own arrivals
    predicted = count_model.count(t_stressed * 1e9, t_reference * 1e9, t_thr * 1e9, t_first * 1e9, t_ro * 1e9)
    dt = t_stressed - t_reference
    figures.update({
        "model_count": predicted,
        "model_error": abs(predicted - count),
        "dt_ns": dt * 1e9,
        "dt_share": dt / (model["t_thr_ps"] * 1e-12),
        "t_thr_ns": t_thr * 1e9,
        "t_first_ns": t_first * 1e9,
        "t_ro_ns": t_ro * 1e9,
        "chain_ns": (t_reference - t_start) * 1e9,
    })

    # the width of the shrunk pulse, 0 where there is none
    pulses = crossings(time, waves["pulse"], half, True, t_start)
    figures["pulse_ns"] = 0.0
    if pulses:
        figures["pulse_ns"] = (first(time, waves["pulse"], half, False, "PULSE", pulses[0]) - pulses[0]) * 1e9

    # the count is settled at DONE or at the last change of a bit before it is read
    changes = [t_done]
    for bit in range(4):
        for rising in (True, False):
            changes += [edge for edge in crossings(time, waves[f"count{bit}"], half, rising, t_en) if edge <= t_read]
    figures["en_to_count_us"] = (max(changes) - t_en) * 1e6

    # IBIAS within KICK_WINDOW_NS of each edge of EN, START and DONE, against its value before EN
    settled = value_at(time, waves["ibias"], t_en - 1e-9)
    edges_at = [t_en, t_start, t_done]
    if goes_on:
        edges_at.append(first(time, waves["en"], half, False, "EN", t_done))
    kick = 0.0
    for edge in edges_at:
        window = [value for at, value in zip(time, waves["ibias"]) if edge <= at <= edge + KICK_WINDOW_NS * 1e-9]
        kick = max([kick] + [abs(value - settled) for value in window])
    figures["ibias_kick_mv"] = kick * 1e3

    if goes_on:
        figures.update(after_en(waves, vdd, t_en, t_done))
    return figures, sources


def after_en(waves: dict, vdd: float, t_en: float, t_done: float) -> dict:
    """recovery_us, vout_step_mv and the lowest and highest VOUT of a run that went on past EN falling"""
    time, vout = waves["time"], waves["vout"]
    t_fall = first(time, waves["en"], vdd / 2, False, "EN", t_done)
    band = VOUT_NOMINAL * VOUT_BAND
    outside = [index for index, (at, value) in enumerate(zip(time, vout))
               if at >= t_fall and abs(value - VOUT_NOMINAL) > band]
    if outside and outside[-1] == len(time) - 1:
        raise BenchError(f"no recovery_us: VOUT is still outside {VOUT_NOMINAL:g} V +- {band * 1e3:g} mV when the run ends")
    recovery = 0.0
    if outside:
        # the time steps are coarse after EN falls, so the return into the band is interpolated
        last = outside[-1]
        out, back = abs(vout[last] - VOUT_NOMINAL) - band, abs(vout[last + 1] - VOUT_NOMINAL) - band
        share = out / (out - back)
        recovery = time[last] + share * (time[last + 1] - time[last]) - t_fall
    before = value_at(time, vout, t_en)
    step = max(abs(value - before) for value in vout)
    return {"recovery_us": recovery * 1e6, "vout_step_mv": step * 1e3, "vout_low_v": min(vout), "vout_high_v": max(vout)}


def main() -> int:
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    shift = float(os.environ.get("SIGNOFF_VTH_SHIFT", "0"))
    load = os.environ.get("SIGNOFF_ILOAD")
    iload = float(load) if load is not None else None

    # the built design, or another folder that holds design.json and the operating-point guesses
    views = Path(os.environ.get("HATCHMETER_DESIGN", ROOT / "build" / "odometer"))
    design = load_design(views)
    guesses = (views / "odometer.xdut.nodeset").read_text()
    key = f"{corner}_{vdd:g}"
    if key not in design["back"]["corners"] or key not in design["front"]["corners"]:
        raise SystemExit(f"count bench: design.json has no count-design figures for {corner} at {vdd:g} V")
    model = {"t_thr_ps": design["front"]["corners"][key]["t_thr_ps"], **design["back"]["corners"][key]}
    # the replica's delay from EN to TIMER at 3.0 V, which is shortest there
    start_ns = design.get("control", {}).get("corners", {}).get(corner, {}).get("start_ns")
    if not isinstance(start_ns, (int, float)) or not start_ns > FINE_BEFORE_START_NS:
        raise SystemExit(f"count bench: design.json has no delay from EN to TIMER for {corner} above "
                         f"{FINE_BEFORE_START_NS:g} ns")

    # a fresh run has no aging source
    if shift > 0:
        cells = aging.age(cells, design, shift).text
    load_text = "no load, EN held" if iload is None else f"{iload * 1e3:g} mA, EN falls {HOLD_NS:g} ns after DONE"
    print(f"count bench: {corner}, {vdd:g} V, shift {shift * 1e3:g} mV, {load_text}", file=sys.stderr, flush=True)
    try:
        run_with_retry(ngspice.execute, deck(header, cells, guesses, vdd, iload, start_ns), folder, "count.sp",
                       lambda text: print(f"count bench: {text}", file=sys.stderr, flush=True))
        figures, sources = analyse(read_waves(folder / "waves.txt"), vdd, model, iload is not None)
    except (ngspice.NgspiceError, BenchError) as error:
        print(f"count bench: {error}", file=sys.stderr)
        return 1

    names = ["count", "is_zero", "is_nonzero", "model_count", "model_error", "dt_share", "dt_ns", "t_thr_ns",
             "t_first_ns", "t_ro_ns", "chain_ns", "en_to_count_us", "ibias_kick_mv"]
    if shift == 0:
        figures["systematic_share"] = abs(figures["dt_share"])
        names.append("systematic_share")
    else:
        # S from this run's arrival difference alone, since a fresh die's is below 0.01 of t_thr,
        # and the aged margin with size()'s sigma and t_first and this run's t_thr
        figures["s_ps_per_mv"] = figures["dt_ns"] / shift
        sigma_ps = design["front"]["corners"][key].get("sigma_ps")
        if not isinstance(sigma_ps, (int, float)):
            print(f"count bench: design.json has no sigma_ps for {corner} at {vdd:g} V", file=sys.stderr)
            return 1
        figures["margin_ns"] = (40 * figures["s_ps_per_mv"] - 1.645 * sigma_ps - figures["t_thr_ns"] * 1000
                                - model["t_first_ps"]) / 1000
        names += ["pulse_ns", "s_ps_per_mv", "margin_ns"]
    if iload is not None:
        names += ["recovery_us", "vout_step_mv", "vout_low_v", "vout_high_v"]
    missing = [name for name in names if name not in figures]
    if missing:
        print(f"count bench: no figure {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    print("count bench: t_thr, t_first and T_RO from " + ", ".join(f"{key} {value}" for key, value in sources.items()),
          file=sys.stderr)

    # CPU time of the ngspice run
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime
    print(f"count bench: {cpu:.1f} s CPU, {time.monotonic() - wall:.1f} s wall", file=sys.stderr)
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
