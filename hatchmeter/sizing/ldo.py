"""LDO core sizing: error amplifier, divider, capacitors, pull-up and minimum load"""

from __future__ import annotations

import math
from dataclasses import dataclass

from .. import kit
from ..circuits.ldo import PULLUP_L_UM, PULLUP_SENSE_L_UM, PULLUP_SENSE_W_UM, PULLUP_W_UM, devices
from ..devices import mim_pf
from ..spec import OdometerSpec

TYPICAL = ("tt", 27.0)
HOT = ("ff", 125.0)

# bias unit, of which the tail, the minimum load and the sink reference are copies
# It is short, because the 2 uA of IBIAS must recharge every gate on that node quickly
# when a measurement switches the sink reference on.
BIAS_LENGTH_UM = 1.0
BIAS_GM_ID = 10.0

# rppd width of the divider units and of the Miller network's zero resistor
DIVIDER_W_UM = 1.0
ZERO_W_UM = 1.0

# size() refuses a design whose predicted phase margin is lower, with no load capacitance or the largest
MIN_PHASE_MARGIN_DEG = 50.0

# operating points for the lookups
PAIR_VDS = 1.5
PAIR_VSB = 0.3
MIRROR_VDS = 1.0


def _snap(value: float, step: float = 0.01) -> float:
    return round(round(value / step) * step, 6)


def _width_for_gm_id(table, current_a: float, gm_id: float, length_um: float, vds: float, vsb: float = 0.0,
                     fingers: int = 1) -> tuple[float, float]:
    """Width in um, on a 10 nm finger grid, and VGS for a current at a gm/ID"""
    density = table.lookup("ID_W", l=length_um, vds=vds, vsb=vsb, gm_id=gm_id)
    vgs = table.vgs_for_gm_id(gm_id, l=length_um, vds=vds, vsb=vsb)
    finger = max(_snap(current_a / density / fingers), kit.HV_PMOS_MIN_W_UM)
    return finger * fingers, vgs


def _rppd_length_um(resistance_ohm: float, width_um: float) -> float:
    body = resistance_ohm - 2 * kit.RPPD_END_OHM_UM / width_um
    return _snap(body / kit.RPPD_SHEET_OHM * width_um)


def _rppd_ohm(length_um: float, width_um: float) -> float:
    return kit.RPPD_SHEET_OHM * length_um / width_um + 2 * kit.RPPD_END_OHM_UM / width_um


@dataclass(frozen=True)
class Loop:
    """Small-signal elements of the two-stage loop at one operating point

    The error amplifier drives the gate node (c_gate) with beta gm1, the pass device drives VOUT (c_out)
    with gm2, and the Miller network joins the two: c_direct straight across, and c_series in series
    with r_zero; c_direct holds the pass device's drain overlap too. The mirror pole adds its doublet at
    twice its frequency, and the FB node a pole of the divider against the feedback gate.
    """
    beta_gm1: float
    gm2: float
    c_gate: float
    c_out: float
    c_direct: float
    c_series: float
    r_zero: float
    mirror_hz: float
    feedback_hz: float = math.inf


def loop_gain(frequency: float, loop: Loop) -> complex:
    """Loop gain by nodal analysis of the gate and output nodes, the stages' own conductances left out"""
    s = 2j * math.pi * frequency
    miller = s * loop.c_direct + s * loop.c_series / (1 + s * loop.r_zero * loop.c_series)
    denominator = s * loop.c_gate * s * loop.c_out + miller * (s * loop.c_gate + s * loop.c_out + loop.gm2)
    mirror = (1 + s / (4 * math.pi * loop.mirror_hz)) / (1 + s / (2 * math.pi * loop.mirror_hz))
    feedback = 1 / (1 + s / (2 * math.pi * loop.feedback_hz))
    return loop.beta_gm1 * (loop.gm2 - miller) / denominator * mirror * feedback


def crossing(loop: Loop) -> tuple[float, float]:
    """Unity-gain frequency and phase margin at the first fall of the loop gain through 1

    A sweep of 100 points a decade from 1 kHz to 1 GHz finds the first fall, and bisection refines it.
    """
    sweep = [1e3 * 10 ** (step / 100) for step in range(601)]
    above = [abs(loop_gain(frequency, loop)) > 1 for frequency in sweep]
    falls = [index for index in range(1, len(sweep)) if above[index - 1] and not above[index]]
    if not above[0] or not falls:
        raise ValueError("the predicted loop gain does not fall through 1 between 1 kHz and 1 GHz")
    low, high = sweep[falls[0] - 1], sweep[falls[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, loop)) > 1:
            low = middle
        else:
            high = middle
    ugf = math.sqrt(low * high)
    gain = loop_gain(ugf, loop)
    return ugf, 180.0 + math.degrees(math.atan2(gain.imag, gain.real))


def output_pole_hz(loop: Loop) -> float:
    """The output pole once the whole Miller capacitance has split it from the gate pole"""
    cc = loop.c_direct + loop.c_series
    return loop.gm2 * cc / (loop.c_gate * loop.c_out + cc * (loop.c_gate + loop.c_out)) / (2 * math.pi)


def worst_point(figures: dict) -> tuple:
    """The point, and its (UGF, phase margin, output pole), of the least phase margin"""
    return min(figures.items(), key=lambda item: item[1][1])


def _pass_at_floor(tables, corner, pass_pair, current_a, vsd):
    """Vsg, gm, gate capacitance to ground with the source overlap, and drain overlap of the whole pass device"""
    table = tables.get(kit.HV_PMOS, *corner)
    width = pass_pair.main_width_um + pass_pair.sense_width_um
    vsg = table.vgs_for_density(current_a / width, l=pass_pair.length_um, vds=vsd)
    gm = table.lookup("GM_ID", l=pass_pair.length_um, vgs=vsg, vds=vsd) * current_a
    overlap = kit.OVERLAP_FF_UM[kit.HV_PMOS] * 1e-15 * width
    return vsg, gm, table.lookup("CGG_W", l=pass_pair.length_um, vgs=vsg, vds=vsd) * width + overlap, overlap


def size(spec: OdometerSpec, reasoning: list, tables, pass_pair) -> dict:
    ldo = spec.ldo
    regulator = spec.regulator
    nmos = tables.get(kit.HV_NMOS, *TYPICAL)
    pmos = tables.get(kit.HV_PMOS, *TYPICAL)
    beta = regulator.vref / regulator.vout

    # bias diode and tail
    ibias = regulator.ibias_ua * 1e-6
    bias_w, bias_vgs = _width_for_gm_id(nmos, ibias, BIAS_GM_ID, BIAS_LENGTH_UM, vds=1.0)
    tail = ldo.tail_ratio * ibias
    reasoning.append(
        f"ldo: bias diode W/L = {bias_w:g}/{BIAS_LENGTH_UM:g} um at gm/ID {BIAS_GM_ID:g} /V for IBIAS = {regulator.ibias_ua:g} uA "
        f"(Vgs {bias_vgs:.3f} V, tt 27 C); tail of {ldo.tail_ratio} equal units, {tail * 1e6:g} uA")

    # input pair, FB on the diode side so that the output follows FB
    half = tail / 2
    pair_w, pair_vgs = _width_for_gm_id(nmos, half, ldo.pair_gm_id, ldo.pair_length_um, PAIR_VDS, PAIR_VSB, fingers=2)

    # The tail sits at VREF less the pair's Vgs, far below the diode's Vds, so it carries less.
    tail_vds = regulator.vref - pair_vgs
    tail_actual = ldo.tail_ratio * nmos.lookup("ID_W", l=BIAS_LENGTH_UM, vgs=bias_vgs, vds=tail_vds) * bias_w
    gm1 = ldo.pair_gm_id * tail_actual / 2
    reasoning.append(
        f"ldo: input pair W/L = {pair_w:g}/{ldo.pair_length_um:g} um (2 fingers) at {half * 1e6:g} uA, gm/ID = {ldo.pair_gm_id:g} /V, "
        f"ID/W = {half / pair_w * 1e6:.3f} uA/um, Vgs = {pair_vgs:.3f} V from the {kit.HV_NMOS} table at tt 27 C, "
        f"Vds {PAIR_VDS} V, Vsb {PAIR_VSB} V; the tail at Vds {tail_vds:.3f} V carries {tail_actual * 1e6:.2f} uA, "
        f"so gm1 = {gm1 * 1e6:.1f} uS")

    # PMOS mirror load
    mirror_w, mirror_vsg = _width_for_gm_id(pmos, half, ldo.mirror_gm_id, ldo.mirror_length_um, MIRROR_VDS)
    gm3 = ldo.mirror_gm_id * half
    reasoning.append(
        f"ldo: mirror load W/L = {mirror_w:g}/{ldo.mirror_length_um:g} um at gm/ID = {ldo.mirror_gm_id:g} /V, "
        f"Vsg = {mirror_vsg:.3f} V from the {kit.HV_PMOS} table at tt 27 C: gm3 = {gm3 * 1e6:.1f} uS")

    # output capacitor of MIM devices no larger than rule MIM.g allows
    max_side = math.floor(math.sqrt(kit.CMIM_MAX_AREA_UM2))
    unit_pf = mim_pf(max_side)
    count = max(1, round(spec.ldo.cout_pf / unit_pf))
    cout_pf = count * unit_pf
    reasoning.append(
        f"ldo: output capacitor {count} cap_cmim of {max_side} x {max_side} um ({unit_pf:.2f} pF each, rule MIM.g "
        f"{kit.CMIM_MAX_AREA_UM2:g} um2) = {cout_pf:.1f} pF for {spec.ldo.cout_pf:g} pF")

    # divider of four equal rppd units, R1/R2 = 1/3
    divider_current = ldo.divider_current_ua * 1e-6
    unit_ohm = regulator.vout / divider_current / 4
    divider_l = _rppd_length_um(unit_ohm, DIVIDER_W_UM)
    reasoning.append(
        f"ldo: divider of 4 equal rppd units of {unit_ohm / 1e3:.1f} kohm (W/L = {DIVIDER_W_UM:g}/{divider_l:g} um), "
        f"one above FB and three below, R1/R2 = 1/3, {ldo.divider_current_ua:g} uA at VOUT = {regulator.vout:g} V")

    # minimum load, with the divider, of about min_load_ua_per_pf for each pF
    # It is a sink of bias units, so that it does not grow at the low resistor corner.
    floor = ldo.min_load_ua_per_pf * cout_pf * 1e-6
    load_current = floor - divider_current
    if load_current <= 0:
        raise ValueError(f"the divider's {ldo.divider_current_ua:g} uA already exceeds the minimum load of {floor * 1e6:.1f} uA")
    # A unit at VOUT carries more than the diode, whose Vds is only its Vgs.
    unit_current = nmos.lookup("ID_W", l=BIAS_LENGTH_UM, vgs=bias_vgs, vds=regulator.vout) * bias_w
    sinks = max(1, round(load_current / unit_current))
    floor = divider_current + sinks * unit_current
    reasoning.append(
        f"ldo: minimum load {ldo.min_load_ua_per_pf:g} uA/pF x {cout_pf:.1f} pF with the divider, so {sinks} bias units "
        f"of {unit_current * 1e6:.2f} uA each at Vds {regulator.vout:g} V sink {sinks * unit_current * 1e6:.1f} uA from VOUT, "
        f"and the pass device carries at least {floor * 1e6:.1f} uA")

    # mirror pole, with both gates and their overlaps on both sides
    mirror_c = 2 * (pmos.lookup("CGG_W", l=ldo.mirror_length_um, vgs=mirror_vsg, vds=mirror_vsg)
                    + 2 * kit.OVERLAP_FF_UM[kit.HV_PMOS] * 1e-15) * mirror_w
    mirror = gm3 / (2 * math.pi * mirror_c)

    # FB node: the divider's Thevenin resistance against the feedback device's gate with its overlaps,
    # and the rppd body capacitance (kit ca and cp) of the two units that meet at FB
    fb_gate = (nmos.lookup("CGG_W", l=ldo.pair_length_um, vgs=pair_vgs, vds=PAIR_VDS, vsb=PAIR_VSB)
               + 2 * kit.OVERLAP_FF_UM[kit.HV_NMOS] * 1e-15) * pair_w
    unit_body = (kit.RPPD_AREA_AF_UM2 * DIVIDER_W_UM * divider_l + kit.RPPD_PERIMETER_AF_UM * 2 * (DIVIDER_W_UM + divider_l)) * 1e-18
    fb_c = fb_gate + 2 * unit_body
    fb_r = unit_ohm * 3 / 4
    fb_pole = 1 / (2 * math.pi * fb_r * fb_c)

    # Miller network: the whole capacitance from the integrator's unity-gain frequency, a share of it
    # straight across and the rest in series with the zero resistor
    pass_vsd = spec.supply.vdd_min - regulator.vout
    cc = beta * gm1 / (2 * math.pi * ldo.ugf_mhz * 1e6)
    sides = []
    for share in (ldo.miller_direct_share, 1 - ldo.miller_direct_share):
        side = _snap(math.sqrt(share * cc * 1e15 / kit.CMIM_FF_UM2), 0.1)
        if side > max_side:
            raise ValueError(f"the Miller capacitor needs {share * cc * 1e12:.2f} pF in one branch, "
                             f"more than one MIM device of {kit.CMIM_MAX_AREA_UM2:g} um2")
        if side < kit.CMIM_MIN_SIDE_UM:
            raise ValueError(f"the Miller capacitor's share of {share * cc * 1e12:.3f} pF in one branch is below "
                             f"the smallest MIM device, {kit.CMIM_MIN_SIDE_UM:g} um on a side")
        sides.append(side)
    direct_side, series_side = sides
    direct_pf, series_pf = mim_pf(direct_side), mim_pf(series_side)
    zero_l = _rppd_length_um(1 / (2 * math.pi * ldo.zero_mhz * 1e6 * series_pf * 1e-12), ZERO_W_UM)
    zero_ohm = _rppd_ohm(zero_l, ZERO_W_UM)
    reasoning.append(
        f"ldo: Miller capacitor beta gm1 / (2 pi x {ldo.ugf_mhz:g} MHz) = {cc * 1e12:.2f} pF, "
        f"{ldo.miller_direct_share:g} of it straight from GATE to VOUT, one cap_cmim of {direct_side:g} x {direct_side:g} um "
        f"= {direct_pf:.2f} pF, and the rest in series with a zero resistor, one cap_cmim of {series_side:g} x {series_side:g} um "
        f"= {series_pf:.2f} pF and rppd W/L = {ZERO_W_UM:g}/{zero_l:g} um = {zero_ohm / 1e3:.1f} kohm for a left-half-plane "
        f"zero at {ldo.zero_mhz:g} MHz; mirror pole gm3 / (2 Cgg3) = {mirror / 1e6:.1f} MHz with the overlaps; "
        f"FB pole {fb_r / 1e3:.0f} kohm x {fb_c * 1e15:.0f} fF (feedback gate {fb_gate * 1e15:.0f} fF and two divider units) "
        f"= {fb_pole / 1e6:.1f} MHz")

    def predict(corner, cload_pf, current):
        vsg, gm2, cgate, overlap = _pass_at_floor(tables, corner, pass_pair, current, pass_vsd)
        loop = Loop(beta_gm1=beta * gm1, gm2=gm2, c_gate=cgate, c_out=(cout_pf + cload_pf) * 1e-12,
                    c_direct=direct_pf * 1e-12 + overlap, c_series=series_pf * 1e-12, r_zero=zero_ohm,
                    mirror_hz=mirror, feedback_hz=fb_pole)
        return (vsg, gm2, cgate, output_pole_hz(loop)) + crossing(loop)

    # predicted loop at tt, and at 125 C where the pass device is weakest, with no load capacitance and
    # with the largest, at no load and at full load
    cload_max = spec.output_load.cload_max_pf
    full = floor + spec.output_load.iload_max_ma * 1e-3
    figures = {}
    for label, corner in (("tt 27 C", TYPICAL), ("ff 125 C", HOT)):
        for load, current in (("no load", floor), ("full load", full)):
            for cload_pf in (0.0, cload_max):
                vsg, gm2, cgate, pole, ugf, phase_margin = predict(corner, cload_pf, current)
                figures[corner, load, cload_pf] = (ugf, phase_margin, pole)
                reasoning.append(
                    f"ldo: {load} at {label} and {cload_pf:g} pF on VOUT: pass device at {current * 1e6:.1f} uA, "
                    f"Vsg {vsg:.3f} V, gm2 = {gm2 * 1e3:.3f} mS, Cgate = {cgate * 1e12:.2f} pF with the source overlap; output pole "
                    f"gm2 Cc / (Cg Co + Cc (Cg + Co)) = {pole / 1e6:.2f} MHz with Co = {cout_pf + cload_pf:.1f} pF: "
                    f"UGF {ugf / 1e6:.2f} MHz, phase margin {phase_margin:.1f} deg (gm1 and the mirror at tt 27 C)")
    (corner, load, cload_pf), (_, worst_margin, _) = worst_point(figures)
    if worst_margin < MIN_PHASE_MARGIN_DEG:
        raise ValueError(f"the predicted phase margin is {worst_margin:.1f} deg at {load}, {corner[0]} {corner[1]:g} C and "
                         f"{cload_pf:g} pF on VOUT, below {MIN_PHASE_MARGIN_DEG:g} deg")
    ugf, phase_margin, pole = figures[TYPICAL, "no load", 0.0]
    ugf_max, phase_margin_max, pole_max = figures[TYPICAL, "no load", cload_max]
    hot_margin, hot_margin_max = figures[HOT, "no load", 0.0][1], figures[HOT, "no load", cload_max][1]

    # pull-up of the pass gate while no bias flows
    reasoning.append(
        f"ldo: gate pull-up {PULLUP_W_UM:g}/{PULLUP_L_UM:g} um, on while NB is high; a bias unit pulls NB down "
        f"against a {PULLUP_SENSE_W_UM:g}/{PULLUP_SENSE_L_UM:g} um PMOS once IBIAS flows, and an inverter turns the pull-up off")

    # offset at the output from the kit's mismatch coefficients
    def relative(model, width_um, length_um):
        beta_pct = kit.MISMATCH_BETA_PCT_UM[model] / math.sqrt(width_um * length_um) / 100
        geometry = kit.MISMATCH_DL_NM * 1e-3 * math.hypot(1 / width_um, 1 / length_um)
        return math.hypot(beta_pct, geometry)

    vth_pair = kit.MISMATCH_VTH_MV_UM[kit.HV_NMOS] * 1e-3 / math.sqrt(pair_w * ldo.pair_length_um)
    vth_mirror = kit.MISMATCH_VTH_MV_UM[kit.HV_PMOS] * 1e-3 / math.sqrt(mirror_w * ldo.mirror_length_um)
    pair_term = vth_pair ** 2 + (relative(kit.HV_NMOS, pair_w, ldo.pair_length_um) / ldo.pair_gm_id) ** 2
    mirror_term = (ldo.mirror_gm_id * vth_mirror) ** 2 + relative(kit.HV_PMOS, mirror_w, ldo.mirror_length_um) ** 2
    input_sigma = math.sqrt(2 * pair_term + 2 * mirror_term / ldo.pair_gm_id ** 2)
    unit_sigma = kit.RPPD_MISMATCH_PCT_UM / 100 / math.sqrt(DIVIDER_W_UM * divider_l)
    ratio_sigma = unit_sigma * math.sqrt(1 + 1 / 3)
    divider_sigma = regulator.vout * (1 - beta) * ratio_sigma
    offset_sigma = math.hypot(input_sigma / beta, divider_sigma)
    reasoning.append(
        f"ldo: predicted output offset sigma {offset_sigma * 1e3:.2f} mV: input pair and mirror {input_sigma * 1e3:.2f} mV "
        f"at the input (pair Vth {vth_pair * 1e3:.2f} mV, mirror Vth {vth_mirror * 1e3:.2f} mV each) over beta {beta:.3f}, "
        f"and divider ratio {ratio_sigma * 100:.3f} % ({divider_sigma * 1e3:.2f} mV)")

    return {
        "cell": "odometer",
        "ports": ["VDD", "VSS", "VOUT", "SENSE", "VREF", "IBIAS", "EN", "COUNT[3]", "COUNT[2]", "COUNT[1]", "COUNT[0]"],
        "devices": devices(spec, bias_w_um=bias_w, bias_l_um=BIAS_LENGTH_UM, pair_w_um=pair_w, mirror_w_um=mirror_w,
                           output_caps=count, output_side_um=max_side, divider_w_um=DIVIDER_W_UM,
                           divider_l_um=divider_l, load_units=sinks, miller_direct_side_um=direct_side,
                           miller_series_side_um=series_side, zero_w_um=ZERO_W_UM, zero_l_um=zero_l),
        "bias_w_um": bias_w,
        "bias_l_um": BIAS_LENGTH_UM,
        "tail_ua": round(tail * 1e6, 4),
        "gm1_us": round(gm1 * 1e6, 4),
        "cc_pf": round(direct_pf + series_pf, 4),
        "cc_direct_pf": round(direct_pf, 4),
        "cc_series_pf": round(series_pf, 4),
        "zero_kohm": round(zero_ohm / 1e3, 4),
        "cload_max_pf": cload_max,
        "cout_pf": round(cout_pf, 4),
        "min_load_ua": round(floor * 1e6, 4),
        "ugf_predicted_hz": round(ugf, 1),
        "pm_predicted_deg": round(phase_margin, 2),
        "output_pole_predicted_hz": round(pole, 1),
        "ugf_predicted_cload_max_hz": round(ugf_max, 1),
        "pm_predicted_cload_max_deg": round(phase_margin_max, 2),
        "output_pole_predicted_cload_max_hz": round(pole_max, 1),
        "pm_predicted_hot_deg": round(hot_margin, 2),
        "pm_predicted_hot_cload_max_deg": round(hot_margin_max, 2),
        "offset_sigma_predicted_mv": round(offset_sigma * 1e3, 4),
    }
