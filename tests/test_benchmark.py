"""Table sweep benchmark tests"""

from pathlib import Path

import numpy as np
import pytest

from hatchmeter import benchmark, tables
from hatchmeter.benchmark import BenchmarkError, Timing

PMOS = tables.DEVICES["sg13_hv_pmos"]
def key(l_index: int = 0, b_index: int = 0) -> str:
    return f"@n.xm{l_index}_{b_index}.nsg13_hv_pmos[ids]"


def write_raw(path: Path, currents, cut: int = 0, devices=((0, 0),)) -> None:
    """An ngspice binary raw file with a sweep vector and the drain current of each device"""
    currents = np.asarray(currents, dtype="<f8")
    names = "".join(f"\t{number + 1}\ti({key(*device)})\tcurrent\n" for number, device in enumerate(devices))
    head = (f"Title: test\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: {len(devices) + 1}\n"
            f"No. Points: {currents.size}\nVariables:\n\t0\tv(v-sweep)\tvoltage\n{names}Binary:\n")
    columns = [np.arange(currents.size, dtype="<f8")] + [currents] * len(devices)
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(head.encode() + body[:len(body) - cut])


def sweep_folder(folder: Path, lengths: int, vsb: int, points: int) -> Path:
    devices = [(l_index, b_index) for l_index in range(lengths) for b_index in range(vsb)]
    write_raw(folder / "sweep.raw", np.full(points, 1e-6), devices=devices)
    return folder


# point subset

def test_subset_is_fixed_and_on_the_grid():
    print("subset: 40 points, the same on every call, inside the grid")
    axes = tables.grid(PMOS)
    subset = benchmark.point_subset(PMOS)
    assert subset == benchmark.point_subset(PMOS)
    assert len(subset.points) == 40 == len(set(subset.points))
    assert axes["l"][subset.l_index] == 2.0 and axes["vsb"][subset.vsb_index] == 0.0
    for vgs, vds in subset.points:
        assert 0 <= vgs < len(axes["vgs"]) and 0 <= vds < len(axes["vds"])
    assert {axes["vgs"][vgs] for vgs, _ in subset.points} >= {0.0, 3.6}
    assert {axes["vds"][vds] for _, vds in subset.points} == {0.05, 0.95, 1.85, 2.7, 3.6}


def test_spread_refuses_more_points_than_the_axis():
    with pytest.raises(BenchmarkError, match="cannot spread 6"):
        benchmark.spread(6, 5)


# scaling

def test_scaling_by_point_count():
    print("scaling: 14 x 4 x 72 x 145 = 584640 points, 40 run")
    assert benchmark.grid_points(PMOS) == 584640
    timing = benchmark.scaled(Timing(2.0, 3.0), 584640, 40)
    assert timing.cpu_s == pytest.approx(29232.0)
    assert timing.wall_s == pytest.approx(43848.0)


@pytest.mark.parametrize("count", [0, 459361])
def test_scaling_refuses_an_empty_or_oversized_subset(count):
    with pytest.raises(BenchmarkError, match="cannot scale"):
        benchmark.scaled(Timing(1.0, 1.0), 459360, count)


# ratios and goals

def medians(sweep: float, length: float, point: float) -> dict:
    return {"sweep": Timing(sweep, sweep), "length": Timing(length, length), "point": Timing(point, point)}


def test_goals_just_past_each_limit():
    print("goals: 10.0 and 2.0 meet, 9.99 and 1.999 fail")
    verdict = benchmark.judge(medians(10.0, 20.0, 100.0))
    assert verdict["point"]["met"] and verdict["length"]["met"]
    verdict = benchmark.judge(medians(10.0, 19.99, 99.9))
    assert verdict["point"]["cpu"] == pytest.approx(9.99)
    assert not verdict["point"]["met"] and not verdict["length"]["met"]


def test_goals_in_both_orders():
    print("goals: a sweep slower than the others fails both")
    assert benchmark.ratio(100.0, 10.0) == pytest.approx(10.0)
    assert benchmark.ratio(10.0, 100.0) == pytest.approx(0.1)
    verdict = benchmark.judge(medians(100.0, 10.0, 20.0))
    assert not verdict["point"]["met"] and not verdict["length"]["met"]


def test_goal_needs_cpu_and_wall():
    figures = medians(10.0, 20.0, 100.0)
    figures["point"] = Timing(100.0, 99.9)
    verdict = benchmark.judge(figures)
    assert not verdict["point"]["met"] and verdict["length"]["met"]


@pytest.mark.parametrize("other, sweep", [(1.0, 0.0), (0.0, 1.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_undecided_ratio_fails(other, sweep):
    with pytest.raises(BenchmarkError, match="cannot compare"):
        benchmark.ratio(other, sweep)


# currents

@pytest.mark.parametrize("measured", [1.0011e-5, 0.9989e-5, float("nan")])
def test_current_past_tolerance_fails(measured):
    print(f"currents: {measured:g} A against 1e-05 A fails")
    with pytest.raises(BenchmarkError, match="more than 0.1 % apart"):
        benchmark.compare_current(measured, 1e-5, "point")


def test_current_within_tolerance_passes():
    benchmark.compare_current(1.0009e-5, 1e-5, "point")
    benchmark.compare_current(0.9991e-5, 1e-5, "point")


def test_one_bad_point_of_a_length_fails():
    expected = np.full(10, 1e-6)
    measured = expected.copy()
    measured[7] *= 1.002
    with pytest.raises(BenchmarkError, match="at point 7"):
        benchmark.compare_current(measured, expected, "length")


# raw files

def test_complete_sweep_is_read(tmp_path):
    currents = benchmark.sweep_currents(sweep_folder(tmp_path, 2, 3, 12), "sg13_hv_pmos", 2, 3, 12)
    assert sorted(currents) == [(l, b) for l in range(2) for b in range(3)]


def test_missing_raw_file_fails(tmp_path):
    (sweep_folder(tmp_path, 2, 3, 12) / "sweep.raw").unlink()
    with pytest.raises(BenchmarkError, match="sweep.raw"):
        benchmark.sweep_currents(tmp_path, "sg13_hv_pmos", 2, 3, 12)


def test_missing_device_fails(tmp_path):
    sweep_folder(tmp_path, 2, 3, 12)
    with pytest.raises(BenchmarkError, match=r"no vector @n.xm2_0.nsg13_hv_pmos\[ids\]"):
        benchmark.sweep_currents(tmp_path, "sg13_hv_pmos", 3, 3, 12)


def test_cut_off_raw_file_fails(tmp_path):
    sweep_folder(tmp_path, 1, 1, 12)
    write_raw(tmp_path / "sweep.raw", np.full(12, 1e-6), cut=8)
    with pytest.raises(BenchmarkError, match="cut off"):
        benchmark.sweep_currents(tmp_path, "sg13_hv_pmos", 1, 1, 12)


def test_short_sweep_fails(tmp_path):
    sweep_folder(tmp_path, 1, 1, 11)
    with pytest.raises(BenchmarkError, match="11 points, expected 12"):
        benchmark.sweep_currents(tmp_path, "sg13_hv_pmos", 1, 1, 12)


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "sweep_p0.raw").write_text("ngspice stopped\n")
    with pytest.raises(BenchmarkError, match="not an ngspice binary raw file"):
        benchmark.point_current(tmp_path, "sg13_hv_pmos")


def test_point_current_is_read(tmp_path):
    write_raw(tmp_path / "sweep_p0.raw", [9.7e-5])
    assert benchmark.point_current(tmp_path, "sg13_hv_pmos") == pytest.approx(9.7e-5)


# tools

def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    print("tools: no ngspice on PATH stops the benchmark")
    monkeypatch.setenv("PATH", str(tmp_path))
    doc = tmp_path / "benchmarks.rst"
    assert benchmark.main(["--out", str(tmp_path / "runs"), "--doc", str(doc)]) == 1
    assert "ngspice not found" in capsys.readouterr().err
    assert not doc.exists()


# page

def test_page_names_its_generator_and_run():
    subset = benchmark.point_subset(PMOS)
    figures = medians(8.0, 9.0, 900.0)
    result = {
        "device": "sg13_hv_pmos", "corner": "tt", "temp": 27.0, "repeats": 1, "ngspice": "45",
        "grid": {"l": 11, "vsb": 4, "vds": 72, "vgs": 145}, "total": 459360, "lengths": 11, "subset": subset,
        "subset_length": 1.0, "subset_vsb": 0.0, "medians": figures, "verdict": benchmark.judge(figures),
        "timings": {strategy: [timing] for strategy, timing in figures.items()}, "measured": [Timing(3.2, 3.2)],
    }
    run = {"command": "make bench-tables", "commit": "abc1234", "changed": True, "date": "now", "cores": 8,
           "load": 1.0}
    page = benchmark.render(result, run)
    assert page.startswith(".. Generated by make bench-tables")
    assert "abc1234, with uncommitted changes" in page
    assert "- 1.12\n     - 1.12\n     - no" in page
    assert "- 112.50\n     - 112.50\n     - yes" in page


# split of a sweep point

def test_split_by_hand():
    # sweep 0.056 + 10440 (o + 44 e) = 5.98 s, per length 11 (0.056 + 10440 (o + 4 e)) = 7.03 s
    # so 40 e = (5.924 - 0.583) / 10440 s, e = 12.79 us and o = 4.69 us
    result = {"grid": {"l": 11, "vsb": 4, "vds": 72, "vgs": 145},
              "medians": {"sweep": Timing(5.98, 5.99), "length": Timing(7.03, 7.05)}}
    device, rest = benchmark.split(result, 0.056)
    print(f"split: {device * 1e6:.2f} us a device, {rest * 1e6:.2f} us the rest")
    assert device == pytest.approx(12.79e-6, rel=1e-3)
    assert rest == pytest.approx(4.69e-6, rel=1e-2)
    text = benchmark.split_text(result, 0.056)
    assert "only 1.19 times faster" in text and "out of reach" in text


def test_split_within_the_goal_is_said_so():
    # a sweep with a large cost besides the devices leaves room for a faster one
    result = {"grid": {"l": 11, "vsb": 4, "vds": 72, "vgs": 145},
              "medians": {"sweep": Timing(6.0, 6.0), "length": Timing(30.0, 30.0)}}
    text = benchmark.split_text(result, 0.056)
    assert "lies within that bound" in text and "out of reach" not in text


@pytest.mark.parametrize("sweep, length", [(7.03, 5.98), (6.0, 6.0 * 11 / 11)])
def test_split_of_noisy_medians_gives_no_bound(sweep, length):
    result = {"grid": {"l": 11, "vsb": 4, "vds": 72, "vgs": 145},
              "medians": {"sweep": Timing(sweep, sweep), "length": Timing(length, length)}}
    assert benchmark.split(result, 0.056) is None
    assert "too close to split" in benchmark.split_text(result, 0.056)
