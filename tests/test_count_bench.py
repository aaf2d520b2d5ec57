"""Count bench arithmetic"""

import importlib.util
import json
import os
from pathlib import Path

import numpy
import pytest

from hatchmeter import count_model

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.0
RAMP_NS = 0.1
MODEL = {"t_thr_ps": 4000.0, "t_first_ps": 500.0, "t_ro_ps": 5000.0}
DESIGN_TT = {"t_thr_ps": 4121.1, "t_first_ps": 250.0, "t_ro_ps": 5000.0}


def _load_bench():
    loaded = importlib.util.spec_from_file_location("count_bench", ROOT / "benches" / "count.py")
    module = importlib.util.module_from_spec(loaded)
    loaded.loader.exec_module(module)
    return module


bench = _load_bench()


def _waves(end_ns, edges, levels=None):
    """Columns of a faked run; edges holds the times in ns at which a logic signal toggles from low, levels the
    (ns, V) points of any other"""
    points = {}
    for key in bench.SIGNALS:
        if levels and key in levels:
            points[key] = levels[key]
        elif key in ("vout", "ibias"):
            points[key] = [(0.0, 1.2 if key == "vout" else 0.75)]
        else:
            points[key] = [(0.0, 0.0)]
            for index, at in enumerate(sorted(edges.get(key, ()))):
                low, high = (0.0, VDD) if index % 2 == 0 else (VDD, 0.0)
                points[key] += [(at - RAMP_NS / 2, low), (at + RAMP_NS / 2, high)]

    grid = sorted({0.0, end_ns, *(at for series in points.values() for at, _ in series)})
    columns = {"time": [at * 1e-9 for at in grid]}
    for key, series in points.items():
        columns[key] = numpy.interp(grid, *zip(*series)).tolist()
    return columns


def _counter(ticks, delay=0.3):
    """COUNT[3:0] of a ripple counter that counts every tick"""
    bits = {f"count{bit}": [] for bit in range(4)}
    for count, tick in enumerate(ticks, start=1):
        for bit in range(4):
            if (count ^ (count - 1)) >> bit & 1:
                bits[f"count{bit}"].append(tick + delay)
    return bits


def _run(stressed, reference, *, t_thr=4.0, t_first=0.5, t_ro=5.0, delay=0.3, goes_on=False, levels=None, **signals):
    """A faked run with EN at 5 ns and START at 90 ns; the ring runs while the shrunk pulse lasts, and DONE rises
    1 ns after the later arrival"""
    early, late = sorted((stressed, reference))
    done = late + 1.0
    edges = {"en": [5.0], "start": [90.0], "os": [stressed], "or": [reference], "done": [done]}
    if early != late:
        edges.update(xor=[early, late], ld=[early + t_thr, late + t_thr])

    # ring and counter
    if late - early > t_thr:
        enabled = early + t_thr
        ticks = []
        while len(ticks) < 15 and enabled + t_first + len(ticks) * t_ro <= late:
            ticks.append(enabled + t_first + len(ticks) * t_ro)
        stop = ticks[-1] + 0.5 if len(ticks) == 15 else late
        edges.update(pulse=[enabled, late], re=[enabled, stop], ck=[at + half for at in ticks for half in (0, t_ro / 2)],
                     **_counter(ticks, delay))

    # EN falls 20 ns after DONE when the run goes on
    end = done + 11.0
    if goes_on:
        edges["en"].append(done + 20.0)
        end = done + 420.0
    edges.update(signals)
    return _waves(end, edges, levels)


def _write(path, columns):
    keys = ["time", *bench.SIGNALS]
    lines = [" ".join(["time", *bench.SIGNALS.values()])]
    lines += [" ".join(f"{columns[key][index]:.8e}" for key in keys) for index in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def _spike(at, millivolts):
    return [(at - 0.05, 0.75), (at, 0.75 + millivolts / 1000), (at + 0.05, 0.75)]


# hand count of a real run

def test_count_of_the_tt_80mv_run_by_hand(tmp_path):
    # benches/count.py at c387ed8, tt, 3.0 V, 80 mV: (OS 412.3394 - OR 381.1174 - t_thr 4.0563 - t_first 0.2113 ns)
    # / T_RO 4.6622 ns = 5.78 periods after the first edge, a count of 6. CK is high 4 ns a period, so both edges
    # would count 12 and falling edges (the first 4.2113 ns after RE) 5; swapped chains turn the sign of dt_ns
    ticks = [385.9634 + 4.6622 * index for index in range(6)]
    edges = {"en": [5.1], "start": [88.1597], "or": [381.1174], "os": [412.3394], "xor": [381.2940, 412.5606],
             "ld": [385.3503, 416.6169], "pulse": [385.5913, 412.8719], "re": [385.7521, 413.1198],
             "ck": [at + high for at in ticks for high in (0.0, 4.0)], "done": [413.5405], **_counter(ticks, 0.5)}
    waves = bench.read_waves(_write(tmp_path / "waves.txt", _waves(424.5405, edges)))
    figures, sources = bench.analyse(waves, VDD, DESIGN_TT, False)

    assert (figures["model_count"], figures["count"], figures["model_error"]) == (6, 6, 0)
    assert sources == {"t_thr": "run", "t_first": "run", "t_ro": "run"}
    for name, value in {"dt_ns": 31.2220, "t_thr_ns": 4.0563, "t_first_ns": 0.2113, "t_ro_ns": 4.6622,
                        "chain_ns": 292.9577, "en_to_count_us": 0.4084405, "pulse_ns": 27.2806}.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    assert count_model.count(412.3394, 381.1174, 4.0563, 0.2113, 4.6622, edges=2) == 12
    assert count_model.count(412.3394, 381.1174, 4.0563, 0.2113 + 4.0, 4.6622) == 5
    swapped, _ = bench.analyse(_run(381.1174, 412.3394), VDD, MODEL, False)
    assert swapped["dt_ns"] == pytest.approx(-31.2220)


# model count

@pytest.mark.parametrize("dt_ns, expected", [
    (4.499, 0), (4.501, 1),
    (9.499, 1), (9.501, 2),
    (74.499, 14), (74.501, 15), (104.5, 15),
])
def test_model_count_just_past_each_boundary(dt_ns, expected):
    # t_thr + t_first = 4.5 ns, T_RO = 5 ns
    figures, _ = bench.analyse(_run(300.0 + dt_ns, 300.0), VDD, MODEL, False)
    assert figures["model_count"] == expected
    assert figures["count"] == expected


@pytest.mark.parametrize("stressed, reference, expected", [(312.0, 300.0, 2), (300.0, 312.0, 2), (300.0, 304.499, 0)])
def test_model_count_takes_the_arrival_difference_in_either_order(stressed, reference, expected):
    figures, _ = bench.analyse(_run(stressed, reference), VDD, MODEL, False)
    assert figures["model_count"] == expected
    assert figures["dt_ns"] == pytest.approx(stressed - reference)
    assert figures["chain_ns"] == pytest.approx(reference - 90.0)


# count read

@pytest.mark.parametrize("level, expected", [(0.599, 0b1001), (2.401, 0b1101)])
def test_count_bit_just_inside_a_logic_level_is_read(level, expected):
    waves = _waves(10.0, {"count0": [1.0], "count3": [1.0]}, {"count2": [(0.0, level)]})
    assert bench.count_read(waves, 5e-9, VDD) == expected


@pytest.mark.parametrize("level", [0.601, 1.5, 2.399])
def test_count_bit_between_logic_levels_fails(level):
    waves = _waves(10.0, {}, {"count2": [(0.0, level)]})
    with pytest.raises(bench.BenchError, match=r"COUNT\[2\] is .* neither low nor high"):
        bench.count_read(waves, 5e-9, VDD)


# sources of t_thr, t_first and T_RO

@pytest.mark.parametrize("reference, figures, sources", [
    (300.0, (3.0, 0.4, 4.0), ("run", "run", "run")),
    (309.7, (4.1211, 0.25, 5.0), ("size()", "size()", "size()")),
    (306.0, (3.0, 0.4, 5.0), ("run", "run", "size()")),
])
def test_ring_figures_from_the_run_where_it_shows_them(reference, figures, sources):
    # OS at 310 ns: only OR at 300 ns gives two ring edges, and OR at 309.7 ns no pulse at all
    result, found = bench.analyse(_run(310.0, reference, t_thr=3.0, t_first=0.4, t_ro=4.0), VDD, DESIGN_TT, False)
    assert (result["t_thr_ns"], result["t_first_ns"], result["t_ro_ns"]) == pytest.approx(figures)
    assert (found["t_thr"], found["t_first"], found["t_ro"]) == sources


# EN to a settled count

@pytest.mark.parametrize("delay, settled_ns", [(0.3, 313.0), (7.5, 317.0), (14.0, 318.5)])
def test_en_to_count_ends_at_done_or_at_the_last_bit_change_before_the_read(delay, settled_ns):
    # ticks at 304.5 and 309.5 ns, DONE at 313 ns and the read 10 ns later
    figures, _ = bench.analyse(_run(312.0, 300.0, delay=delay), VDD, MODEL, False)
    assert figures["en_to_count_us"] == pytest.approx((settled_ns - 5.0) / 1000)


# IBIAS kick

@pytest.mark.parametrize("after_start, after_done", [(2.0, -5.0), (-5.0, 2.0)])
def test_ibias_kick_is_the_larger_of_two_edges(after_start, after_done):
    ibias = [(0.0, 0.75), *_spike(100.0, after_start), *_spike(323.0, after_done)]
    figures, _ = bench.analyse(_run(312.0, 300.0, levels={"ibias": ibias}), VDD, MODEL, False)
    assert figures["ibias_kick_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("goes_on, at_ns, kick_mv", [
    (False, 139.9, 4.0), (False, 140.1, 0.0),
    (True, 373.0, 4.0), (True, 393.0, 0.0),
])
def test_ibias_kick_counts_50ns_after_start_and_after_en_falls(goes_on, at_ns, kick_mv):
    # START at 90 ns, DONE at 313 ns and EN falling at 333 ns
    ibias = [(0.0, 0.75), *_spike(at_ns, 4.0)]
    figures, _ = bench.analyse(_run(312.0, 300.0, goes_on=goes_on, levels={"ibias": ibias}), VDD, MODEL, goes_on)
    assert figures["ibias_kick_mv"] == pytest.approx(kick_mv, abs=1e-9)


def test_ibias_kick_is_taken_from_ibias_before_en():
    ibias = [(0.0, 0.752), (3.0, 0.752), (3.5, 0.75), (100.0, 0.75), (100.5, 0.751), (101.0, 0.75)]
    figures, _ = bench.analyse(_run(312.0, 300.0, levels={"ibias": ibias}), VDD, MODEL, False)
    assert figures["ibias_kick_mv"] == pytest.approx(1.0)


# recovery and VOUT step after EN falls at 333 ns

@pytest.mark.parametrize("dip_mv, recovery_us", [(0.0, 0.0), (35.0, 0.0), (37.0, 0.1)])
def test_recovery_of_a_dip_just_inside_and_outside_the_band(dip_mv, recovery_us):
    low = 1.2 - dip_mv / 1000
    vout = [(0.0, 1.2), (338.0, 1.2), (339.0, low), (433.0, low), (433.1, 1.2)]
    figures, _ = bench.analyse(_run(312.0, 300.0, goes_on=True, levels={"vout": vout}), VDD, MODEL, True)
    assert figures["recovery_us"] == pytest.approx(recovery_us, abs=2e-4)
    assert figures["vout_step_mv"] == pytest.approx(dip_mv, abs=1e-9)


def test_dip_before_en_falls_needs_no_recovery():
    vout = [(0.0, 1.2), (200.0, 1.2), (201.0, 1.15), (210.0, 1.15), (211.0, 1.2)]
    figures, _ = bench.analyse(_run(312.0, 300.0, goes_on=True, levels={"vout": vout}), VDD, MODEL, True)
    assert figures["recovery_us"] == 0.0
    assert figures["vout_step_mv"] == pytest.approx(50.0)


def test_vout_outside_the_band_until_the_end_fails():
    vout = [(0.0, 1.2), (338.0, 1.2), (339.0, 1.15)]
    with pytest.raises(bench.BenchError, match="VOUT is still outside 1.2 V"):
        bench.analyse(_run(312.0, 300.0, goes_on=True, levels={"vout": vout}), VDD, MODEL, True)


@pytest.mark.parametrize("during_mv, after_mv", [(-20.0, 30.0), (-30.0, 20.0)])
def test_vout_step_is_the_larger_excursion_from_vout_before_en(during_mv, after_mv):
    # VOUT sits at 1.205 V before EN, so a step taken from 1.2 V would differ
    vout = [(0.0, 1.205), (200.0, 1.205), (201.0, 1.205 + during_mv / 1000), (202.0, 1.205),
            (338.0, 1.205), (339.0, 1.205 + after_mv / 1000), (340.0, 1.205)]
    figures, _ = bench.analyse(_run(312.0, 300.0, goes_on=True, levels={"vout": vout}), VDD, MODEL, True)
    assert figures["vout_step_mv"] == pytest.approx(30.0)
    # the lowest and the highest VOUT of the run, whichever comes first
    assert figures["vout_low_v"] == pytest.approx(1.205 + min(during_mv, after_mv, 0.0) / 1000)
    assert figures["vout_high_v"] == pytest.approx(1.205 + max(during_mv, after_mv, 0.0) / 1000)


# waveform file

def test_faked_file_reads_back(tmp_path):
    columns = _run(312.0, 300.0)
    waves = bench.read_waves(_write(tmp_path / "waves.txt", columns))
    assert list(waves) == ["time", *bench.SIGNALS]
    assert waves["ck"] == pytest.approx(columns["ck"], rel=1e-8)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no waveform file"):
        bench.read_waves(tmp_path / "waves.txt")


def test_waveform_file_without_data_fails(tmp_path):
    path = _write(tmp_path / "waves.txt", {key: [] for key in ["time", *bench.SIGNALS]})
    with pytest.raises(bench.BenchError, match="no waveform data"):
        bench.read_waves(path)


def _garble(tmp_path, number, change):
    path = _write(tmp_path / "waves.txt", _run(312.0, 300.0))
    lines = path.read_text().splitlines()
    lines[number - 1] = " ".join(change(lines[number - 1].split()))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wrong_header_fails(tmp_path):
    path = _garble(tmp_path, 1, lambda names: [name.replace("xdut.or", "xdut.os") for name in names])
    with pytest.raises(bench.BenchError, match=r"columns time v\(en\) .* expected"):
        bench.read_waves(path)


def test_short_line_fails(tmp_path):
    path = _garble(tmp_path, 3, lambda fields: fields[:-1])
    with pytest.raises(bench.BenchError, match="waves.txt:3: 16 fields, expected 17"):
        bench.read_waves(path)


@pytest.mark.parametrize("field", ["1.5e-0x", "nan", "inf"])
def test_garbled_number_fails(tmp_path, field):
    path = _garble(tmp_path, 3, lambda fields: [*fields[:4], field, *fields[5:]])
    with pytest.raises(bench.BenchError, match=f"waves.txt:3: not a number in '.*{field}"):
        bench.read_waves(path)


# signals that never rise

@pytest.mark.parametrize("key, name", [("en", "EN"), ("start", "START"), ("os", "OS"), ("or", "OR"), ("done", "DONE")])
def test_signal_that_never_rises_fails_with_its_name(key, name):
    with pytest.raises(bench.BenchError, match=f"^{name} never rose through 1.5 V"):
        bench.analyse(_run(312.0, 300.0, **{key: []}), VDD, MODEL, False)


def test_en_that_never_falls_fails_when_the_run_goes_on():
    with pytest.raises(bench.BenchError, match="^EN never fell through 1.5 V"):
        bench.analyse(_run(312.0, 300.0, goes_on=True, en=[5.0]), VDD, MODEL, True)


# main() through the environment

def _environment(monkeypatch, tmp_path, levels):
    """A fresh die with a load whose OS arrives 0.3 ns before OR, run by an ngspice on PATH that writes its waves"""
    design = tmp_path / "design"
    design.mkdir()
    figures = {"front": {"corners": {"tt_3": {"t_thr_ps": DESIGN_TT["t_thr_ps"], "sigma_ps": 800.0}}},
               "back": {"corners": {"tt_3": {"t_first_ps": DESIGN_TT["t_first_ps"], "t_ro_ps": DESIGN_TT["t_ro_ps"]}}},
               "control": {"corners": {"tt": {"start_ns": 120.0}}}}
    (design / "design.json").write_text(json.dumps({"spec": {}, "pass_pair": {}, "ldo": {}, "floorplan": {}, **figures}))
    (design / "odometer.xdut.nodeset").write_text(".nodeset v(xdut.start)=0\n")
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")

    # kit .spiceinit and the ngspice stub
    spiceinit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* kit\n")
    waves = _write(tmp_path / "faked.txt", _run(299.7, 300.0, goes_on=True, levels=levels))
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text(f"#!/bin/sh\ncp '{waves}' waves.txt\n")
    stub.chmod(0o755)

    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.0",
                        "SIGNOFF_VTH_SHIFT": "0", "SIGNOFF_ILOAD": "0.005", "HATCHMETER_DESIGN": design,
                        "PDK_ROOT": tmp_path / "pdk", "PATH": f"{stub.parent}:{os.environ['PATH']}"}.items():
        monkeypatch.setenv(name, str(value))


def _printed(capsys):
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines() if " = " in line}
    return figures, captured.err


def test_printed_figures_against_a_hand_calculation(monkeypatch, tmp_path, capsys):
    # no pulse, so t_thr, t_first and T_RO come from design.json and dt_share is -0.3 / 4.1211. DONE rises at 301 ns,
    # EN falls at 321 ns, IBIAS kicks 3 mV 10 ns after START and VOUT is 50 mV low until 421 ns, from where it
    # climbs 50 mV in 0.1 ns, so it is back inside 1.164 V 0.028 ns later
    vout = [(0.0, 1.2), (326.0, 1.2), (327.0, 1.15), (421.0, 1.15), (421.1, 1.2)]
    _environment(monkeypatch, tmp_path, {"vout": vout, "ibias": [(0.0, 0.75), *_spike(100.0, 3.0)]})
    assert bench.main() == 0
    printed, messages = _printed(capsys)

    expected = {"count": 0, "is_zero": 1, "is_nonzero": 0, "model_count": 0, "model_error": 0,
                "dt_share": -0.3 / 4.1211, "dt_ns": -0.3, "t_thr_ns": 4.1211, "t_first_ns": 0.25, "t_ro_ns": 5.0,
                "chain_ns": 210.0, "en_to_count_us": 0.296, "ibias_kick_mv": 3.0, "systematic_share": 0.3 / 4.1211,
                "recovery_us": 0.100028, "vout_step_mv": 50.0, "vout_low_v": 1.15, "vout_high_v": 1.2}
    assert sorted(printed) == sorted([*expected, "cpu_s"])
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-5), name
    assert "from t_thr size(), t_first size(), t_ro size()" in messages


def test_run_that_cannot_print_a_figure_exits_nonzero_and_names_it(monkeypatch, tmp_path, capsys):
    _environment(monkeypatch, tmp_path, {"vout": [(0.0, 1.2), (326.0, 1.2), (327.0, 1.15)]})
    assert bench.main() == 1
    printed, messages = _printed(capsys)
    assert printed == {}
    assert "recovery_us" in messages


def test_figure_left_out_of_the_analysis_is_named(monkeypatch, tmp_path, capsys):
    _environment(monkeypatch, tmp_path, {})
    analyse = bench.analyse

    def without_en_to_count(*arguments):
        figures, sources = analyse(*arguments)
        del figures["en_to_count_us"]
        return figures, sources

    monkeypatch.setattr(bench, "analyse", without_en_to_count)
    assert bench.main() == 1
    printed, messages = _printed(capsys)
    assert printed == {}
    assert "no figure en_to_count_us" in messages


def test_shrunk_pulse_width_and_its_absence():
    figures, _ = bench.analyse(_run(312.0, 300.0), VDD, MODEL, False)
    assert figures["pulse_ns"] == pytest.approx(8.0)
    figures, _ = bench.analyse(_run(303.0, 300.0), VDD, MODEL, False)
    assert figures["pulse_ns"] == 0.0


def test_shrunk_pulse_that_never_ends_fails():
    with pytest.raises(bench.BenchError, match="^PULSE never fell"):
        bench.analyse(_run(312.0, 300.0, pulse=[304.0]), VDD, MODEL, False)


@pytest.mark.parametrize("start_ns, runs", [(40.1, True), (40.0, False), (None, False)])
def test_fine_steps_return_before_start_is_due(monkeypatch, tmp_path, capsys, start_ns, runs):
    # the fine step comes back 40 ns before the replica's START, so a delay of 40 ns or none is refused
    _environment(monkeypatch, tmp_path, {})
    path = tmp_path / "design" / "design.json"
    design = json.loads(path.read_text())
    design["control"] = {"corners": {"tt": {} if start_ns is None else {"start_ns": start_ns}}}
    path.write_text(json.dumps(design))
    if runs:
        assert bench.main() == 0
        deck = (tmp_path / "run" / "count.sp").read_text()
        assert "vmark mark 0 pwl(0 0 5.1n 0 5.2n 1)" in deck
    else:
        with pytest.raises(SystemExit, match="no delay from EN to TIMER for tt above 40 ns"):
            bench.main()


@pytest.mark.parametrize("sigma_ps", [800.0, None])
def test_aged_run_prints_s_and_the_margin_against_a_hand_calculation(monkeypatch, tmp_path, capsys, sigma_ps):
    # OS 12 ns after OR at 40 mV: S = 12,000 ps / 40 mV = 300 ps/mV, and the margin is 40 x 300 - 1.645 x 800 - t_thr
    # (the run's XOR-to-LD delay of 4,000 ps) - t_first (250 ps) = 6,434 ps
    _environment(monkeypatch, tmp_path, {})
    waves = _write(tmp_path / "aged.txt", _run(312.0, 300.0, goes_on=False))
    (tmp_path / "bin" / "ngspice").write_text(f"#!/bin/sh\ncp '{waves}' waves.txt\n")
    monkeypatch.setenv("SIGNOFF_VTH_SHIFT", "0.04")
    monkeypatch.delenv("SIGNOFF_ILOAD")
    monkeypatch.setattr(bench.aging, "age", lambda cells, design, shift: type("Aged", (), {"text": cells})())
    path = tmp_path / "design" / "design.json"
    design = json.loads(path.read_text())
    if sigma_ps is None:
        del design["front"]["corners"]["tt_3"]["sigma_ps"]
    path.write_text(json.dumps(design))
    status = bench.main()
    printed, messages = _printed(capsys)
    if sigma_ps is None:
        assert status == 1 and "no sigma_ps for tt at 3 V" in messages
        return
    assert status == 0
    print(f"S {printed['s_ps_per_mv']:.3f} ps/mV, margin {printed['margin_ns']:.4f} ns, t_thr {printed['t_thr_ns']:.4f} ns")
    assert printed["s_ps_per_mv"] == pytest.approx(300.0)
    assert printed["margin_ns"] == pytest.approx((12000 - 1.645 * 800 - printed["t_thr_ns"] * 1000 - 250) / 1000)
    assert printed["t_thr_ns"] == pytest.approx(4.0)
    assert printed["margin_ns"] == pytest.approx(6.434)
