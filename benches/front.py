"""Front-end bench: both chains launched from EN"""

# Run by signoff as a command bench for the cell odometer, from the project's root.
# It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, and prints
# its figures as 'name = number'.

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hatchmeter import aging, ngspice  # noqa: E402
from hatchmeter.benches import TRANSIENT_OPTIONS, TRANSIENT_STEP_NS  # noqa: E402
from hatchmeter.design import load_design  # noqa: E402

EN_AT_NS = 5.0
STOP_NS = 1000.0


def deck(header: str, cells: str, guesses: str, vdd: float, iload: float, timed_pulse: bool) -> str:
    """One transient from EN, stopped once DONE has risen"""
    half = vdd / 2
    lines = [
        header.rstrip(),
        cells.rstrip(),
        "* front-end bench",
        f"vvdd vdd 0 {vdd:g}",
        "vref vref 0 0.9",
        "ibias 0 ibias 2u",
        f"ven en 0 pwl(0 0 {EN_AT_NS:g}n 0 {EN_AT_NS + 0.2:g}n {vdd:g})",
        "xdut vdd 0 vout vout vref ibias en count3 count2 count1 count0 odometer",
        *(f"rcount{bit} count{bit} 0 1meg" for bit in range(4)),
        f"iload vout 0 {iload:g}",
        ".nodeset v(vout)=1.2 v(ibias)=0.75",
        guesses.rstrip(),
        # A large shunt on every node keeps the unpowered chains from a singular first operating point.
        f".option {TRANSIENT_OPTIONS}",
        ".control",
        # DONE ends the measurement and clears OS and OR, so every figure is taken before it
        f"stop when v(xdut.done) > {0.9 * vdd:g}",
        f"tran {TRANSIENT_STEP_NS:g}n {STOP_NS:g}n",
        f"meas tran t_start when v(xdut.start)={half:g} rise=1",
        f"meas tran t_stressed when v(xdut.os)={half:g} rise=1",
        f"meas tran t_reference when v(xdut.or)={half:g} rise=1",
        "meas tran css_start find v(xdut.css) at=t_start",
        "meas tran csr_start find v(xdut.csr) at=t_start",
        "let supply_mv = (css_start - csr_start) * 1e3",
        "echo supply_mv = $&supply_mv",
        "let dt_ps = (t_stressed - t_reference) * 1e12",
        "let chain_ns = (t_reference - t_start) * 1e9",
        "echo dt_ps = $&dt_ps",
        "echo chain_ns = $&chain_ns",
    ]
    if timed_pulse:
        lines += [
            f"meas tran t_xor when v(xdut.xor)={half:g} rise=1",
            f"meas tran t_delayed when v(xdut.ld)={half:g} rise=1",
            f"meas tran t_pulse when v(xdut.pulse)={half:g} rise=1",
            f"meas tran t_pulse_end when v(xdut.pulse)={half:g} fall=1",
            "let thr_ps = (t_delayed - t_xor) * 1e12",
            "let pulse_ps = (t_pulse_end - t_pulse) * 1e12",
            "echo thr_ps = $&thr_ps",
            "echo pulse_ps = $&pulse_ps",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(text: str, folder: Path, label: str) -> dict:
    """One transient; a run that stops in ngspice fails"""
    return ngspice.run(text, folder / label, timeout_s=3600.0, name=f"front_{label}.sp")


def figures_of(run_figures: dict, names: tuple, label: str) -> dict:
    """The figures of one run, all of those named or an error that names the missing ones"""
    missing = [name for name in names if name not in run_figures]
    if missing:
        raise SystemExit(f"front bench: the {label} run printed no {', '.join(missing)}")
    return run_figures


def main() -> int:
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    shift = float(os.environ.get("SIGNOFF_VTH_SHIFT", "0"))
    iload = float(os.environ.get("SIGNOFF_ILOAD", "0"))
    # the built design, or another folder that holds design.json and the operating-point guesses
    views = Path(os.environ.get("HATCHMETER_DESIGN", ROOT / "build" / "odometer"))
    design = load_design(views)
    guesses = (views / "odometer.xdut.nodeset").read_text()
    front = design["front"]
    key = f"{corner}_{vdd:g}"
    if key not in front["corners"]:
        raise SystemExit(f"front bench: design.json has no count-design figures for {corner} at {vdd:g} V")
    model = front["corners"][key]
    ring = design["back"].get("corners", {}).get(key)
    if ring is None or "t_first_ps" not in ring:
        raise SystemExit(f"front bench: design.json has no t_first of the back end for {corner} at {vdd:g} V")

    # fresh run, and an aged one where a shift is asked for
    runs = {}
    for label, value in [("fresh", 0.0)] + ([("aged", shift)] if shift > 0 else []):
        aged = aging.age(cells, design, value).text
        print(f"front bench: {corner}, {vdd:g} V, {iload * 1e3:g} mA, shift {value * 1e3:g} mV", file=sys.stderr, flush=True)
        runs[label] = run(deck(header, aged, guesses, vdd, iload, timed_pulse=value > 0), folder, label)

    # figures of the fresh run
    fresh = figures_of(runs["fresh"], ("chain_ns", "supply_mv", "dt_ps"), "fresh")
    print(f"chain_ns = {fresh['chain_ns']:.6g}")
    print(f"supply_mv = {fresh['supply_mv']:.6g}")
    if shift == 0:
        print(f"dt_ns = {fresh['dt_ps'] / 1000:.6g}")
        print(f"dt_share = {fresh['dt_ps'] / model['t_thr_ps']:.6g}")
        print(f"systematic_share = {abs(fresh['dt_ps']) / model['t_thr_ps']:.6g}")
    else:
        aged = figures_of(runs["aged"], ("dt_ps", "thr_ps", "pulse_ps"), "aged")
        slope = (aged["dt_ps"] - fresh["dt_ps"]) / (shift * 1000)
        print(f"dt_ns = {aged['dt_ps'] / 1000:.6g}")
        print(f"dt0_ns = {fresh['dt_ps'] / 1000:.6g}")
        print(f"s_ps_per_mv = {slope:.6g}")
        print(f"t_thr_ns = {aged['thr_ps'] / 1000:.6g}")
        print(f"pulse_ns = {aged['pulse_ps'] / 1000:.6g}")
        margin = 40 * slope - 1.645 * model["sigma_ps"] - aged["thr_ps"] - ring["t_first_ps"]
        print(f"margin_ns = {margin / 1000:.6g}")

    # CPU time of the ngspice runs
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime
    print(f"front bench: {len(runs)} runs, {cpu:.1f} s CPU, {time.monotonic() - wall:.1f} s wall", file=sys.stderr)
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
