"""Measurement control tests"""

import itertools
from pathlib import Path
from types import SimpleNamespace

import pytest

from hatchmeter import OdometerSpec, kit, netlist, ngspice
from hatchmeter.circuits import control as control_circuit
from hatchmeter.circuits import front as front_circuit
from hatchmeter.sizing import control

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "odometer_3v3.toml"

VDD = control.REPLICA_VDD
TAIL_A = 2e-6

# hand figures of the cross-checks, kept apart from the product's own constants
MIM_FF_UM2 = 1.5
SINK_DIODE_UA = 80.0
REFERENCE_FEED_UA = 1.14
TIMER_TOLERANCE = 0.20
TRIP_TOLERANCE_V = 0.050


# divider_units

def test_divider_of_the_spec_is_the_fewest_units():
    total, bottom = control.divider_units(0.9, 2.8)
    print(f"2.8 V from 0.9 V: {total} units, tap {bottom} above VSS")
    assert (total, bottom) == (28, 9)
    fewer = [(t, b) for t in range(2, total) for b in range(1, t) if abs(0.9 * t / b - 2.8) <= control.TRIP_TOLERANCE_V]
    assert not fewer


def test_divider_just_inside_the_tolerance():
    # 3 units, tap 1 above VSS, trips at 2.7 V
    assert control.divider_units(0.9, 2.7049) == (3, 1)
    assert control.divider_units(0.9, 2.6951) == (3, 1)


def test_divider_just_outside_the_tolerance():
    # No divider of at most 40 units comes within 5 mV of 2.7051 V from 0.9 V.
    with pytest.raises(control.ControlError, match="no divider of at most 40 equal units trips within 5 mV of 2.7051 V"):
        control.divider_units(0.9, 2.7051)

    # From 0.1 V, 0.3051 V misses 3/1 and takes 31/10 (0.310 V), the fewest units within 5 mV.
    assert control.divider_units(0.1, 0.3049) == (3, 1)
    assert control.divider_units(0.1, 0.3051) == (31, 10)


def test_trip_beyond_every_divider_fails():
    with pytest.raises(control.ControlError, match="no divider of at most 40 equal units") as refused:
        control.divider_units(0.9, 0.9 * 40 + 0.006)
    print(f"36.006 V from 0.9 V: {refused.value}")


# regulation window

def test_window_width_round_trip(tables):
    table = tables.get(kit.HV_NMOS, "tt", 27.0)
    for offset in (0.010, 0.027, 0.040):
        width = control.window_width_um(table, TAIL_A, offset)
        back = control.window_offset_v(table, TAIL_A, width)
        print(f"tt: {offset * 1e3:.1f} mV takes {width:g} um, which gives {back * 1e3:.2f} mV back")
        assert 0 < width < control_circuit.WINDOW_PAIR_W_UM
        assert back == pytest.approx(offset, abs=0.2e-3)


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_narrower_device_gives_larger_offset(tables, first, second):
    table = tables.get(kit.HV_NMOS, "tt", 27.0)
    offsets = {width: control.window_offset_v(table, TAIL_A, width) for width in (first, second)}
    print(", ".join(f"{width:g} um: {value * 1e3:.2f} mV" for width, value in offsets.items()))
    narrow, wide = min(first, second), max(first, second)
    assert offsets[narrow] > offsets[wide] > 0


# rise_time and settled_at

def test_signal_that_never_rises_fails_by_name():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    with pytest.raises(control.ControlError, match="TIMER never rose through 1.5 V"):
        control.rise_time(time, [0.0, 0.2, 1.4, 1.49], 1.5, "TIMER")
    assert control.rise_time(time, [0.0, 0.0, 1.0, 2.0], 1.5, "TIMER") == pytest.approx(2.5e-9)


@pytest.mark.parametrize("error_mv, expected", [(2.01, 3e-9), (1.99, 2e-9)])
def test_settled_at_the_last_time_outside_the_band(error_mv, expected):
    time = [index * 1e-9 for index in range(7)]
    values = [0.0, 1.0, 1.6, 1.5 + error_mv * 1e-3, 1.5005, 1.4995, 1.5]
    assert control.settled_at(time, values, 1.5, 2e-3) == pytest.approx(expected)


# replica_figures on faked columns

STOP_NS = 400.0
EN_NS, GOOD_NS, VOK_NS, TRUN_NS, TIMER_NS = 10.0, 20.0, 30.0, 50.0, 150.0
CSS_FINAL, CSR_FINAL = 1.5, 1.4


def _step(times_ns, at_ns, glitch=None):
    """Low, then high from at_ns on, and high over the (from_ns, to_ns) of a glitch before it"""
    low_ns, high_ns = glitch or (0.0, -1.0)
    return [VDD if at >= at_ns or low_ns <= at <= high_ns else 0.0 for at in times_ns]


def _supply(times_ns, final, errors):
    """final plus the error in mV of the first (until_ns, mV) that still holds"""
    values = []
    for at in times_ns:
        error = next((mv for until, mv in errors if at <= until), 0.0)
        values.append(final + error * 1e-3)
    return values


def _columns(css_errors=((100.0, 20.0),), csr_errors=((100.0, 20.0),), stop_ns=STOP_NS, flat=(), glitches=None):
    """wrdata-like columns on a 1 ns grid; every edge crosses half VDD 0.5 ns before its step"""
    times_ns = [float(index) for index in range(int(stop_ns) + 1)]
    glitches = glitches or {}
    steps = {name: _step(times_ns, at, glitches.get(name))
             for name, at in (("en", EN_NS), ("timer", TIMER_NS), ("good", GOOD_NS), ("vok", VOK_NS), ("trun", TRUN_NS))}
    columns = {"time": [at * 1e-9 for at in times_ns], **steps,
               "css": _supply(times_ns, CSS_FINAL, css_errors), "csr": _supply(times_ns, CSR_FINAL, csr_errors),
               "srefn": [0.7] * len(times_ns), "tcap": [VDD] * len(times_ns)}
    columns = {key: columns[key] for key in ("time", *control.SIGNALS)}
    for name in flat:
        columns[name] = [0.0] * len(times_ns)
    return columns


def test_replica_figures_from_faked_columns():
    figures = control.replica_figures(_columns(), VDD)
    print(f"faked replica: {figures}")
    assert figures["start_ns"] == pytest.approx(TIMER_NS - EN_NS)
    assert figures["timer_ns"] == pytest.approx(TIMER_NS - TRUN_NS)
    assert figures["good_ns"] == pytest.approx(GOOD_NS - EN_NS)
    assert figures["vok_ns"] == pytest.approx(VOK_NS - EN_NS)
    assert figures["css_v"] == CSS_FINAL and figures["csr_v"] == CSR_FINAL
    assert figures["settle_ns"] == pytest.approx(100.0 - (EN_NS - 0.5))


# A common error of 20 mV ends at 100 ns on both supplies. After it the later one stays 2.1 mV off
# (outside its 2 mV) and the other 1.95 mV (inside), so their difference of 0.15 mV stays inside 0.2 mV.
# The difference case leaves both supplies within 2 mV and their difference 1 mV apart until 300 ns.
SETTLE_CASES = {
    "css later": (((100.0, 20.0), (250.0, 2.1)), ((100.0, 20.0), (250.0, 1.95)), "css_settle_ns", 250.0),
    "csr later": (((100.0, 20.0), (250.0, 1.95)), ((100.0, 20.0), (250.0, 2.1)), "csr_settle_ns", 250.0),
    "difference later": (((100.0, 20.0), (300.0, 1.0)), ((100.0, 20.0),), "difference_settle_ns", 300.0),
}


@pytest.mark.parametrize("case", SETTLE_CASES)
def test_settle_takes_the_latest_of_three(case):
    css_errors, csr_errors, key, last_ns = SETTLE_CASES[case]
    figures = control.replica_figures(_columns(css_errors, csr_errors), VDD)
    parts = {name: figures[name] for name in ("css_settle_ns", "csr_settle_ns", "difference_settle_ns")}
    print(f"{case}: {parts}, settle {figures['settle_ns']:.1f} ns")
    expected = last_ns - (EN_NS - 0.5)
    assert figures[key] == pytest.approx(expected)
    assert all(value < expected for name, value in parts.items() if name != key)
    assert figures["settle_ns"] == pytest.approx(expected)


def test_settle_near_the_end_of_the_run_fails():
    # the limit is 0.8 of the 390.5 ns from EN to the stop, 312.4 ns, so 321.9 ns from t = 0
    limit_ns = 0.8 * (STOP_NS - (EN_NS - 0.5)) + (EN_NS - 0.5)
    inside = control.replica_figures(_columns(((int(limit_ns) - 1, 20.0),), ()), VDD)
    print(f"settled {inside['settle_ns']:.1f} ns after EN, the limit {limit_ns - (EN_NS - 0.5):.1f} ns")
    assert inside["settle_ns"] < 0.8 * (STOP_NS - (EN_NS - 0.5))
    with pytest.raises(control.ControlError, match="too close to the end of the replica run"):
        control.replica_figures(_columns(((int(limit_ns) + 1, 20.0),), ()), VDD)


@pytest.mark.parametrize("signal, name", [("timer", "TIMER"), ("good", "GOOD"), ("trun", "TRUN"), ("en", "EN"),
                                          ("vok", "VOK")])
def test_missing_signal_fails_by_name(signal, name):
    with pytest.raises(control.ControlError, match=f"^{name} never rose"):
        control.replica_figures(_columns(flat=(signal,)), VDD)


# A 2 ns glitch of each signal ahead of its lasting rise. The timer restarts whenever TRUN drops, so
# every figure must be timed from the rise that lasts.
GLITCHES = {"trun": ("timer_ns", (35.0, 37.0)), "timer": ("start_ns", (60.0, 62.0)),
            "good": ("good_ns", (12.0, 14.0)), "vok": ("vok_ns", (12.0, 14.0))}


@pytest.mark.parametrize("signal", GLITCHES)
def test_glitch_before_the_lasting_rise_is_not_timed(signal):
    key, glitch = GLITCHES[signal]
    clean = control.replica_figures(_columns(), VDD)
    glitched = control.replica_figures(_columns(glitches={signal: glitch}), VDD)
    print(f"{signal} high over {glitch[0]:g} to {glitch[1]:g} ns: {key} {glitched[key]:.1f} ns against {clean[key]:.1f} ns")
    assert glitched[key] == pytest.approx(clean[key])


# read_columns

HEADER = "time v(en) v(xdut.timer) v(xdut.good) v(xdut.vok) v(xdut.css) v(xdut.csr) v(xdut.srefn) v(xdut.tcap) v(xdut.trun)"
ROWS = ["0.000000e+00 0 0 0 0 0 0 0 3 0", "1.000000e-09 3 0 0 0 0.1 0.1 0.7 3 0", "2.000000e-09 3 3 3 3 1.5 1.4 0.7 0 3"]


def _waves(tmp_path, lines):
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_columns_of_a_good_file(tmp_path):
    columns = control.read_columns(_waves(tmp_path, [HEADER, *ROWS]))
    assert list(columns) == ["time", *control.SIGNALS]
    assert columns["css"] == [0.0, 0.1, 1.5] and columns["trun"] == [0.0, 0.0, 3.0]


def test_read_columns_of_a_missing_file_fails(tmp_path):
    with pytest.raises(control.ControlError, match="no waveform file"):
        control.read_columns(tmp_path / "waves.txt")


@pytest.mark.parametrize("lines", [[], [HEADER], [HEADER, ROWS[0]]], ids=["empty", "header only", "one row"])
def test_read_columns_without_data_fails(tmp_path, lines):
    with pytest.raises(control.ControlError, match="no waveform data"):
        control.read_columns(_waves(tmp_path, lines))


def test_read_columns_short_line_fails(tmp_path):
    short = ROWS[1].rsplit(" ", 1)[0]
    with pytest.raises(control.ControlError, match=r"waves.txt:3: 9 fields, expected 10"):
        control.read_columns(_waves(tmp_path, [HEADER, ROWS[0], short, ROWS[2]]))


def test_read_columns_unreadable_number_fails(tmp_path):
    with pytest.raises(control.ControlError, match="waves.txt:3: not a number"):
        control.read_columns(_waves(tmp_path, [HEADER, ROWS[0], ROWS[1].replace("0.7", "1.5e-0x"), ROWS[2]]))


@pytest.mark.parametrize("garbled", ["nan", "inf", "-inf"])
def test_read_columns_non_finite_number_fails(tmp_path, garbled):
    with pytest.raises(control.ControlError):
        control.read_columns(_waves(tmp_path, [HEADER, ROWS[0], ROWS[1].replace("0.1 0.1", f"{garbled} 0.1"), ROWS[2]]))


def test_read_columns_wrong_header_fails(tmp_path):
    swapped = HEADER.replace("v(xdut.css) v(xdut.csr)", "v(xdut.csr) v(xdut.css)")
    with pytest.raises(control.ControlError):
        control.read_columns(_waves(tmp_path, [swapped, *ROWS]))


# check

def _point(start_ns, settle_ns):
    return {"start_ns": start_ns, "timer_ns": start_ns - 40.0, "settle_ns": settle_ns, "css_v": CSS_FINAL,
            "csr_v": CSR_FINAL, "good_ns": 10.0, "vok_ns": 20.0}


# settling at ss_cold, tt and ff_hot: once ss_cold's is the longest, once tt's own is
CHECK_SETTLES = {"ss_cold longest": {"ss_cold": 200.0, "tt": 120.0, "ff_hot": 90.0},
                 "tt longest": {"ss_cold": 200.0, "tt": 260.0, "ff_hot": 90.0}}


@pytest.mark.parametrize("settles, short", list(itertools.product(CHECK_SETTLES, ("ss_cold", "tt"))))
def test_timer_against_the_settling(settles, short):
    spec = OdometerSpec.load(SPEC)
    margin = spec.control.timer_margin
    settle = CHECK_SETTLES[settles]
    needed = {name: margin * max(settle["ss_cold"], value) for name, value in settle.items()}

    # just above at every corner
    figures = {name: _point(needed[name] * 1.001, value) for name, value in settle.items()}
    assert control.check(spec, [], figures) == []

    # just below at one corner, which is named and printed
    figures[short] = _point(needed[short] * 0.999, settle[short])
    reasoning = []
    assert control.check(spec, reasoning, figures) == [short]
    print(f"{settles}, {short} {needed[short] * 0.999:.1f} ns against {needed[short]:.1f} ns: {reasoning[-1]}")
    assert reasoning[-1].endswith(f"settling at {short}")


@pytest.mark.parametrize("missing", ["tt", "ss_cold"])
def test_corner_without_replica_figures_is_short(missing):
    # a corner whose timer never ran counts as short; without ss_cold nothing can be judged
    spec = OdometerSpec.load(SPEC)
    figures = {name: _point(1000.0, 100.0) for name in ("tt", "ss_cold", "ff_hot")}
    figures[missing] = {"error": "TIMER never rose through 1.5 V"}
    reasoning = []
    short = control.check(spec, reasoning, figures)
    assert short == (["tt"] if missing == "tt" else ["ff_hot", "ss_cold", "tt"])
    assert any("gives no figures: TIMER never rose" in line for line in reasoning)


def test_default_design_outlasts_the_settling_everywhere(design_dict):
    # size() builds a design whose timer is short, so that a planted fault can still be run; the default must not be
    assert design_dict["control"]["short_corners"] == []


# timer against a hand calculation

def _device(design_dict, name):
    found = [device for block in ("front", "control") for device in design_dict[block]["devices"] if device["name"] == name]
    assert len(found) == 1, name
    return found[0]


def _crossing(sweep, values, level):
    """The sweep value where values first cross level, either way, by linear interpolation"""
    for index in range(1, len(sweep)):
        low, high = values[index - 1] - level, values[index] - level
        if low == 0:
            return sweep[index - 1]
        if low * high < 0:
            return sweep[index - 1] + low / (low - high) * (sweep[index] - sweep[index - 1])
    raise AssertionError(f"no crossing of {level:g} between {sweep[0]:g} and {sweep[-1]:g}")


def _dc_sweep(folder, title, devices, sources, sweep, saved, resistors=False):
    """DC sweep of flat devices at tt and 27 C; returns the swept value and every saved node, by name"""
    models = kit.ngspice_models()
    lines = [f"* {title}", f".lib {models / kit.MOS_HV_LIB} {kit.MOS_HV_SECTIONS['tt']}"]
    if resistors:
        lines.append(f".lib {models / 'cornerRES.lib'} res_typ")
    lines += [".temp 27", *(netlist.device_line(device) for device in devices), "vvss VSS 0 0", *sources,
              ".control", "set wr_singlescale", "set wr_vecnames", f"dc {sweep}",
              "wrdata sweep.txt " + " ".join(f"v({node})" for node in saved), ".endc", ".end", ""]
    ngspice.execute("\n".join(lines), folder, timeout_s=60.0)

    rows = (Path(folder) / "sweep.txt").read_text().split("\n")
    data = [[float(field) for field in row.split()] for row in rows[1:] if row.strip()]
    assert len(data) > 100 and all(len(row) == len(saved) + 1 for row in data), f"{folder}/sweep.txt is short"
    return [row[0] for row in data], {node: [row[index + 1] for row in data] for index, node in enumerate(saved)}


def test_timer_delay_against_hand(design_dict, tmp_path):
    # take the capacitance from the drawn MIM
    mim = _device(design_dict, "XCT")
    assert mim["w"] == mim["l"] == design_dict["control"]["timer_side_um"]
    cap_f = MIM_FF_UM2 * mim["w"] ** 2 * 1e-15

    # scale the sinks' diode current, two units of 40 uA, by the copy's width
    copy = _device(design_dict, "XTI")
    sink_w = design_dict["front"]["sink_w_um"]
    diodes = [_device(design_dict, f"XMSND{unit}") for unit in (1, 2)]
    assert all(diode["w"] == sink_w and diode["l"] == copy["l"] for diode in diodes)
    current_a = copy["w"] / (2 * sink_w) * SINK_DIODE_UA * 1e-6

    # sweep TMR for its switching threshold, where TIMER equals TCAP
    inverter = [_device(design_dict, name) for name in ("XPTMR", "XNTMR")]
    assert [(device["w"], device["l"]) for device in inverter] == [(2.0, 0.45), (1.0, 0.45)]
    tcap, nodes = _dc_sweep(tmp_path, "TMR inverter at tt, 27 C, VDD 3.0 V", inverter,
                            [f"vvdd VDD 0 {VDD:g}", "vtcap TCAP 0 0"], "vtcap 0 3 1m", ["TIMER"])
    switch_v = _crossing(tcap, [timer - value for timer, value in zip(nodes["TIMER"], tcap)], 0.0)

    hand_ns = cap_f * (VDD - switch_v) / current_a * 1e9
    simulated_ns = design_dict["control"]["corners"]["tt"]["timer_ns"]
    print(f"timer at tt: {cap_f * 1e15:.1f} fF, {current_a * 1e6:.3f} uA, TMR switches at {switch_v:.3f} V, "
          f"hand {hand_ns:.1f} ns, replica {simulated_ns:.1f} ns ({simulated_ns / hand_ns - 1:+.1%})")
    assert abs(simulated_ns - hand_ns) <= TIMER_TOLERANCE * hand_ns


# power-good trip against the divider ratio

def test_power_good_trip_against_the_divider(design_dict, tmp_path):
    # rebuild the power-good devices from the design's sizes
    sizes = SimpleNamespace(**design_dict["control"])
    devices = control_circuit.power_good(sizes)
    assert devices == [device for device in design_dict["control"]["devices"] if device["role"] == "power good"]
    devices += control_circuit.comparator_bias(sizes)

    # feed SREFP from the sink reference's PMOS diode
    diode = _device(design_dict, "XMSPD")
    assert (diode["w"], diode["l"]) == (front_circuit.REFERENCE_PMOS_W_UM, front_circuit.REFERENCE_PMOS_L_UM)
    devices.append(diode)

    # sweep VDD with EN high
    sources = [f"vvdd VDD 0 {VDD:g}", "venb ENB 0 0", "ven EN VDD 0", "vvref VREF 0 0.9", f"isrefp SREFP 0 {REFERENCE_FEED_UA:g}u"]
    vdd, nodes = _dc_sweep(tmp_path, "power-good trip at tt, 27 C, VDD swept", devices, sources, "vvdd 2.6 3.0 1m",
                           ["GOOD"], resistors=True)
    trip_v = _crossing(vdd, [good - supply / 2 for good, supply in zip(nodes["GOOD"], vdd)], 0.0)

    hand_v = 0.9 * sizes.good_units / sizes.good_bottom_units
    print(f"power good at tt: {sizes.good_units} units, tap {sizes.good_bottom_units} above VSS, "
          f"hand {hand_v:.3f} V, simulated {trip_v:.3f} V ({(trip_v - hand_v) * 1e3:+.1f} mV)")
    assert nodes["GOOD"][0] < vdd[0] / 2 < vdd[-1] / 2 < nodes["GOOD"][-1]
    assert abs(trip_v - hand_v) <= TRIP_TOLERANCE_V
