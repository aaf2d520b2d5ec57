"""LDO core sizing: error amplifier, divider, capacitors, pull-up and minimum load"""

from __future__ import annotations

import math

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

# rppd width of the divider units
DIVIDER_W_UM = 1.0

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


def loop_gain(frequency: float, ugf0: float, second: float, zero: float, mirror: float) -> complex:
    """Two-stage Miller loop gain: an integrator, the second pole, the right-half-plane zero and the mirror doublet"""
    s = 2j * math.pi * frequency
    return (2 * math.pi * ugf0 / s) * (1 - s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * second)) \
        * (1 + s / (4 * math.pi * mirror)) / (1 + s / (2 * math.pi * mirror))


def crossing(ugf0: float, second: float, zero: float, mirror: float) -> tuple[float, float]:
    """Unity-gain frequency and phase margin of loop_gain"""
    low, high = ugf0 / 100, ugf0 * 10
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, ugf0, second, zero, mirror)) > 1:
            low = middle
        else:
            high = middle
    ugf = math.sqrt(low * high)
    gain = loop_gain(ugf, ugf0, second, zero, mirror)
    return ugf, 180.0 + math.degrees(math.atan2(gain.imag, gain.real))


def _pass_at_floor(tables, corner, pass_pair, current_a, vsd):
    """Vsg, gm and gate capacitance of the whole pass device at a current"""
    table = tables.get(kit.HV_PMOS, *corner)
    width = pass_pair.main_width_um + pass_pair.sense_width_um
    vsg = table.vgs_for_density(current_a / width, l=pass_pair.length_um, vds=vsd)
    gm = table.lookup("GM_ID", l=pass_pair.length_um, vgs=vsg, vds=vsd) * current_a
    return vsg, gm, table.lookup("CGG_W", l=pass_pair.length_um, vgs=vsg, vds=vsd) * width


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

    # Miller capacitor for the unity-gain target at tt, no load, with the poles of the loop
    pass_vsd = spec.supply.vdd_min - regulator.vout
    mirror_c = 2 * pmos.lookup("CGG_W", l=ldo.mirror_length_um, vgs=mirror_vsg, vds=mirror_vsg) * mirror_w
    mirror = gm3 / (2 * math.pi * mirror_c)

    def predict(corner, cc_f):
        vsg, gm2, cgate = _pass_at_floor(tables, corner, pass_pair, floor, pass_vsd)
        cout_f = cout_pf * 1e-12
        second = gm2 * cc_f / (cgate * cout_f + cc_f * (cgate + cout_f)) / (2 * math.pi)
        zero = gm2 / (2 * math.pi * cc_f)
        ugf0 = beta * gm1 / (2 * math.pi * cc_f)
        return (vsg, gm2, cgate, second, zero, ugf0) + crossing(ugf0, second, zero, mirror)

    target = ldo.ugf_mhz * 1e6
    low, high = 0.1e-12, 50e-12
    for _ in range(60):
        middle = math.sqrt(low * high)
        if predict(TYPICAL, middle)[6] > target:
            low = middle
        else:
            high = middle
    cc = math.sqrt(low * high)
    cc_side = _snap(math.sqrt(cc * 1e15 / kit.CMIM_FF_UM2), 0.1)
    if cc_side > max_side:
        raise ValueError(f"the Miller capacitor needs {cc * 1e12:.2f} pF, more than one MIM device of {kit.CMIM_MAX_AREA_UM2:g} um2")
    cc_pf = mim_pf(cc_side)
    reasoning.append(
        f"ldo: Miller capacitor {cc * 1e12:.2f} pF for a unity-gain frequency of {ldo.ugf_mhz:g} MHz at tt, no load, "
        f"one cap_cmim of {cc_side:g} x {cc_side:g} um = {cc_pf:.2f} pF; mirror pole gm3 / (2 Cgg3) = {mirror / 1e6:.1f} MHz")

    # predicted loop at tt, and at 125 C where the pass device is weakest
    figures = {}
    for label, corner in (("tt 27 C", TYPICAL), ("ff 125 C", HOT)):
        vsg, gm2, cgate, second, zero, ugf0, ugf, phase_margin = predict(corner, cc_pf * 1e-12)
        figures[corner] = (ugf, phase_margin)
        reasoning.append(
            f"ldo: no load at {label}: pass device at {floor * 1e6:.1f} uA, Vsg {vsg:.3f} V, gm2 = {gm2 * 1e3:.3f} mS, "
            f"Cgate = {cgate * 1e12:.2f} pF; beta gm1 / (2 pi Cc) = {ugf0 / 1e6:.2f} MHz, second pole "
            f"gm2 Cc / (Cg Co + Cc (Cg + Co)) = {second / 1e6:.2f} MHz, zero {zero / 1e6:.1f} MHz: "
            f"UGF {ugf / 1e6:.2f} MHz, phase margin {phase_margin:.1f} deg (gm1 and the mirror at tt 27 C)")
    ugf, phase_margin = figures[TYPICAL]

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
                           divider_l_um=divider_l, load_units=sinks, miller_side_um=cc_side),
        "bias_w_um": bias_w,
        "bias_l_um": BIAS_LENGTH_UM,
        "tail_ua": round(tail * 1e6, 4),
        "gm1_us": round(gm1 * 1e6, 4),
        "cc_pf": round(cc_pf, 4),
        "cout_pf": round(cout_pf, 4),
        "min_load_ua": round(floor * 1e6, 4),
        "ugf_predicted_hz": round(ugf, 1),
        "pm_predicted_deg": round(phase_margin, 2),
        "offset_sigma_predicted_mv": round(offset_sigma * 1e3, 4),
    }
