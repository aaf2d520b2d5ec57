"""Measurement control sizing: power good, regulation window and settling timer"""

from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

from .. import kit, netlist, ngspice
from .. import tables as tables_module
from ..circuits import control as circuit
from ..circuits.front import FEED_UA, REFERENCE_PMOS_L_UM, REFERENCE_PMOS_W_UM, SINK_UNIT_UA
from ..spec import OdometerSpec
from .characterisation import pool_size
from .ldo import _rppd_length_um, _snap

# divider units and the trip error allowed for the fewest of them
MAX_DIVIDER_UNITS = 40
TRIP_TOLERANCE_V = 0.005

# the replica runs at the count rows' supply
REPLICA_VDD = 3.0
# the pair's sources sit about this far above VSS
VSB = 0.25
EN_AT_NS = 5.0
# the settling is judged to 2 mV, so the replica's step is coarser than the count bench's
REPLICA_STEP_NS = 1.0
# The chain supplies have settled once each stays within SETTLED_MV of its final value and their
# difference within SETTLED_DIFFERENCE_MV of its own; a common error changes both chains alike.
SETTLED_MV = 2.0
SETTLED_DIFFERENCE_MV = 0.2
SIGNALS = ("en", "timer", "good", "vok", "css", "csr", "srefn", "tcap", "trun")


class ControlError(ValueError):
    pass


def divider_units(vref: float, trip_v: float) -> tuple[int, int]:
    """Total and bottom units of the fewest equal units whose tap reaches vref at trip_v"""
    best = None
    for total in range(2, MAX_DIVIDER_UNITS + 1):
        for bottom in range(1, total):
            error = abs(vref * total / bottom - trip_v)
            if best is None or error < best[0] - 1e-12:
                best = (error, total, bottom)
            if error <= TRIP_TOLERANCE_V:
                return total, bottom
    if best[0] > TRIP_TOLERANCE_V:
        raise ControlError(f"no divider of at most {MAX_DIVIDER_UNITS} equal units trips within "
                           f"{TRIP_TOLERANCE_V * 1e3:g} mV of {trip_v:g} V")
    return best[1], best[2]


def window_offset_v(table, tail_a: float, narrow_w_um: float) -> float:
    """Input offset of a window comparator from its unequal pair at half the tail current each, in V"""
    half = tail_a / 2
    wide = table.vgs_for_density(half / circuit.WINDOW_PAIR_W_UM, l=circuit.WINDOW_PAIR_L_UM, vds=1.0, vsb=VSB)
    narrow = table.vgs_for_density(half / narrow_w_um, l=circuit.WINDOW_PAIR_L_UM, vds=1.0, vsb=VSB)
    return narrow - wide


def window_width_um(table, tail_a: float, offset_v: float) -> float:
    """Width of the narrow input device that gives the window its offset"""
    half = tail_a / 2
    wide = table.vgs_for_density(half / circuit.WINDOW_PAIR_W_UM, l=circuit.WINDOW_PAIR_L_UM, vds=1.0, vsb=VSB)
    density = table.lookup("ID_W", l=circuit.WINDOW_PAIR_L_UM, vgs=wide + offset_v, vds=1.0, vsb=VSB)
    return half / density


def timer_delay_ns(cap_ff: float, current_ua: float, vdd: float, trip_share: float = 0.5) -> float:
    """Hand estimate: TCAP falls from VDD to the inverter's trip at the mirrored current"""
    return cap_ff * 1e-15 * vdd * (1 - trip_share) / (current_ua * 1e-6) * 1e9


def replica_deck(design: dict, corner: kit.Corner, vdd: float, stop_ns: float) -> str:
    """The odometer cell with START held low, from EN rising: the chain supplies settle and the timer
    runs, but no chain switches"""
    held = dict(design, back=dict(design["back"], devices=[
        device for device in design["back"]["devices"] if device["role"] != "START"]))
    cell = netlist.odometer(held).replace(".ends", "VSTART START VSS 0\nVSTARTB STARTB VDD 0\n.ends")
    models = kit.ngspice_models()
    lines = [f"* measurement control replica at {corner.process} {corner.temp:g} C, VDD {vdd:g} V",
             f".lib {models / kit.MOS_HV_LIB} {kit.MOS_HV_SECTIONS[corner.process]}",
             f".lib {models / 'cornerRES.lib'} res_{corner.res}",
             f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
             f".temp {corner.temp:g}",
             netlist.pass_pair(design), cell,
             f"vvdd vdd 0 {vdd:g}", "vref vref 0 0.9", "ibias 0 ibias 2u", "cibias ibias 0 1p",
             f"ven en 0 pwl(0 0 {EN_AT_NS:g}n 0 {EN_AT_NS + 0.2:g}n {vdd:g})",
             "xdut vdd 0 vout vout vref ibias en c3 c2 c1 c0 odometer",
             *(f"rc{bit} c{bit} 0 1meg" for bit in range(4)),
             f".param vdd={vdd:g}", netlist.nodeset(design),
             ".nodeset v(vout)=1.2 v(ibias)=0.75",
             ".option rshunt=1e12 klu method=gear",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {REPLICA_STEP_NS:g}n {stop_ns:g}n",
             "wrdata waves.txt " + " ".join(f"v({name})" if name == "en" else f"v(xdut.{name})" for name in SIGNALS),
             ".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(path: Path) -> dict:
    """Columns of the replica's wrdata file, checked against its header"""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ControlError(f"no waveform file {path} ({error.strerror})") from error
    if len(lines) < 3:
        raise ControlError(f"{path}: no waveform data")
    wanted = ["time", *(f"v({name})" if name == "en" else f"v(xdut.{name})" for name in SIGNALS)]
    if lines[0].split() != wanted:
        raise ControlError(f"{path}: columns {lines[0].strip()}, expected {' '.join(wanted)}")
    columns = {key: [] for key in ("time", *SIGNALS)}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise ControlError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ControlError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise ControlError(f"{path}:{number}: not a finite number in '{line.strip()}'")
        for key, value in zip(columns, values):
            columns[key].append(value)
    return columns


def rise_time(time: list, values: list, level: float, what: str) -> float:
    """The last rise through level, the one that lasts; the timer restarts whenever one of its
    conditions drops, so an earlier glitch must not set a figure"""
    found = None
    for index in range(1, len(time)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            found = time[index - 1] + share * (time[index] - time[index - 1])
    if found is None:
        raise ControlError(f"{what} never rose through {level:g} V")
    return found


def settled_at(time: list, values: list, final: float, tolerance: float) -> float:
    """The last time values were further than tolerance from final"""
    outside = [at for at, value in zip(time, values) if abs(value - final) > tolerance]
    return outside[-1] if outside else time[0]


def replica_figures(columns: dict, vdd: float) -> dict:
    """Timer delay, the GOOD and VOK delays and the chain supplies' settling, from EN rising, in ns"""
    time = columns["time"]
    half = vdd / 2
    t_en = rise_time(time, columns["en"], half, "EN")
    t_timer = rise_time(time, columns["timer"], half, "TIMER")
    figures = {"start_ns": (t_timer - t_en) * 1e9,
               "timer_ns": (t_timer - rise_time(time, columns["trun"], half, "TRUN")) * 1e9,
               "good_ns": (rise_time(time, columns["good"], half, "GOOD") - t_en) * 1e9,
               "vok_ns": (rise_time(time, columns["vok"], half, "VOK") - t_en) * 1e9}
    for key in ("css", "csr"):
        final = columns[key][-1]
        figures[f"{key}_v"] = final
        figures[f"{key}_settle_ns"] = (settled_at(time, columns[key], final, SETTLED_MV * 1e-3) - t_en) * 1e9
    difference = [stressed - reference for stressed, reference in zip(columns["css"], columns["csr"])]
    figures["difference_settle_ns"] = (settled_at(time, difference, difference[-1], SETTLED_DIFFERENCE_MV * 1e-3) - t_en) * 1e9
    figures["settle_ns"] = max(figures["css_settle_ns"], figures["csr_settle_ns"], figures["difference_settle_ns"])
    # the stop must leave the supplies a fifth of the run to show that they stay settled
    if figures["settle_ns"] > 0.8 * (time[-1] - t_en) * 1e9:
        raise ControlError(f"the chain supplies settle only {figures['settle_ns']:.0f} ns after EN, too close to the "
                           f"end of the replica run")
    return figures


def characterise(design: dict, runs: Path, stop_ns: float, jobs: int | None = None) -> dict:
    """The replica at every signed-off corner, at the count rows' supply"""
    models = f"* models {tables_module.model_hash()}"

    def one(name):
        folder = Path(runs) / f"control_{name}"
        deck = models + "\n" + replica_deck(design, kit.CORNERS[name], REPLICA_VDD, stop_ns)
        try:
            if (folder / "deck.sp").read_text() != deck or not (folder / "waves.txt").is_file():
                raise OSError
        except OSError:
            ngspice.execute(deck, folder, timeout_s=600.0)
        # A design whose timer never runs (a planted fault of the regulator, say) is still built,
        # so that its benches can show the fault; the corner then has no figures.
        try:
            return name, replica_figures(read_columns(folder / "waves.txt"), REPLICA_VDD)
        except ControlError as error:
            return name, {"error": str(error)}

    with ThreadPoolExecutor(max_workers=pool_size(jobs)) as pool:
        return dict(pool.map(one, kit.CORNERS))


def size(spec: OdometerSpec, reasoning: list, tables, sink_w_um: float, sink_l_um: float) -> SimpleNamespace:
    """Device sizes of the measurement control; the replica runs once the whole cell is drawn"""
    control, vref = spec.control, spec.regulator.vref
    tail = control.comparator_tail_ua * 1e-6

    # power good: a divider of equal rppd units against VREF, switched on by EN
    total, bottom = divider_units(vref, control.good_trip_v)
    unit_l = _rppd_length_um(control.good_unit_kohm * 1e3, circuit.DIVIDER_W_UM)
    trip = vref * total / bottom
    reasoning.append(
        f"control: power good from {total} equal rppd units of {control.good_unit_kohm:g} kohm (W/L = "
        f"{circuit.DIVIDER_W_UM:g}/{unit_l:g} um), the tap GD {bottom} units above VSS, so VDD trips at "
        f"{vref:g} V x {total}/{bottom} = {trip:.3f} V; {REPLICA_VDD / (total * control.good_unit_kohm * 1e3) * 1e6:.1f} uA at "
        f"{REPLICA_VDD:g} V, only while EN is high")

    # comparators: a bias diode fed from SREFP, one tail unit for each window comparator and
    # several for the power good; the window's narrow input device is the widest that any corner
    # needs, so that the window is nowhere wider than its share of VREF
    bias_ua = circuit.BIAS_DIODE_UNITS * control.comparator_tail_ua
    bias_w = max(_snap(REFERENCE_PMOS_W_UM * bias_ua / FEED_UA), kit.HV_PMOS_MIN_W_UM)
    good_units = max(1, round(control.good_tail_ua / control.comparator_tail_ua))
    offset = control.regulation_share * vref
    widest = max(window_width_um(tables.get(kit.HV_NMOS, corner.process, corner.temp), tail, offset)
                 for corner in kit.CORNERS.values())
    window_w = math.ceil(round(widest * 100, 6)) / 100
    if not 0 < window_w < circuit.WINDOW_PAIR_W_UM:
        raise ControlError(f"the regulation window needs an input device of {window_w:g} um against "
                           f"{circuit.WINDOW_PAIR_W_UM:g} um")
    offsets = {name: window_offset_v(tables.get(kit.HV_NMOS, corner.process, corner.temp), tail, window_w)
               for name, corner in kit.CORNERS.items()}
    reasoning.append(
        f"control: comparator bias diode CBN of {circuit.BIAS_DIODE_UNITS} units of W/L = {circuit.BIAS_W_UM:g}/"
        f"{circuit.BIAS_L_UM:g} um at {bias_ua:g} uA, fed from SREFP by a PMOS of W/L = {bias_w:g}/{REFERENCE_PMOS_L_UM:g} um "
        f"through a switch that EN closes, so that no comparator draws current while EN is low; one tail unit of "
        f"{control.comparator_tail_ua:g} uA for each window comparator and {good_units} for the power good")
    reasoning.append(
        f"control: the regulation window's input devices are {window_w:g} um against {circuit.WINDOW_PAIR_W_UM:g} um, an offset "
        f"of " + ", ".join(f"{value * 1e3:.1f} mV ({value / vref * 100:.2f} %) at {name}" for name, value in offsets.items())
        + f" (tables, at most {control.regulation_share * 100:g} % of VREF at every corner)")

    # settling timer: a copy of the sink current into a MIM from VDD
    timer_w = _snap(sink_w_um * control.timer_ua / SINK_UNIT_UA)
    cap_ff = control.timer_ua * 1e-6 * control.timer_ns * 1e-9 / (REPLICA_VDD / 2) * 1e15
    side = round(math.sqrt(cap_ff / kit.CMIM_FF_UM2), 2)
    cap_ff = kit.CMIM_FF_UM2 * side * side
    reasoning.append(
        f"control: settling timer of {cap_ff:.0f} fF ({side:g} um square MIM) charged by a copy of the sink current, "
        f"W = {timer_w:g} um for {control.timer_ua:g} uA; hand estimate {timer_delay_ns(cap_ff, control.timer_ua, REPLICA_VDD):.0f} ns "
        f"at {REPLICA_VDD:g} V with the inverter tripping at half VDD")
    return SimpleNamespace(bias_w_um=bias_w, good_units_tail=good_units, good_units=total, good_bottom_units=bottom,
                           good_unit_l_um=unit_l, trip_v=round(trip, 4), window_w_um=window_w, timer_w_um=timer_w,
                           timer_side_um=side,
                           timer_cap_ff=round(cap_ff, 1),
                           window_offset_mv={name: round(value * 1e3, 2) for name, value in offsets.items()})


def check(spec: OdometerSpec, reasoning: list, figures: dict) -> list:
    """The corners where TIMER does not outlast timer_margin times the chain supplies' settling, at
    that corner and at ss_cold, or where the replica gave no figures; each is printed"""
    margin = spec.control.timer_margin
    missing = [name for name, point in figures.items() if "error" in point]
    for name in missing:
        reasoning.append(f"control: {name} at {REPLICA_VDD:g} V: the replica gives no figures: {figures[name]['error']}")
    if "ss_cold" in missing:
        return sorted(figures)
    slow = figures["ss_cold"]["settle_ns"]
    for name, point in figures.items():
        if name in missing:
            continue
        reasoning.append(
            f"control: {name} at {REPLICA_VDD:g} V: TIMER {point['start_ns']:.1f} ns after EN, of which the timer "
            f"{point['timer_ns']:.1f} ns from TRUN, chain supplies settled "
            f"within {SETTLED_MV:g} mV, and their difference within {SETTLED_DIFFERENCE_MV:g} mV, after {point['settle_ns']:.1f} ns (CSS {point['css_v']:.3f} V, CSR "
            f"{point['csr_v']:.3f} V), GOOD after {point['good_ns']:.1f} ns, VOK after {point['vok_ns']:.1f} ns; "
            f"TIMER over the settling at ss_cold {point['start_ns'] / slow:.2f}, at this corner "
            f"{point['start_ns'] / point['settle_ns']:.2f}")
    short = missing + [name for name, point in figures.items()
                       if name not in missing and point["start_ns"] < margin * max(slow, point["settle_ns"])]
    if short:
        reasoning.append(f"control: the settling timer does not outlast {margin:g} times the chain supplies' settling "
                         f"at {', '.join(sorted(short))}")
    return sorted(short)
