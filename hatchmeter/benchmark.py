"""Timing of the gm/ID table sweep"""

from __future__ import annotations

import argparse
import datetime
import math
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice, tables

STRATEGIES = ("sweep", "length", "point")
LABELS = {
    "sweep": "Table sweep, one process",
    "length": "One process for each length",
    "point": "One process for each sweep point",
}
GOALS = {"point": 10.0, "length": 2.0}
CURRENT_TOLERANCE = 1e-3
REPEATS = 3
SUBSET_VGS = 8
SUBSET_VDS = 5
COMMAND = "make bench-tables"
DOC = Path("doc/benchmarks.rst")
OUT = Path("build/bench-tables")


class BenchmarkError(RuntimeError):
    """A benchmark run that cannot be timed or judged"""


@dataclass(frozen=True)
class Timing:
    cpu_s: float
    wall_s: float


@dataclass(frozen=True)
class Subset:
    l_index: int
    vsb_index: int
    points: tuple


def grid_points(kind: tables.Device) -> int:
    axes = tables.grid(kind)
    return len(axes["l"]) * len(axes["vsb"]) * len(axes["vds"]) * len(axes["vgs"])


def spread(count: int, size: int) -> list[int]:
    """count indices spread evenly over an axis of size values, both ends included"""
    if not 2 <= count <= size:
        raise BenchmarkError(f"cannot spread {count} points over an axis of {size}")
    return [round(index * (size - 1) / (count - 1)) for index in range(count)]


def point_subset(kind: tables.Device) -> Subset:
    """Points of the per-point strategy: the middle length, VSB = 0, VGS and VDS spread over their axes"""
    axes = tables.grid(kind)
    vgs_indices = spread(SUBSET_VGS, len(axes["vgs"]))
    vds_indices = spread(SUBSET_VDS, len(axes["vds"]))
    points = tuple((vgs, vds) for vds in vds_indices for vgs in vgs_indices)
    return Subset(len(axes["l"]) // 2, 0, points)


def scaled(timing: Timing, total: int, count: int) -> Timing:
    """A timing of count points scaled up to total points"""
    if not 0 < count <= total:
        raise BenchmarkError(f"cannot scale {count} points up to {total}")
    factor = total / count
    return Timing(timing.cpu_s * factor, timing.wall_s * factor)


def ratio(other_s: float, sweep_s: float) -> float:
    """How many times faster the table sweep is than another strategy"""
    if not (sweep_s > 0 and other_s > 0) or math.isinf(sweep_s) or math.isinf(other_s):
        raise BenchmarkError(f"cannot compare {other_s:g} s with {sweep_s:g} s")
    return other_s / sweep_s


def judge(medians: dict) -> dict:
    """Ratios against the table sweep and the goals, which CPU and wall time must both meet"""
    sweep = medians["sweep"]
    verdict = {}
    for strategy in ("length", "point"):
        cpu = ratio(medians[strategy].cpu_s, sweep.cpu_s)
        wall = ratio(medians[strategy].wall_s, sweep.wall_s)
        goal = GOALS[strategy]
        verdict[strategy] = {"cpu": cpu, "wall": wall, "goal": goal, "met": cpu >= goal and wall >= goal}
    return verdict


# checks of the runs

def sweep_currents(folder: Path, name: str, lengths: int, vsb: int, points: int, suffix: str = "") -> dict:
    """Drain current of every device of the raw file a sweep deck writes, keyed by (length, VSB) index"""
    path = Path(folder) / f"sweep{suffix}.raw"
    try:
        vectors = tables.read_raw(path)
    except tables.TableError as error:
        raise BenchmarkError(str(error)) from error
    currents = {}
    for l_index in range(lengths):
        for b_index in range(vsb):
            key = f"@{tables.instance(name, l_index, b_index)}[ids]"
            if key not in vectors:
                raise BenchmarkError(f"{path}: no vector {key}")
            if vectors[key].size != points:
                raise BenchmarkError(f"{path}: {vectors[key].size} points, expected {points}")
            currents[l_index, b_index] = vectors[key]
    return currents


def point_current(folder: Path, name: str) -> float:
    """Drain current of the one operating point a per-point deck writes"""
    currents = sweep_currents(folder, name, 1, 1, 1, suffix="_p0")
    return float(currents[0, 0][0])


def compare_current(measured, expected, where: str) -> None:
    """Drain currents of another strategy against the sweep at the same points"""
    measured, expected = np.atleast_1d(measured), np.atleast_1d(expected)
    if measured.shape != expected.shape:
        raise BenchmarkError(f"{where}: {measured.size} drain currents, the sweep gives {expected.size}")
    apart = ~(np.abs(measured - expected) <= CURRENT_TOLERANCE * np.abs(expected))
    if apart.any():
        index = int(np.flatnonzero(apart)[0])
        raise BenchmarkError(f"{where}: drain current {measured[index]:.6g} A at point {index}, the sweep gives "
                             f"{expected[index]:.6g} A (more than {CURRENT_TOLERANCE * 100:g} % apart)")


# runs

def child_cpu_s() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(runs: list, report) -> Timing:
    """Run (deck, folder, timeout) one after another and time them"""
    for _, folder, _ in runs:
        shutil.rmtree(folder, ignore_errors=True)
    cpu, wall = child_cpu_s(), time.perf_counter()
    for number, (deck, folder, timeout_s) in enumerate(runs, 1):
        ngspice.execute(deck, folder, timeout_s=timeout_s)
        if len(runs) > 1 and (number % 10 == 0 or number == len(runs)):
            report(f"bench-tables:   {number} of {len(runs)} runs done")
    return Timing(child_cpu_s() - cpu, time.perf_counter() - wall)


def drop_raw(folders) -> None:
    for folder in folders:
        for raw in Path(folder).glob("*.raw"):
            raw.unlink()


def ngspice_version() -> str:
    binary = shutil.which("ngspice")
    if binary is None:
        raise BenchmarkError("ngspice not found on PATH")
    result = subprocess.run([binary, "-v"], capture_output=True, text=True, timeout=60)
    match = re.search(r"\bngspice-(\S+)", result.stdout + result.stderr)
    if match is None:
        raise BenchmarkError("cannot read the ngspice version from 'ngspice -v'")
    return match.group(1)


def source_tree(doc: Path) -> tuple[str, bool]:
    """Short commit of the tree and whether it has uncommitted changes"""
    try:
        commit = git("rev-parse", "--short", "HEAD")
        top = Path(git("rev-parse", "--show-toplevel"))
        status = git("status", "--porcelain")
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchmarkError(f"cannot read the git commit of the tree ({error})") from error

    # Skip the page itself, so that a rerun before its commit does not count as a changed tree.
    changed = [line for line in status.splitlines() if (top / line[3:].strip()).resolve() != Path(doc).resolve()]
    return commit, bool(changed)


def git(*arguments: str) -> str:
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def benchmark(name: str, corner: str, temp: float, repeats: int, out: Path, version: str, report=print) -> dict:
    """Time the three strategies on one grid, repeats times, checking every run"""
    kind = tables.device(name)
    if corner not in tables.CORNERS:
        raise BenchmarkError(f"unknown corner '{corner}'; allowed: {', '.join(tables.CORNERS)}")
    if repeats < 1:
        raise BenchmarkError(f"repeats must be at least 1, not {repeats}")
    axes = tables.grid(kind)
    lengths, vsb = len(axes["l"]), len(axes["vsb"])
    per_file = len(axes["vds"]) * len(axes["vgs"])
    total = grid_points(kind)
    subset = point_subset(kind)
    length = axes["l"][subset.l_index]
    source_bulk = axes["vsb"][subset.vsb_index]
    base = Path(out) / f"{name}_{corner}_{temp:g}"
    report(f"bench-tables: {name} at {corner}, {temp:g} C, {total} grid points, {repeats} repeats, ngspice-{version}")

    timings = {strategy: [] for strategy in STRATEGIES}
    measured = []
    for repeat in range(1, repeats + 1):
        folder = base / f"repeat{repeat}"

        # time the table sweep
        report(f"bench-tables: repeat {repeat}: table sweep, 1 run")
        sweep_folder = folder / "sweep"
        timing = timed([(tables.sweep_deck(name, corner, temp), sweep_folder, 1800.0)], report)
        currents = sweep_currents(sweep_folder, name, lengths, vsb, per_file)
        drop_raw([sweep_folder])
        timings["sweep"].append(timing)
        report(f"bench-tables: repeat {repeat}: table sweep {timing.cpu_s:.2f} s CPU, {timing.wall_s:.2f} s wall")

        # time one process for each length
        report(f"bench-tables: repeat {repeat}: one process for each length, {lengths} runs")
        runs = [(tables.sweep_deck(name, corner, temp, lengths=[value]), folder / f"length{index}", 1800.0)
                for index, value in enumerate(axes["l"])]
        timing = timed(runs, report)
        for index, (_, run_folder, _) in enumerate(runs):
            for (_, b_index), values in sweep_currents(run_folder, name, 1, vsb, per_file).items():
                compare_current(values, currents[index, b_index], f"{run_folder} (VSB index {b_index})")
        drop_raw(run_folder for _, run_folder, _ in runs)
        timings["length"].append(timing)
        report(f"bench-tables: repeat {repeat}: per length {timing.cpu_s:.2f} s CPU, {timing.wall_s:.2f} s wall, "
               f"currents within {CURRENT_TOLERANCE * 100:g} % of the sweep")

        # time one process for each point of the subset
        report(f"bench-tables: repeat {repeat}: one process for each sweep point, {len(subset.points)} runs")
        runs = [(tables.sweep_deck(name, corner, temp, lengths=[length], vsb=[source_bulk],
                                   points=[(axes["vgs"][vgs], axes["vds"][vds])]), folder / f"point{number}", 120.0)
                for number, (vgs, vds) in enumerate(subset.points)]
        timing = timed(runs, report)
        reference = currents[subset.l_index, subset.vsb_index].reshape(len(axes["vds"]), len(axes["vgs"]))
        for (vgs, vds), (_, run_folder, _) in zip(subset.points, runs):
            compare_current(point_current(run_folder, name), float(reference[vds, vgs]),
                            f"{run_folder} (VGS {axes['vgs'][vgs]:g} V, VDS {axes['vds'][vds]:g} V)")
        drop_raw(run_folder for _, run_folder, _ in runs)
        measured.append(timing)
        timings["point"].append(scaled(timing, total, len(subset.points)))
        report(f"bench-tables: repeat {repeat}: per point {timing.cpu_s:.2f} s CPU, {timing.wall_s:.2f} s wall "
               f"for {len(subset.points)} points, currents within {CURRENT_TOLERANCE * 100:g} % of the sweep")

    medians = {strategy: Timing(statistics.median(timing.cpu_s for timing in runs),
                                statistics.median(timing.wall_s for timing in runs))
               for strategy, runs in timings.items()}
    return {
        "device": name, "corner": corner, "temp": temp, "repeats": repeats, "ngspice": version,
        "grid": {axis: len(values) for axis, values in axes.items()}, "total": total,
        "lengths": lengths, "subset": subset, "subset_length": length, "subset_vsb": source_bulk,
        "timings": timings, "measured": measured, "medians": medians, "verdict": judge(medians),
    }


# page

def paragraph(text: str) -> list[str]:
    return textwrap.wrap(text, width=78, break_on_hyphens=False) + [""]


def list_table(header: list | None, rows: list) -> list[str]:
    lines = [".. list-table::"] + (["   :header-rows: 1"] if header else []) + [""]
    for row in ([header] if header else []) + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def split(result: dict, load_s: float) -> tuple[float, float] | None:
    """CPU time of one device evaluation and of the rest of one sweep point, from the sweep and per-length medians"""
    grid = result["grid"]
    points = grid["vds"] * grid["vgs"]
    devices, per_length = grid["l"] * grid["vsb"], grid["vsb"]
    whole = (result["medians"]["sweep"].cpu_s - load_s) / points
    each = (result["medians"]["length"].cpu_s / grid["l"] - load_s) / points
    device = (whole - each) / (devices - per_length)
    rest = whole - devices * device
    if device <= 0 or rest < 0:
        return None
    return device, rest


def split_text(result: dict, load_s: float) -> str:
    parts = split(result, load_s)
    if parts is None:
        return ("The two medians are too close to split the time of a sweep point into its device evaluations and "
                "the rest, so no bound is given from this run.")
    device, rest = parts
    grid = result["grid"]
    evaluations = grid["l"] * grid["vsb"] * grid["vds"] * grid["vgs"]
    floor = load_s + evaluations * device
    bound, goal = result["medians"]["length"].cpu_s / floor, GOALS["length"]
    return (f"Both medians fit one model load, {device * 1e6:.1f} us of CPU for each device at each sweep point and "
            f"{rest * 1e6:.1f} us for the rest of the point, which the table sweep shares among "
            f"{grid['l'] * grid['vsb']} devices and a per-length process among {grid['vsb']}. The device evaluations "
            f"alone take {evaluations * device:.2f} s in every strategy, so even a sweep with no other cost would be "
            f"only {bound:.2f} times faster than the per-length strategy. "
            + (f"The goal of {goal:g} times is out of reach on this grid for that reason." if bound < goal else
               f"The goal of {goal:g} times lies within that bound."))


def render(result: dict, run: dict) -> str:
    medians, verdict, grid = result["medians"], result["verdict"], result["grid"]
    total, count, repeats = result["total"], len(result["subset"].points), result["repeats"]
    tolerance = f"{CURRENT_TOLERANCE * 100:g} %"
    per_process = statistics.median(timing.cpu_s for timing in result["measured"]) / count
    extra_loads = result["lengths"] - 1

    # strategies against the sweep
    processes = {"sweep": "1", "length": str(result["lengths"]), "point": f"{count} (of {total:,})"}
    points = {"sweep": f"{total:,}", "length": f"{total:,}", "point": f"{total:,} (scaled from {count})"}
    strategy_rows = []
    for strategy in STRATEGIES:
        timing = medians[strategy]
        cpu, wall = (verdict[strategy]["cpu"], verdict[strategy]["wall"]) if strategy in verdict else (1.0, 1.0)
        strategy_rows.append([LABELS[strategy], processes[strategy], points[strategy], f"{timing.cpu_s:.2f}",
                              f"{timing.wall_s:.2f}", f"{cpu:.2f}", f"{wall:.2f}"])

    # goals
    goal_rows = []
    for strategy, text in (("point", "one process for each sweep point"), ("length", "one process for each length")):
        entry = verdict[strategy]
        goal_rows.append([f"At least {entry['goal']:g} times faster than {text}", f"{entry['cpu']:.2f}",
                          f"{entry['wall']:.2f}", "yes" if entry["met"] else "no"])

    # repeats
    repeat_rows = []
    for number in range(repeats):
        row = [str(number + 1)]
        for timing in (result["timings"]["sweep"][number], result["timings"]["length"][number],
                       result["measured"][number]):
            row += [f"{timing.cpu_s:.2f}", f"{timing.wall_s:.2f}"]
        repeat_rows.append(row)

    tree = "with uncommitted changes" if run["changed"] else "no uncommitted changes"
    lines = [
        ".. Generated by make bench-tables (python -m hatchmeter.benchmark).",
        "   Rerun the command to refresh it and commit the page with the code it timed.",
        "",
        "==================",
        "Table sweep timing",
        "==================",
        "",
    ]
    lines += paragraph(
        "Each gm/ID table is built by one ngspice process, which loads the models once. Every length and VSB is a "
        "device of its own on a shared gate and drain, so one DC sweep of VGS and VDS fills the whole table. You can "
        "time this sweep against two other ways of filling the same grid with ``make bench-tables``. The first runs "
        "one process for each length, one after another. The second runs one process for each sweep point.")
    lines += ["Results", "=======", ""]
    lines += paragraph(
        f"The figures are for {result['device']} at {result['corner']} and {result['temp']:g} C, on a grid of "
        f"{grid['l']} lengths, {grid['vsb']} VSB values, {grid['vds']} VDS values and {grid['vgs']} VGS values "
        f"({total:,} points). Each figure is the median of {repeats} repeat{'s' if repeats > 1 else ''}. "
        "A ratio is the time of a strategy over the time of the table sweep.")
    lines += list_table(["Strategy", "Processes", "Points", "CPU (s)", "Wall (s)", "CPU ratio", "Wall ratio"],
                        strategy_rows)
    lines += paragraph("A goal is met when both the CPU ratio and the wall ratio reach it.")
    lines += list_table(["Goal", "CPU ratio", "Wall ratio", "Met"], goal_rows)
    lines += paragraph(
        f"One per-point process, which loads the models and computes one operating point, takes "
        f"{per_process * 1000:.0f} ms of CPU (median). The per-length strategy starts {result['lengths']} processes "
        f"in place of one. At that cost its {extra_loads} extra model loads come to about "
        f"{extra_loads * per_process:.2f} s of CPU, against a difference of "
        f"{medians['length'].cpu_s - medians['sweep'].cpu_s:.2f} s between the two strategies.")
    lines += paragraph(split_text(result, per_process))
    lines += paragraph(
        f"Every repeat is listed below. The per-point columns hold the time of the {count} points that were run, "
        "before scaling.")
    lines += list_table(["Repeat", "Sweep CPU (s)", "Sweep wall (s)", "Per length CPU (s)", "Per length wall (s)",
                         f"{count} points CPU (s)", f"{count} points wall (s)"], repeat_rows)
    lines += ["How the figures are taken", "=========================", ""]
    lines += paragraph(
        "CPU time is the user and system time of the ngspice child processes, read with "
        "``resource.getrusage(RUSAGE_CHILDREN)`` before and after a strategy. Wall time is read with "
        "``time.perf_counter``. Only the ngspice runs are timed, not the reading of the raw files. The strategies "
        "run one after another, one ngspice process at a time, each with one thread and in a run folder of its own "
        "under ``build/bench-tables``.")
    lines += paragraph(
        f"The per-point strategy runs {count} points at L = {result['subset_length']:g} um and "
        f"VSB = {result['subset_vsb']:g} V, made of {SUBSET_VGS} VGS values and {SUBSET_VDS} VDS values spread "
        "evenly over their axes with both ends included. Each point is an ``op`` in a process of its own, and the "
        f"time of the {count} points is scaled by {total:,} / {count}.")
    lines += paragraph(
        "Every run is checked before its time counts. ngspice must finish without an error. The table sweep and "
        "every per-length run must write the vectors of every length and VSB with every VGS and VDS point. The drain "
        f"current of every per-length and per-point run must lie within {tolerance} of the table sweep at the same "
        "point. A failed check stops the command with a message and exit status 1, and the page is not written. "
        "When a goal is missed, the page and the command's output say so, and the command exits with status 0, "
        "because the page is its result.")
    lines += paragraph(
        "You can time another device, corner or temperature and set the number of repeats, for example::")
    lines += ["   build/venv/bin/python -m hatchmeter.benchmark --device sg13_hv_nmos --corner ss --temp -40 --repeats 3",
              ""]
    lines += ["The run", "=======", ""]
    lines += list_table(None, [
        ["Command", f"``{run['command']}``"],
        ["Commit", f"{run['commit']}, {tree}"],
        ["Date", run["date"]],
        ["Cores", f"{run['cores']} (load average {run['load']:.2f} at the start)"],
        ["ngspice", result["ngspice"]],
    ])
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hatchmeter.benchmark",
                                     description="Times the gm/ID table sweep against a process per length and per point.")
    parser.add_argument("--device", default="sg13_hv_pmos", choices=sorted(tables.DEVICES))
    parser.add_argument("--corner", default="tt", choices=tables.CORNERS)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--repeats", type=int, default=REPEATS)
    parser.add_argument("--out", type=Path, default=OUT, help="run folders")
    parser.add_argument("--doc", type=Path, default=DOC, help="page to write")
    args = parser.parse_args(argv)
    arguments = sys.argv[1:] if argv is None else argv

    try:
        version = ngspice_version()
        commit, changed = source_tree(args.doc)
        run = {
            "command": " ".join(["python -m hatchmeter.benchmark", *arguments]) if arguments else COMMAND,
            "commit": commit,
            "changed": changed,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "cores": os.cpu_count(),
            "load": os.getloadavg()[0],
        }
        result = benchmark(args.device, args.corner, args.temp, args.repeats, args.out, version)
    except (BenchmarkError, tables.TableError, ngspice.NgspiceError) as error:
        print(f"bench-tables: FAILED: {error}", file=sys.stderr)
        return 1

    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(render(result, run))
    print(f"bench-tables: wrote {args.doc}")
    for strategy in ("point", "length"):
        entry = result["verdict"][strategy]
        state = "met" if entry["met"] else "NOT MET"
        print(f"bench-tables: {LABELS[strategy].lower()}: {entry['cpu']:.2f} times the CPU, {entry['wall']:.2f} times "
              f"the wall time of the sweep; goal {entry['goal']:g} {state}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
