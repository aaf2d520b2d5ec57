"""Sensor front end sizing: measurement switches, sinks, chain supplies, chains, XOR and shrinker"""

from __future__ import annotations

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import count_model, kit, netlist, ngspice
from .. import tables as tables_module
from ..circuits import front as circuit
from ..circuits.front import (LOGIC_WN_UM, LOGIC_WP_UM, REFERENCE_MIRROR, REFERENCE_UNITS, SHIFTER_WN_UM,
                              SHIFTER_WP_UM, SWITCH_L_UM, devices)
from ..devices import mim_side
from ..spec import OdometerSpec

# the count rows run at 3.0 V; the design must also hold at 3.3 V and 3.6 V
SUPPLIES = (3.0, 3.3, 3.6)

# characterisation: a short chain whose middle stages are timed
CHARACTERISE_STAGES = 8
PERTURB_V = 0.01


# characterisation of the chain stage and the shrinker

def _corner_lines(corner: kit.Corner) -> list[str]:
    models = kit.ngspice_models()
    return [f".lib {models / kit.MOS_HV_LIB} {kit.MOS_HV_SECTIONS[corner.process]}",
            f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
            f".temp {corner.temp:g}"]


# Cases of the characterisation: the nominal run, the aging shift of the chain's sense
# segment, the threshold of every chain NMOS or PMOS, the MIM loads of the falling or the
# rising stages, and the threshold of each device that switches on the timed edge between
# the chain's last stage and its VDD output.
SHIFTER_CASES = {
    "shifter_na": "XLNSA", "shifter_nb": "XLNSB", "shifter_pa": "XLPSA", "shifter_pb": "XLPSB",
    "shifter_cx": "XNCSX", "output_n": "XNOSB", "output_p": "XPOS",
}
CASES = ("nominal", "supply", "nmos", "pmos", "load_fall", "load_rise", *SHIFTER_CASES)
LOAD_STEP = 0.01


def _supply_network(front, side_name: str, pass_pair, shift: float) -> list[str]:
    """A diode-connected sense segment into an ideal sink, with the shift in series with its gate,
    feeding the chain supply through the cell's own switches and decoupling capacitor"""
    drain = circuit.SENSE_DRAINS[side_name]
    gate = f"{drain}_G"
    return [f"VSH{side_name} {gate} {drain} {shift:.6f}",
            f"XSEG{side_name} {drain} {gate} vdd vdd {kit.HV_PMOS} w={pass_pair.sense_width_um:g}u "
            f"l={pass_pair.length_um:g}u ng={pass_pair.sense_units}",
            f"ISINK{side_name} {drain} 0 {pass_pair.sense_current_ua * 1e-6:.6g}",
            *(netlist.device_line(device) for device in circuit.chain_supply(front, side_name, drain))]


def characterise_deck(spec: OdometerSpec, corner: kit.Corner, vdd: float, supply: float, case: str,
                      pass_pair=None) -> str:
    """Eight stages of chain S with its output, the XOR and the shrinker, drawn by the same code as
    the odometer cell; each chain supply is fed by a sense segment as in measurement, and case
    perturbs one group of devices"""
    front = spec.front
    if case not in CASES:
        raise ValueError(f"unknown characterisation case '{case}'")
    if pass_pair is None:
        raise ValueError("characterise_deck needs the pass pair, whose sense segment feeds the chain supply")
    last = f"CS{CHARACTERISE_STAGES}"
    stages = circuit.chain(front, "S", "IN", CHARACTERISE_STAGES)
    found = stages + circuit.chain_output(front, "S", last) + circuit.xor() + circuit.shrinker(front)

    # the devices whose gate moves by the perturbation, which raises their threshold
    if case in ("nmos", "pmos"):
        model = kit.HV_NMOS if case == "nmos" else kit.HV_PMOS
        moved = {device["name"] for device in stages if device["model"] == model and device["name"][:2] in ("XN", "XP")}
    else:
        moved = {SHIFTER_CASES[case]} if case in SHIFTER_CASES else set()
    # the MIM loads of the falling (odd) or the rising (even) stages, 1 % larger in area
    parity = {"load_fall": 1, "load_rise": 0}.get(case)

    lines = [f"* front-end stage at {corner.process} {corner.temp:g} C, VDD {vdd:g} V, chain supply {supply:.4f} V, {case}",
             *_corner_lines(corner),
             f"vvdd vdd 0 {vdd:g}",
             "vvss vss 0 0",
             f"vin in 0 pwl(0 0 1n 0 1.05n {vdd:g})",
             # after START and with EN high: the resets and the shifters' clears are off, and
             # chain R has not arrived, so its outputs rest low and high
             "vstartb startb 0 0", "venb enb 0 0", "vor or 0 0", f"vorb orb 0 {vdd:g}",
             *_supply_network(front, "S", pass_pair, PERTURB_V if case == "supply" else 0.0),
             *_supply_network(front, "R", pass_pair, 0.0),
             f".nodeset v(sdrain)={supply:.4f} v(css)={supply:.4f} v(rsdrain)={supply:.4f} v(csr)={supply:.4f}"]
    for device in found:
        device = dict(device, nodes=list(device["nodes"]))
        if device["name"] in moved:
            gate = f"g_{device['name'].lower()}"
            offset = PERTURB_V if device["model"] == kit.HV_PMOS else -PERTURB_V
            lines.append(f"v{gate} {gate} {device['nodes'][1]} {offset:g}")
            device["nodes"][1] = gate
        if parity is not None and device["name"].startswith("XCLS") and int(device["name"][4:]) % 2 == parity:
            side = round(device["w"] * math.sqrt(1 + LOAD_STEP), 4)
            device.update(w=side, l=side)
        lines.append(netlist.device_line(device))

    # time the middle stages (CS4 and CS6 rising, CS5 falling) at half the chain supply, the
    # way from the last stage to the VDD output, and the shrinker from the XOR to its shifter
    half = supply / 2
    # A large shunt on every node keeps the first operating point of the chain from going singular.
    lines += [".option rshunt=1e12", ".control",
              f"stop when v(pulse) > {0.9 * vdd:g}",
              "tran 10p 100n",
              f"meas tran t4 when v(cs4)={half:.6f} rise=1",
              f"meas tran t5 when v(cs5)={half:.6f} fall=1",
              f"meas tran t6 when v(cs6)={half:.6f} rise=1",
              f"meas tran t8 when v({last.lower()})={half:.6f} rise=1",
              f"meas tran tout when v(os)={vdd / 2:g} rise=1",
              f"meas tran txor when v(xor)={vdd / 2:g} rise=1",
              f"meas tran tld when v(ld)={vdd / 2:g} rise=1",
              "meas tran cs_rest find v(css) at=0.9n",
              "meas tran cs_min min v(css) from=1n to=t8",
              "let fall_ps = (t5 - t4) * 1e12", "let rise_ps = (t6 - t5) * 1e12",
              "let shifter_ps = (tout - t8) * 1e12", "let shrink_ps = (tld - txor) * 1e12",
              "let sag_mv = (cs_rest - cs_min) * 1e3", "let supply_v = cs_rest",
              "echo fall_ps = $&fall_ps", "echo rise_ps = $&rise_ps", "echo shifter_ps = $&shifter_ps",
              "echo shrink_ps = $&shrink_ps", "echo sag_mv = $&sag_mv", "echo supply_v = $&supply_v",
              ".endc", ".end", ""]
    return "\n".join(lines)


def chain_supply(tables, corner: kit.Corner, vdd: float, pass_pair) -> tuple[float, float]:
    """Sense drain and gm/ID of a diode-connected sense segment at I_m, from the tables"""
    table = tables.get(kit.HV_PMOS, corner.process, corner.temp)
    density = pass_pair.sense_current_ua * 1e-6 / pass_pair.sense_width_um
    vsg = table.vgs_for_density(density, l=pass_pair.length_um)
    return vdd - vsg, table.lookup("GM_ID", l=pass_pair.length_um, vgs=vsg, vds=vsg)


FIGURES = ("fall_ps", "rise_ps", "shifter_ps", "shrink_ps", "sag_mv", "supply_v")


def _figures(figures: dict, folder: Path) -> dict:
    """The figures of one characterisation run, all of them or an error"""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ngspice.NgspiceError(f"ngspice printed no {', '.join(missing)} in {folder}")
    return figures


def characterise(spec: OdometerSpec, tables, pass_pair, runs: Path, jobs: int | None = None) -> dict:
    """Stage delays, their sensitivities, the shifter and the shrinker at every corner and supply"""
    points = {}
    for name, corner in kit.CORNERS.items():
        for vdd in SUPPLIES:
            supply, gm_id = chain_supply(tables, corner, vdd, pass_pair)
            points[name, vdd] = {"chain_supply": supply, "gm_id": gm_id}
    cases = [(key, case) for key in points for case in CASES]

    # A run whose deck is unchanged, models included, is read back rather than run again.
    models = f"* models {tables_module.model_hash()}"

    def one(item):
        (name, vdd), case = item
        deck = models + "\n" + characterise_deck(spec, kit.CORNERS[name], vdd, points[name, vdd]["chain_supply"], case, pass_pair)
        folder = Path(runs) / f"{name}_{vdd:g}_{case}"
        try:
            if (folder / "deck.sp").read_text() == deck:
                return item, _figures(ngspice.parse((folder / "ngspice.out").read_text(), 0, folder), folder)
        except (OSError, ngspice.NgspiceError):
            pass
        return item, _figures(ngspice.run(deck, folder), folder)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        for (key, case), figures in pool.map(one, cases):
            points[key][case] = figures
    return points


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


def size(spec: OdometerSpec, reasoning: list, tables, pass_pair, bias_w_um: float, bias_l_um: float,
         runs: Path = Path("build/characterise")) -> dict:
    front = spec.front
    if front.chain_stages % 2:
        raise ValueError(f"front.chain_stages must be even, so that both chains end in the polarity of START; got {front.chain_stages}")

    # sinks of units that each carry the reference current
    ibias = spec.regulator.ibias_ua * 1e-6
    unit = REFERENCE_UNITS * ibias
    sense = pass_pair.sense_current_ua * 1e-6
    sink_units = round(sense / unit)
    if abs(sink_units * unit - sense) > 1e-9:
        raise ValueError(f"the sense current {sense * 1e6:g} uA is no whole number of {unit * 1e6:g} uA sink units")
    nmos = tables.get(kit.HV_NMOS, "tt", 27.0)
    density = nmos.lookup("ID_W", l=front.sink_length_um, vds=1.5, gm_id=front.sink_gm_id)
    sink_w = round(unit / density, 2)
    sink_ro = 1 / (nmos.lookup("GDS_ID", l=front.sink_length_um, vds=1.5, gm_id=front.sink_gm_id) * sense)
    reasoning.append(
        f"front: sink reference {REFERENCE_UNITS} bias units = {unit * 1e6:g} uA into a PMOS diode, mirrored "
        f"{REFERENCE_MIRROR} times into the sinks' NMOS diode; each sink {sink_units} units of W/L = {sink_w:g}/{front.sink_length_um:g} um "
        f"at gm/ID {front.sink_gm_id:g} /V, {sense * 1e6:g} uA, output resistance {sink_ro / 1e3:.1f} kohm (tt 27 C, Vds 1.5 V)")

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
        "shifter_pa": _vth_sigma(kit.HV_PMOS, SHIFTER_WP_UM, SWITCH_L_UM),
        "shifter_pb": _vth_sigma(kit.HV_PMOS, SHIFTER_WP_UM, SWITCH_L_UM),
        "shifter_cx": vth_n,
        "output_n": _vth_sigma(kit.HV_NMOS, LOGIC_WN_UM, SWITCH_L_UM),
        "output_p": _vth_sigma(kit.HV_PMOS, LOGIC_WP_UM, SWITCH_L_UM),
    }

    def relative(model, width):
        return math.sqrt((kit.MISMATCH_BETA_PCT_UM[model] / 100 / math.sqrt(width * front.chain_length_um)) ** 2
                         + (kit.MISMATCH_DL_NM * 1e-3 / front.chain_length_um) ** 2 + (kit.MISMATCH_DL_NM * 1e-3 / width) ** 2)

    def pair_change(point, case):
        return point[case]["fall_ps"] + point[case]["rise_ps"] - point["nominal"]["fall_ps"] - point["nominal"]["rise_ps"]

    corners, figures = {}, {}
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
        sigma = math.hypot(math.sqrt(2) * one_chain, supplies_ps)
        t_thr = nominal["shrink_ps"]
        corners[name, vdd] = {"s_ps_per_mv": s_ps_per_mv, "sigma_ps": sigma, "t_thr_ps": t_thr,
                              "t_first_ps": front.t_first_ps, "t_ro_ps": 2 * front.t_first_ps, "systematic_ps": 0.0}
        figures[f"{name}_{vdd:g}"] = {
            "supply_v": round(nominal["supply_v"], 4), "sag_mv": round(nominal["sag_mv"], 1),
            "chain_ns": round(chain_ps / 1000, 3), "s_ps_per_mv": round(s_ps_per_mv, 2),
            "sigma_ps": round(sigma, 1), "sigma_chain_ps": round(math.sqrt(2) * one_chain, 1),
            **{f"sigma_{term}_ps": round(math.sqrt(2 * value), 1) for term, value in terms.items()},
            "sigma_supplies_ps": round(supplies_ps, 1),
            "shifter_ps": round(nominal["shifter_ps"], 1),
            "t_thr_ps": round(t_thr, 1), "dt40_ps": round(40 * s_ps_per_mv, 1)}
        reasoning.append(
            f"front: {name} at {vdd:g} V: chain supply {nominal['supply_v']:.3f} V with a sag of {nominal['sag_mv']:.0f} mV, "
            f"stage {fall:.0f} ps falling and {rise:.0f} ps rising, chain {chain_ps / 1000:.1f} ns, shifter {nominal['shifter_ps']:.0f} ps; "
            f"S = {s_ps_per_mv:.1f} ps/mV; sigma {sigma:.0f} ps (supplies {supplies_ps:.0f} ps, chains {math.sqrt(2) * one_chain:.0f} ps: "
            + ", ".join(f"{term} {math.sqrt(2 * value):.0f}" for term, value in terms.items())
            + f"); t_thr {t_thr:.0f} ps")

    # margins of the count design, with t_first an estimate until the ring oscillator exists
    result = count_model.margins(corners)
    reasoning.append(
        f"front: t_first = {front.t_first_ps:g} ps is an estimate (half a period of an unstarved seven-stage ring); "
        f"worst margins: fresh {result.worst['fresh'].value:.0f} ps at {result.worst['fresh'].corner}, "
        f"aged {result.worst['aged'].value:.0f} ps at {result.worst['aged'].corner}")
    count_model.check(result)

    return {
        "devices": devices(spec, bias_w_um, bias_l_um, sink_w, sink_units),
        "sink_units": sink_units,
        "sink_w_um": sink_w,
        "sink_ro_kohm": round(sink_ro / 1e3, 2),
        "sigma_dv_predicted_mv": round(sigma_dv_mv, 3),
        "corners": figures,
    }
