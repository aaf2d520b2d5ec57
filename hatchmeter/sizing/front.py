"""Sensor front end sizing: measurement switches, sinks, chain supplies, chains, XOR and shrinker"""

from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import count_model, kit, ngspice
from ..spec import OdometerSpec

# the count rows run at 3.0 V; the design must also hold at 3.3 V and 3.6 V
SUPPLIES = (3.0, 3.3, 3.6)

# switches and logic, thick-oxide devices at their shortest length
SWITCH_L_UM = 0.45
LOGIC_WN_UM, LOGIC_WP_UM = 1.0, 2.0
SHIFTER_WN_UM, SHIFTER_WP_UM = 2.0, 1.0
XOR_W_UM = 2.0
RESET_W_UM = 2.0

# sink reference: bias units into a PMOS diode, mirrored into the sinks' NMOS diode
REFERENCE_UNITS = 20
REFERENCE_MIRROR = 4
REFERENCE_PMOS_W_UM, REFERENCE_PMOS_L_UM = 8.0, 2.0

# characterisation: a short chain whose middle stages are timed
CHARACTERISE_STAGES = 8
PERTURB_V = 0.01
SHRINKER_STAGES = 2


def _mos(name, drain, gate, source, bulk, model, width_um, length_um, role):
    return {"name": name, "nodes": [drain, gate, source, bulk], "model": model,
            "w": round(width_um, 4), "l": length_um, "ng": 1, "role": role}


def _nmos(name, drain, gate, source, width_um, length_um, role):
    return _mos(name, drain, gate, source, "VSS", kit.HV_NMOS, width_um, length_um, role)


def _pmos(name, drain, gate, source, width_um, length_um, role, bulk="VDD"):
    return _mos(name, drain, gate, source, bulk, kit.HV_PMOS, width_um, length_um, role)


def _inverter(name, output, input_, supply, wn, wp, length, role):
    return [_pmos(f"XP{name}", output, input_, supply, wp, length, role, bulk=supply),
            _nmos(f"XN{name}", output, input_, "VSS", wn, length, role)]


def _cap(name, plus, side_um, role):
    return {"name": name, "nodes": [plus, "VSS"], "model": kit.CMIM, "w": side_um, "l": side_um, "role": role}


def _mim_side(load_ff: float) -> float:
    return round(math.sqrt(load_ff / kit.CMIM_FF_UM2), 2)


def _shifter(name, true_, complement, output, role):
    """Cross-coupled level shifter to VDD; output follows true_, and ENB clears it in normal operation"""
    return [
        _nmos(f"XLR{name}", output, "ENB", "VSS", 1.0, SWITCH_L_UM, role),
        _nmos(f"XLN{name}A", f"{output}B", true_, "VSS", SHIFTER_WN_UM, SWITCH_L_UM, role),
        _nmos(f"XLN{name}B", output, complement, "VSS", SHIFTER_WN_UM, SWITCH_L_UM, role),
        _pmos(f"XLP{name}A", f"{output}B", output, "VDD", SHIFTER_WP_UM, SWITCH_L_UM, role),
        _pmos(f"XLP{name}B", output, f"{output}B", "VDD", SHIFTER_WP_UM, SWITCH_L_UM, role),
    ]


def devices(spec: OdometerSpec, bias_w_um: float, bias_l_um: float, sink_w_um: float, sink_units: int) -> list:
    """Every device of the front end, in the odometer cell"""
    front = spec.front
    chain = (front.chain_wn_um, front.chain_wp_um, front.chain_length_um)
    side = _mim_side(front.chain_load_ff)
    found = []

    # control
    found += _inverter("ENB", "ENB", "EN", "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, "enable inverter")

    # stressed segment: off VOUT and GATE, diode-connected in measurement
    found += [
        _nmos("XSWD", "SDRAIN", "ENB", "VOUT", 20.0, SWITCH_L_UM, "measurement switches"),
        _nmos("XSWGN", "SGATE", "ENB", "GATE", 4.0, SWITCH_L_UM, "measurement switches"),
        _pmos("XSWGP", "SGATE", "EN", "GATE", 8.0, SWITCH_L_UM, "measurement switches"),
        _pmos("XSWDS", "SGATE", "ENB", "SDRAIN", 4.0, SWITCH_L_UM, "measurement switches"),
    ]

    # reference segment: held at zero gate-source voltage, diode-connected in measurement
    found += [
        _pmos("XSWRG", "RSGATE", "EN", "VDD", 2.0, SWITCH_L_UM, "measurement switches"),
        _pmos("XSWRD", "RSDRAIN", "EN", "VDD", 2.0, SWITCH_L_UM, "measurement switches"),
        _pmos("XSWRS", "RSGATE", "ENB", "RSDRAIN", 4.0, SWITCH_L_UM, "measurement switches"),
    ]

    # sink reference, on only in measurement
    found += [_nmos(f"XMSR{index + 1}", "SREFX", "IBIAS", "VSS", bias_w_um, bias_l_um, "sink reference")
              for index in range(REFERENCE_UNITS)]
    # A cascode on VOUT keeps the units' drains within about 0.5 V, so that switching the
    # branch on barely kicks the IBIAS node through their gate-drain capacitance.
    found.append(_nmos("XMSRC", "SREFC", "VOUT", "SREFX", 20.0, SWITCH_L_UM, "sink reference"))
    found.append(_nmos("XMSRE", "SREFP", "EN", "SREFC", 20.0, SWITCH_L_UM, "sink reference"))
    found.append(_pmos("XMSPD", "SREFP", "SREFP", "VDD", REFERENCE_PMOS_W_UM, REFERENCE_PMOS_L_UM, "sink reference"))
    found.append(_pmos("XMSPOFF", "SREFP", "EN", "VDD", 1.0, SWITCH_L_UM, "sink reference"))
    found += [_pmos(f"XMSPM{index + 1}", "SREFN", "SREFP", "VDD", REFERENCE_PMOS_W_UM, REFERENCE_PMOS_L_UM, "sink reference")
              for index in range(REFERENCE_MIRROR)]
    found += [_nmos(f"XMSND{index + 1}", "SREFN", "SREFN", "VSS", sink_w_um, front.sink_length_um, "sink reference")
              for index in range(REFERENCE_MIRROR)]
    found.append(_nmos("XMSOFF", "SREFN", "ENB", "VSS", 1.0, SWITCH_L_UM, "sink reference"))

    # two equal sinks, their units interleaved in the layout
    for index in range(sink_units):
        found.append(_nmos(f"XMKS{index + 1}", "SDRAIN", "SREFN", "VSS", sink_w_um, front.sink_length_um, "sinks"))
        found.append(_nmos(f"XMKR{index + 1}", "RSDRAIN", "SREFN", "VSS", sink_w_um, front.sink_length_um, "sinks"))

    # chain supplies, held at VSS in normal operation
    # The switches' wells sit on the sense drains, so that no body effect slows the chain supplies.
    decap = _mim_side(front.decap_pf * 1000)
    for side_name, drain in (("S", "SDRAIN"), ("R", "RSDRAIN")):
        supply = f"CS{side_name}"
        found += [
            _pmos(f"XCS{side_name}", supply, "ENB", drain, 40.0, SWITCH_L_UM, "chain supplies", bulk=drain),
            _nmos(f"XCS{side_name}G", supply, "ENB", "VSS", 4.0, SWITCH_L_UM, "chain supplies"),
            _cap(f"XCD{side_name}", supply, decap, "chain supplies"),
        ]

    # start delay from EN
    previous = "EN"
    start_side = _mim_side(front.start_load_ff)
    for index in range(front.start_stages):
        output = "START" if index == front.start_stages - 1 else f"ST{index + 1}"
        found += _inverter(f"ST{index + 1}", output, previous, "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, "start delay")
        found.append(_cap(f"XCST{index + 1}", output, start_side, "start delay"))
        previous = output

    # two identical chains, each shifted back to VDD
    # Until START, every even stage is held low, so that a chain whose supply has just come
    # up starts from its resting pattern rather than rippling for a whole chain delay.
    found += _inverter("STB", "STARTB", "START", "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, "delay chains")
    for side_name in ("S", "R"):
        supply = f"CS{side_name}"
        previous = "START"
        for index in range(front.chain_stages):
            output = f"C{side_name}{index + 1}"
            found += _inverter(f"C{side_name}{index + 1}", output, previous, supply, *chain, "delay chains")
            found.append(_cap(f"XCL{side_name}{index + 1}", output, side, "delay chains"))
            if index % 2:
                found.append(_nmos(f"XCR{side_name}{index + 1}", output, "STARTB", "VSS", RESET_W_UM, SWITCH_L_UM, "delay chains"))
            previous = output
        found += _inverter(f"C{side_name}X", f"C{side_name}X", previous, supply, *chain, "delay chains")
        found += _shifter(side_name, previous, f"C{side_name}X", f"L{side_name}", "level shifters")
        found += _inverter(f"O{side_name}B", f"O{side_name}B", f"L{side_name}", "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, "level shifters")
        found += _inverter(f"O{side_name}", f"O{side_name}", f"O{side_name}B", "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, "level shifters")

    # symmetric XOR: each input drives the top of one stack and the bottom of the other
    width = XOR_W_UM
    found += [
        _pmos("XXPA", "XP1", "OSB", "VDD", 2 * width, SWITCH_L_UM, "XOR"),
        _pmos("XXPB", "XOR", "OR", "XP1", 2 * width, SWITCH_L_UM, "XOR"),
        _pmos("XXPC", "XP2", "ORB", "VDD", 2 * width, SWITCH_L_UM, "XOR"),
        _pmos("XXPD", "XOR", "OS", "XP2", 2 * width, SWITCH_L_UM, "XOR"),
        _nmos("XXNA", "XOR", "OS", "XN1", width, SWITCH_L_UM, "XOR"),
        _nmos("XXNB", "XN1", "OR", "VSS", width, SWITCH_L_UM, "XOR"),
        _nmos("XXNC", "XOR", "ORB", "XN2", width, SWITCH_L_UM, "XOR"),
        _nmos("XXND", "XN2", "OSB", "VSS", width, SWITCH_L_UM, "XOR"),
    ]

    # pulse shrinker: the XOR delayed on the reference supply, ANDed with itself
    shrinker = (front.chain_wn_um, front.chain_wp_um, front.shrinker_length_um)
    previous = "XOR"
    for index in range(SHRINKER_STAGES):
        output = f"SH{index + 1}"
        found += _inverter(f"SH{index + 1}", output, previous, "CSR", *shrinker, "pulse shrinker")
        if front.shrinker_load_ff > 0:
            found.append(_cap(f"XCSH{index + 1}", output, _mim_side(front.shrinker_load_ff), "pulse shrinker"))
        previous = output
    found += _inverter("SHX", "SHX", previous, "CSR", *shrinker, "pulse shrinker")
    found += _shifter("D", previous, "SHX", "LD", "pulse shrinker")
    found += [
        _pmos("XANPA", "PULSEB", "XOR", "VDD", 2.0, SWITCH_L_UM, "pulse shrinker"),
        _pmos("XANPB", "PULSEB", "LD", "VDD", 2.0, SWITCH_L_UM, "pulse shrinker"),
        _nmos("XANNA", "PULSEB", "XOR", "XAN1", 2.0, SWITCH_L_UM, "pulse shrinker"),
        _nmos("XANNB", "XAN1", "LD", "VSS", 2.0, SWITCH_L_UM, "pulse shrinker"),
    ]
    found += _inverter("PUL", "PULSE", "PULSEB", "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, "pulse shrinker")
    return found


# characterisation of the chain stage and the shrinker

def _corner_lines(corner: kit.Corner) -> list[str]:
    models = kit.ngspice_models()
    return [f".lib {models / kit.MOS_HV_LIB} {kit.MOS_HV_SECTIONS[corner.process]}",
            f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
            f".temp {corner.temp:g}"]


def characterise_deck(spec: OdometerSpec, corner: kit.Corner, vdd: float, supply: float, case: str) -> str:
    """A short chain and a shrinker on an ideal chain supply; case perturbs the supply or one device's threshold"""
    front = spec.front
    if case not in ("nominal", "supply", "nmos", "pmos"):
        raise ValueError(f"unknown characterisation case '{case}'")
    shift = {"supply": -PERTURB_V}.get(case, 0.0)
    lines = [f"* front-end stage at {corner.process} {corner.temp:g} C, VDD {vdd:g} V, chain supply {supply:.4f} V, {case}",
             *_corner_lines(corner),
             f"vvdd vdd 0 {vdd:g}",
             f"vcs cs 0 {supply + shift:.6f}",
             f"vin in 0 pwl(0 0 1n 0 1.05n {vdd:g})"]

    # gates of one kind moved by the perturbation, which raises its threshold
    nmos_gate = -PERTURB_V if case == "nmos" else 0.0
    pmos_gate = PERTURB_V if case == "pmos" else 0.0
    previous = "in"
    side = _mim_side(front.chain_load_ff)
    for index in range(1, CHARACTERISE_STAGES + 1):
        output = f"c{index}"
        if index % 2 == 0:
            lines.append(f"xr{index} c{index} 0 0 0 {kit.HV_NMOS} w={RESET_W_UM:g}u l={SWITCH_L_UM:g}u ng=1")
        lines += [f"vgp{index} gp{index} {previous} {pmos_gate:g}", f"vgn{index} gn{index} {previous} {nmos_gate:g}",
                  f"xp{index} {output} gp{index} cs cs {kit.HV_PMOS} w={front.chain_wp_um:g}u l={front.chain_length_um:g}u ng=1",
                  f"xn{index} {output} gn{index} 0 0 {kit.HV_NMOS} w={front.chain_wn_um:g}u l={front.chain_length_um:g}u ng=1",
                  f"xc{index} {output} 0 {kit.CMIM} w={side:g}u l={side:g}u"]
        previous = output

    # shrinker replica from a VDD step to its level shifter
    previous = "in"
    for index in range(1, SHRINKER_STAGES + 1):
        output = f"sh{index}"
        lines += [f"xsp{index} {output} {previous} cs cs {kit.HV_PMOS} w={front.chain_wp_um:g}u l={front.shrinker_length_um:g}u ng=1",
                  f"xsn{index} {output} {previous} 0 0 {kit.HV_NMOS} w={front.chain_wn_um:g}u l={front.shrinker_length_um:g}u ng=1"]
        if front.shrinker_load_ff > 0:
            side_shrinker = _mim_side(front.shrinker_load_ff)
            lines.append(f"xsc{index} {output} 0 {kit.CMIM} w={side_shrinker:g}u l={side_shrinker:g}u")
        previous = output
    lines += [f"xsxp shx {previous} cs cs {kit.HV_PMOS} w={front.chain_wp_um:g}u l={front.shrinker_length_um:g}u ng=1",
              f"xsxn shx {previous} 0 0 {kit.HV_NMOS} w={front.chain_wn_um:g}u l={front.shrinker_length_um:g}u ng=1",
              f"xla ldb {previous} 0 0 {kit.HV_NMOS} w={SHIFTER_WN_UM:g}u l={SWITCH_L_UM:g}u ng=1",
              f"xlb ld shx 0 0 {kit.HV_NMOS} w={SHIFTER_WN_UM:g}u l={SWITCH_L_UM:g}u ng=1",
              f"xlc ldb ld vdd vdd {kit.HV_PMOS} w={SHIFTER_WP_UM:g}u l={SWITCH_L_UM:g}u ng=1",
              f"xld ld ldb vdd vdd {kit.HV_PMOS} w={SHIFTER_WP_UM:g}u l={SWITCH_L_UM:g}u ng=1"]

    # time the middle stages, rising at c4 and c6 and falling at c5
    half = (supply + shift) / 2
    # A large shunt on every node keeps the first operating point of the chain from going singular.
    lines += [".option rshunt=1e12", ".control", "tran 10p 60n",
              f"meas tran t4 when v(c4)={half:.6f} rise=1",
              f"meas tran t5 when v(c5)={half:.6f} fall=1",
              f"meas tran t6 when v(c6)={half:.6f} rise=1",
              f"meas tran tin when v(in)={vdd / 2:g} rise=1",
              f"meas tran tld when v(ld)={vdd / 2:g} rise=1",
              "let fall_ps = (t5 - t4) * 1e12", "let rise_ps = (t6 - t5) * 1e12", "let shrink_ps = (tld - tin) * 1e12",
              "echo fall_ps = $&fall_ps", "echo rise_ps = $&rise_ps", "echo shrink_ps = $&shrink_ps",
              ".endc", ".end", ""]
    return "\n".join(lines)


def chain_supply(tables, corner: kit.Corner, vdd: float, pass_pair) -> tuple[float, float]:
    """Sense drain and gm/ID of a diode-connected sense segment at I_m, from the tables"""
    table = tables.get(kit.HV_PMOS, corner.process, corner.temp)
    density = pass_pair.sense_current_ua * 1e-6 / pass_pair.sense_width_um
    vsg = table.vgs_for_density(density, l=pass_pair.length_um)
    return vdd - vsg, table.lookup("GM_ID", l=pass_pair.length_um, vgs=vsg, vds=vsg)


def characterise(spec: OdometerSpec, tables, pass_pair, runs: Path, jobs: int | None = None) -> dict:
    """Stage delays, their sensitivities and the shrinker delay at every corner and supply"""
    points = {}
    for name, corner in kit.CORNERS.items():
        for vdd in SUPPLIES:
            supply, gm_id = chain_supply(tables, corner, vdd, pass_pair)
            points[name, vdd] = {"chain_supply": supply, "gm_id": gm_id}
    cases = [(key, case) for key in points for case in ("nominal", "supply", "nmos", "pmos")]

    def one(item):
        (name, vdd), case = item
        deck = characterise_deck(spec, kit.CORNERS[name], vdd, points[name, vdd]["chain_supply"], case)
        return item, ngspice.run(deck, Path(runs) / f"{name}_{vdd:g}_{case}")

    with ThreadPoolExecutor(max_workers=jobs or len(__import__("os").sched_getaffinity(0))) as pool:
        for (key, case), figures in pool.map(one, cases):
            points[key][case] = figures
    return points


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
    vth_n = kit.MISMATCH_VTH_MV_UM[kit.HV_NMOS] * 1e-3 / math.sqrt(front.chain_wn_um * front.chain_length_um)
    vth_p = kit.MISMATCH_VTH_MV_UM[kit.HV_PMOS] * 1e-3 / math.sqrt(front.chain_wp_um * front.chain_length_um)

    def relative(model, width):
        return math.sqrt((kit.MISMATCH_BETA_PCT_UM[model] / 100 / math.sqrt(width * front.chain_length_um)) ** 2
                         + (kit.MISMATCH_DL_NM * 1e-3 / front.chain_length_um) ** 2 + (kit.MISMATCH_DL_NM * 1e-3 / width) ** 2)

    corners, figures = {}, {}
    for (name, vdd), point in points.items():
        nominal = point["nominal"]
        fall, rise = nominal["fall_ps"], nominal["rise_ps"]
        chain_ps = pairs * (fall + rise)

        # supply sensitivity, with the loss from segment to sink
        slope = pairs * (point["supply"]["fall_ps"] + point["supply"]["rise_ps"] - fall - rise) / (PERTURB_V * 1000)
        gm_segment = point["gm_id"] * sense
        transfer = 1 / (1 + 1 / (gm_segment * sink_ro))
        s_ps_per_mv = slope * transfer

        # mismatch of one chain over its falling and rising stages, then the pair and the supplies
        fall_n = (point["nmos"]["fall_ps"] - fall) / PERTURB_V
        rise_p = (point["pmos"]["rise_ps"] - rise) / PERTURB_V
        one_chain = math.sqrt(pairs * ((fall_n * vth_n) ** 2 + (fall * relative(kit.HV_NMOS, front.chain_wn_um)) ** 2
                                       + (rise_p * vth_p) ** 2 + (rise * relative(kit.HV_PMOS, front.chain_wp_um)) ** 2))
        sigma = math.hypot(math.sqrt(2) * one_chain, s_ps_per_mv * sigma_dv_mv)
        t_thr = nominal["shrink_ps"]
        corners[name, vdd] = {"s_ps_per_mv": s_ps_per_mv, "sigma_ps": sigma, "t_thr_ps": t_thr,
                              "t_first_ps": front.t_first_ps, "t_ro_ps": 2 * front.t_first_ps, "systematic_ps": 0.0}
        figures[f"{name}_{vdd:g}"] = {
            "supply_v": round(point["chain_supply"], 4),
            "chain_ns": round(chain_ps / 1000, 3), "s_ps_per_mv": round(s_ps_per_mv, 2),
            "sigma_ps": round(sigma, 1), "sigma_chain_ps": round(math.sqrt(2) * one_chain, 1),
            "t_thr_ps": round(t_thr, 1), "dt40_ps": round(40 * s_ps_per_mv, 1)}
        reasoning.append(
            f"front: {name} at {vdd:g} V: chain supply {point['chain_supply']:.3f} V, stage {fall:.0f} ps falling and {rise:.0f} ps "
            f"rising, chain {chain_ps / 1000:.1f} ns; S = {s_ps_per_mv:.1f} ps/mV; sigma {sigma:.0f} ps "
            f"(chains {math.sqrt(2) * one_chain:.0f} ps, supplies {s_ps_per_mv * sigma_dv_mv:.0f} ps); t_thr {t_thr:.0f} ps")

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
