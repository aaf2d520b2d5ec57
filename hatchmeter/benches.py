"""Bench decks at a corner"""

from __future__ import annotations

import re
from pathlib import Path

from . import kit, ngspice

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = (ROOT / "build" / "odometer" / "pass_pair.spice", ROOT / "build" / "odometer" / "odometer.spice")
RUNS = ROOT / "build" / "benches"

# step and options of the transients of the count, front and sequence benches
# (doc/count_design.rst, Time step of the count bench): a step of 0.5 ns moves S by 2.7 %, so
# 0.3 ns is the largest that holds it within 2 %, and Gear integration damps the counter's small
# nodes. With the measurement control, about one run in forty stopped with 'timestep too small'
# and trouble at IBIAS, a high-impedance node under some 30 gates, at edges of the measurement;
# a relative tolerance of 5e-4 in place of 1e-3 let every such run found finish.
TRANSIENT_STEP_NS = 0.3
TRANSIENT_OPTIONS = "rshunt=1e12 klu method=gear reltol=5e-4"
# A run that still stops with 'timestep too small' is run once more at half the tolerance; the
# bench says so on its error output.
RETRY_OPTIONS = "rshunt=1e12 klu method=gear reltol=2.5e-4"
RETRY_ON = "Timestep too small"


def run_with_retry(execute, deck: str, folder, name: str, say) -> None:
    """Run a transient deck; once more at RETRY_OPTIONS if ngspice stops with RETRY_ON"""
    try:
        execute(deck, folder, timeout_s=3600.0, name=name)
    except ngspice.NgspiceError as error:
        if RETRY_ON not in str(error) or f".option {TRANSIENT_OPTIONS}" not in deck:
            raise
        # signoff voids a run whose output shows an ngspice error, so the note names only the time
        where = re.search(r"time = ([-+0-9.e]+)", str(error))
        say(f"ngspice stopped on its time step at {where.group(1) if where else 'an unknown time'} s; "
            f"running it once more at {RETRY_OPTIONS}")
        execute(deck.replace(f".option {TRANSIENT_OPTIONS}", f".option {RETRY_OPTIONS}"), folder, timeout_s=3600.0,
                name=name)

# deck lines that belong to the corner, not to the bench
CORNER_LINES = re.compile(r"^\s*\.(lib|temp|option\s+seed)\b", re.I)


class BenchError(RuntimeError):
    pass


def corner(name: str) -> kit.Corner:
    if name not in kit.CORNERS:
        raise BenchError(f"unknown corner '{name}'; allowed: {', '.join(kit.CORNERS)}")
    return kit.CORNERS[name]


def model_lines(name: str, seed: int | None = None) -> list[str]:
    """Model sections of a corner; with a seed, their mismatch variants and the seed"""
    chosen = corner(name)
    models = kit.ngspice_models()
    suffix = "" if seed is None else "_mismatch"
    lines = [
        f".lib {models / kit.MOS_HV_LIB} {kit.MOS_HV_SECTIONS[chosen.process]}{suffix}",
        f".lib {models / 'cornerRES.lib'} res_{chosen.res}{suffix}",
        f".lib {models / 'cornerCAP.lib'} cap_{chosen.cap}{suffix}",
    ]
    return lines if seed is None else lines + [f".option seed={seed}"]


def runnable(deck: Path, corner_name: str = "tt", at: dict | None = None, netlists=SCHEMATIC, seed: int | None = None) -> str:
    """The deck with the corner's models, temperature and parameters, and the cells' netlists"""
    deck = Path(deck)
    chosen = corner(corner_name)
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the deck {deck} ({error.strerror})") from error
    if not lines or lines[0].lstrip().startswith("."):
        raise BenchError(f"{deck} has no title line")
    for line in lines[1:]:
        if CORNER_LINES.match(line):
            raise BenchError(f"{deck}: '{line.strip()}' belongs to the corner, not to the deck")
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise BenchError(f"no netlist {netlist}; run 'make odometer'")

    # the last .param wins, so the corner's values follow the deck's defaults
    # $ROOT/build/odometer names the netlists' folder, as signoff reads it from the project's root
    folder = str(Path(netlists[-1]).resolve().parent)
    body = [line.replace("$ROOT/build/odometer", folder) for line in lines[1:] if line.strip().lower() != ".end"]
    parameters = {"vdd": chosen.vdd, **(at or {})}
    return "\n".join([
        lines[0],
        *model_lines(corner_name, seed),
        # every node shunted as in signoff/odometer.toml, for the floating chains
        ".option rshunt=1e12",
        f".temp {chosen.temp:g}",
        *(f".include {Path(netlist).resolve()}" for netlist in netlists),
        *body,
        *(f".param {name}={value:g}" for name, value in parameters.items()),
        ".end",
        "",
    ])


def folder_for(deck: Path, corner_name: str, at: dict | None = None, seed: int | None = None) -> Path:
    point = "_".join([Path(deck).stem, corner_name, *(f"{name}={value:g}" for name, value in (at or {}).items())])
    return RUNS / (point if seed is None else f"{point}_seed{seed}")


def run(deck: Path, corner_name: str = "tt", at: dict | None = None, netlists=SCHEMATIC,
        folder: Path | None = None, timeout_s: float = 300.0, seed: int | None = None) -> dict:
    """Run a bench deck at a corner in a folder of its own; return its 'name = number' figures"""
    text = runnable(deck, corner_name, at, netlists, seed)
    folder = Path(folder) if folder else folder_for(deck, corner_name, at, seed)
    return ngspice.run(text, folder, timeout_s, name=Path(deck).name)
