"""Sensor front end sizing: measurement switches, sinks, chain supplies, chains, XOR and shrinker"""

from __future__ import annotations

import math
from pathlib import Path

from .. import count_model, kit
from ..circuits.front import (FEED_CASCODE_W_UM, FEED_WIDTH_SHARE, LOGIC_WN_UM, LOGIC_WP_UM, REFERENCE_DIODE_UNITS, REFERENCE_PMOS_L_UM,
                              REFERENCE_PMOS_W_UM, SHIFTER_LP_UM, SHIFTER_WN_UM, SHIFTER_WP_UM, SINK_UNIT_UA, SWITCH_L_UM, devices)
from ..devices import mim_side
from ..spec import OdometerSpec
from .. import tables as tables_module
from .characterisation import LOAD_STEP, PERTURB_V, characterise, run_or_read

# The fresh sigma of the arrival difference over 30 samples of the front bench, run R1 of
# doc/count_design.rst at commit c648a6f. Every margin takes the larger of this and size()'s own.
BENCH_SIGMA_RUN = "front bench R1 at c648a6f"
BENCH_SIGMA_PS = {
    ("tt", 3.0): 832.0, ("ss_cold", 3.0): 1132.0, ("ff_hot", 3.0): 651.0,
    ("tt", 3.3): 478.0, ("ss_cold", 3.3): 559.0, ("ff_hot", 3.3): 400.0,
    ("tt", 3.6): 319.0, ("ss_cold", 3.6): 344.0, ("ff_hot", 3.6): 262.0,
}


def larger_sigma(name: str, vdd: float, predicted) -> tuple[float, float, str]:
    """The bench's recorded sigma at a point, and the larger of it and size()'s with its source"""
    where = f"{name} at {vdd:.1f} V"
    if (name, vdd) not in BENCH_SIGMA_PS:
        raise count_model.CountModelError(f"no recorded bench sigma for {where} in BENCH_SIGMA_PS")
    bench = float(count_model.positive(BENCH_SIGMA_PS[name, vdd], f"bench sigma at {where}"))
    predicted = float(count_model.positive(predicted, f"predicted sigma at {where}"))
    if bench >= predicted:
        return bench, bench, "bench"
    return bench, predicted, "size()"


def _vth_sigma(model: str, width_um: float, length_um: float) -> float:
    """Threshold sigma of one device from the kit's mismatch coefficient, in V"""
    return kit.MISMATCH_VTH_MV_UM[model] * 1e-3 / math.sqrt(width_um * length_um)


def _sense_sigma_mv(tables, pass_pair, sink_w_um, sink_units, sink_l_um, sink_gm_id) -> tuple[float, float]:
    """Sigma of the difference of the two chain supplies, from the kit's mismatch coefficients, in mV"""
    table = tables.get(kit.HV_PMOS, "tt", 27.0)
    unit_current = pass_pair.sense_current_ua * 1e-6 / pass_pair.sense_units
    width, length = pass_pair.sense_unit_width_um, pass_pair.length_um
    density = unit_current / width
    vsg = table.vgs_for_density(density, l=length)
    gm_id = table.lookup("GM_ID", l=length, vgs=vsg, vds=vsg)

    # drawn length moves the current of one unit; take its slope from the table
    step = 0.05
    longer = table.lookup("ID_W", l=length + step, vgs=vsg, vds=vsg)
    length_slope = abs(math.log(longer / table.lookup("ID_W", l=length, vgs=vsg, vds=vsg))) / (step * 1000)
    current = math.sqrt((kit.MISMATCH_BETA_PCT_UM[kit.HV_PMOS] / 100 / math.sqrt(width * length)) ** 2
                        + (length_slope * kit.MISMATCH_DL_NM) ** 2 + (kit.MISMATCH_DL_NM * 1e-3 / width) ** 2)
    unit = math.hypot(kit.MISMATCH_VTH_MV_UM[kit.HV_PMOS] * 1e-3 / math.sqrt(width * length), current / gm_id)
    segments = math.sqrt(2) * unit / math.sqrt(pass_pair.sense_units)

    # each sink's current error appears over the segment's gm
    sink_area = sink_w_um * sink_l_um * sink_units
    sink_current = math.hypot(sink_gm_id * kit.MISMATCH_VTH_MV_UM[kit.HV_NMOS] * 1e-3 / math.sqrt(sink_area),
                              kit.MISMATCH_BETA_PCT_UM[kit.HV_NMOS] / 100 / math.sqrt(sink_area))
    sinks = math.sqrt(2) * sink_current / gm_id
    return math.hypot(segments, sinks) * 1e3, segments * 1e3


def _feed_current(tables, corner, ibias: float, bias_w_um: float, bias_l_um: float, vout: float = 1.2) -> float:
    """Current of the sink reference's feed at a corner, from the tables, with its drain held by the
    cascode on VOUT"""
    nmos = tables.get(kit.HV_NMOS, corner.process, corner.temp)
    vgs = nmos.vgs_for_density(ibias / bias_w_um, l=bias_l_um)
    feed_w = bias_w_um * FEED_WIDTH_SHARE
    current = nmos.lookup("ID_W", l=bias_l_um, vgs=vgs, vds=vgs) * feed_w
    cascode_vgs = nmos.vgs_for_density(current / FEED_CASCODE_W_UM, l=SWITCH_L_UM)
    return nmos.lookup("ID_W", l=bias_l_um, vgs=vgs, vds=vout - cascode_vgs) * feed_w


def _reference_mirror_w(tables, feed_a: float, sink_w_um: float, sink_l_um: float, runs: Path,
                        vdd: float = 3.0) -> tuple[float, float]:
    """Width of the reference mirror for the sinks' diode current at tt, and its drain-source voltage

    The narrow diode's threshold differs from the tables' wide devices, so the ratio is simulated
    on the two devices rather than read from the tables."""
    nmos = tables.get(kit.HV_NMOS, "tt", 27.0)
    # the drain sits a switch drop above the sinks' diode
    vds = vdd - nmos.vgs_for_density(SINK_UNIT_UA * 1e-6 / sink_w_um, l=sink_l_um) - 0.05
    trial_w = 20.0
    deck = "\n".join([
        f"* models {tables_module.model_hash()}",
        "* reference mirror ratio at tt, 27 C",
        f".lib {kit.ngspice_models() / kit.MOS_HV_LIB} {kit.MOS_HV_SECTIONS['tt']}",
        f"vvdd vdd 0 {vdd:g}",
        f"ifeed srefp 0 {feed_a:.6g}",
        f"XMSPD srefp srefp vdd vdd {kit.HV_PMOS} w={REFERENCE_PMOS_W_UM:g}u l={REFERENCE_PMOS_L_UM:g}u ng=1",
        f"vdrain drain 0 {vdd - vds:.4f}",
        f"XMSPM drain srefp vdd vdd {kit.HV_PMOS} w={trial_w:g}u l={REFERENCE_PMOS_L_UM:g}u ng=1",
        ".control", "op", "let mirror_ua = i(vdrain) * 1e6", "echo mirror_ua = $&mirror_ua", ".endc", ".end", ""])
    current = run_or_read(deck, Path(runs) / "reference_mirror", ("mirror_ua",))["mirror_ua"] * 1e-6
    if current <= 0:
        raise ValueError(f"the reference mirror carries no current ({current * 1e6:g} uA) in its ratio run")
    return round(trial_w * REFERENCE_DIODE_UNITS * SINK_UNIT_UA * 1e-6 / current, 2), vds


def size(spec: OdometerSpec, reasoning: list, tables, pass_pair, bias_w_um: float, bias_l_um: float,
         runs: Path = Path("build/characterise")) -> dict:
    front = spec.front
    if front.chain_stages % 2:
        raise ValueError(f"front.chain_stages must be even, so that both chains end in the polarity of START; got {front.chain_stages}")

    # sinks of units of SINK_UNIT_UA each
    unit = SINK_UNIT_UA * 1e-6
    sense = pass_pair.sense_current_ua * 1e-6
    sink_units = round(sense / unit)
    if abs(sink_units * unit - sense) > 1e-9:
        raise ValueError(f"the sense current {sense * 1e6:g} uA is no whole number of {unit * 1e6:g} uA sink units")
    nmos = tables.get(kit.HV_NMOS, "tt", 27.0)
    density = nmos.lookup("ID_W", l=front.sink_length_um, vds=1.5, gm_id=front.sink_gm_id)
    sink_w = round(unit / density, 2)
    sink_ro = 1 / (nmos.lookup("GDS_ID", l=front.sink_length_um, vds=1.5, gm_id=front.sink_gm_id) * sense)
    reasoning.append(
        f"front: each sink {sink_units} units of W/L = {sink_w:g}/{front.sink_length_um:g} um at gm/ID {front.sink_gm_id:g} /V, "
        f"{sense * 1e6:g} uA, output resistance {sink_ro / 1e3:.1f} kohm (tt 27 C, Vds 1.5 V), mirrored from a diode of "
        f"{REFERENCE_DIODE_UNITS} units")

    # the feed of the sink reference, which flows at all times
    feeds = {}
    for name in ("tt", "ff_hot"):
        corner = kit.CORNERS[name]
        feeds[name] = _feed_current(tables, corner, spec.regulator.ibias_ua * 1e-6, bias_w_um, bias_l_um)
    reasoning.append(
        f"front: sink reference fed from IBIAS by one bias unit at {FEED_WIDTH_SHARE:g} of the width, under a cascode on VOUT, into a PMOS diode of "
        f"W/L = {REFERENCE_PMOS_W_UM:g}/{REFERENCE_PMOS_L_UM:g} um; standing current {feeds['tt'] * 1e6:.2f} uA at tt and "
        f"{feeds['ff_hot'] * 1e6:.2f} uA at ff_hot, 3.6 V (tables), part of the quiescent current; the switch and the gain "
        f"to the sinks come after the diode")

    # the reference mirror, its width set for the sinks' diode current at its own drain voltage
    mirror_w, mirror_vds = _reference_mirror_w(tables, feeds["tt"], sink_w, front.sink_length_um, runs)
    reasoning.append(
        f"front: reference mirror XMSPM of W/L = {mirror_w:g}/{REFERENCE_PMOS_L_UM:g} um gives the sinks' diode "
        f"{REFERENCE_DIODE_UNITS * SINK_UNIT_UA:g} uA from the {feeds['tt'] * 1e6:.2f} uA feed at tt and 3.0 V, with "
        f"{mirror_vds:.2f} V across it against the diode's own Vsg (ngspice run of the two devices)")

    # chain-supply mismatch
    sigma_dv_mv, segments_mv = _sense_sigma_mv(tables, pass_pair, sink_w, sink_units, front.sink_length_um, front.sink_gm_id)
    reasoning.append(
        f"front: predicted sigma of the chain-supply difference {sigma_dv_mv:.2f} mV, of which the sense segments "
        f"{segments_mv:.2f} mV, from the kit's mismatch coefficients")

    # stage delays and their sensitivities at every corner and supply
    points = characterise(spec, tables, pass_pair, runs)
    pairs = front.chain_stages // 2
    vth_n = _vth_sigma(kit.HV_NMOS, front.chain_wn_um, front.chain_length_um)
    vth_p = _vth_sigma(kit.HV_PMOS, front.chain_wp_um, front.chain_length_um)
    # the kit draws the area factor of each MIM with a sigma of 1 % times one over the side in um
    load_pct = 1.0 / mim_side(front.chain_load_ff) if front.chain_load_ff > 0 else 0.0
    shifter_vth = {
        "shifter_na": _vth_sigma(kit.HV_NMOS, SHIFTER_WN_UM, SWITCH_L_UM),
        "shifter_nb": _vth_sigma(kit.HV_NMOS, SHIFTER_WN_UM, SWITCH_L_UM),
        "shifter_pa": _vth_sigma(kit.HV_PMOS, SHIFTER_WP_UM, SHIFTER_LP_UM),
        "shifter_pb": _vth_sigma(kit.HV_PMOS, SHIFTER_WP_UM, SHIFTER_LP_UM),
        "shifter_cx": vth_n,
        "output_n": _vth_sigma(kit.HV_NMOS, LOGIC_WN_UM, SWITCH_L_UM),
        "output_p": _vth_sigma(kit.HV_PMOS, LOGIC_WP_UM, SWITCH_L_UM),
    }

    def relative(model, width):
        return math.sqrt((kit.MISMATCH_BETA_PCT_UM[model] / 100 / math.sqrt(width * front.chain_length_um)) ** 2
                         + (kit.MISMATCH_DL_NM * 1e-3 / front.chain_length_um) ** 2 + (kit.MISMATCH_DL_NM * 1e-3 / width) ** 2)

    def pair_change(point, case):
        return point[case]["fall_ps"] + point[case]["rise_ps"] - point["nominal"]["fall_ps"] - point["nominal"]["rise_ps"]

    figures = {}
    for (name, vdd), point in points.items():
        nominal = point["nominal"]
        fall, rise = nominal["fall_ps"], nominal["rise_ps"]
        chain_ps = pairs * (fall + rise)

        # S: the aging shift of the chain's sense segment, through the chain and its shifter,
        # with the loss from segment to sink
        shifted = pairs * pair_change(point, "supply") + point["supply"]["shifter_ps"] - nominal["shifter_ps"]
        gm_segment = point["gm_id"] * sense
        transfer = 1 / (1 + 1 / (gm_segment * sink_ro))
        s_ps_per_mv = shifted / (PERTURB_V * 1000) * transfer

        # One device that slows its own edge also slows the next stage through the slower
        # slope, so the threshold case of each kind takes the change of the pair, and the
        # current-factor, length and width terms are scaled in the same proportion.
        own_n = (point["nmos"]["fall_ps"] - fall) / PERTURB_V
        own_p = (point["pmos"]["rise_ps"] - rise) / PERTURB_V
        per_n = pair_change(point, "nmos") / PERTURB_V
        per_p = pair_change(point, "pmos") / PERTURB_V
        terms = {
            "threshold": pairs * ((per_n * vth_n) ** 2 + (per_p * vth_p) ** 2),
            "current": pairs * ((fall * per_n / own_n * relative(kit.HV_NMOS, front.chain_wn_um)) ** 2
                                + (rise * per_p / own_p * relative(kit.HV_PMOS, front.chain_wp_um)) ** 2),
            "load": pairs * ((pair_change(point, "load_fall") / (LOAD_STEP * 100) * load_pct) ** 2
                             + (pair_change(point, "load_rise") / (LOAD_STEP * 100) * load_pct) ** 2),
        }
        # the shifter's current-factor terms in the proportion of the chain's
        proportion = (terms["threshold"] + terms["current"]) / terms["threshold"]
        terms["shifter"] = proportion * sum(
            ((point[case]["shifter_ps"] - nominal["shifter_ps"]) / PERTURB_V * sigma_vth) ** 2
            for case, sigma_vth in shifter_vth.items())
        one_chain = math.sqrt(sum(terms.values()))
        supplies_ps = s_ps_per_mv * sigma_dv_mv
        predicted = math.hypot(math.sqrt(2) * one_chain, supplies_ps)
        bench, sigma, source = larger_sigma(name, vdd, predicted)
        t_thr = nominal["shrink_ps"]
        figures[f"{name}_{vdd:g}"] = {
            "supply_v": round(nominal["supply_v"], 4), "sag_mv": round(nominal["sag_mv"], 1),
            "chain_ns": round(chain_ps / 1000, 3), "s_ps_per_mv": round(s_ps_per_mv, 2),
            "sigma_ps": round(sigma, 1), "sigma_predicted_ps": round(predicted, 1), "sigma_bench_ps": bench,
            "sigma_source": source, "sigma_chain_ps": round(math.sqrt(2) * one_chain, 1),
            **{f"sigma_{term}_ps": round(math.sqrt(2 * value), 1) for term, value in terms.items()},
            "sigma_supplies_ps": round(supplies_ps, 1),
            "shifter_ps": round(nominal["shifter_ps"], 1),
            "t_thr_ps": round(t_thr, 1), "dt40_ps": round(40 * s_ps_per_mv, 1)}
        if source == "bench":
            choice = f"the margins take the bench's {bench:.0f} ps ({BENCH_SIGMA_RUN}), which is larger"
        else:
            choice = f"the margins take it, since the bench's {bench:.0f} ps ({BENCH_SIGMA_RUN}) is smaller"
        reasoning.append(
            f"front: {name} at {vdd:g} V: chain supply {nominal['supply_v']:.3f} V with a sag of {nominal['sag_mv']:.0f} mV, "
            f"stage {fall:.0f} ps falling and {rise:.0f} ps rising, chain {chain_ps / 1000:.1f} ns, shifter {nominal['shifter_ps']:.0f} ps; "
            f"S = {s_ps_per_mv:.1f} ps/mV; predicted sigma {predicted:.0f} ps (supplies {supplies_ps:.0f} ps, chains {math.sqrt(2) * one_chain:.0f} ps: "
            + ", ".join(f"{term} {math.sqrt(2 * value):.0f}" for term, value in terms.items())
            + f"), and {choice}; t_thr {t_thr:.0f} ps")

    return {
        "devices": devices(spec, bias_w_um, bias_l_um, sink_w, sink_units, mirror_w),
        "reference_mirror_w_um": mirror_w,
        "sink_units": sink_units,
        "sink_w_um": sink_w,
        "sink_ro_kohm": round(sink_ro / 1e3, 2),
        "sigma_dv_predicted_mv": round(sigma_dv_mv, 3),
        "corners": figures,
    }
