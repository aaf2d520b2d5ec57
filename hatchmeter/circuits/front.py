"""Sensor front-end devices"""

from __future__ import annotations

from ..devices import inverter, mim, mim_side, nmos, pmos
from ..spec import OdometerSpec

# switches and logic, thick-oxide devices at their shortest length
SWITCH_L_UM = 0.45
LOGIC_WN_UM, LOGIC_WP_UM = 1.0, 2.0
# The chain outputs' shifters take their NMOS gates from a chain supply as low as 1.3 V, so
# their NMOS are made far stronger than the cross-coupled PMOS, which would otherwise hold the
# flip near its balance. The shrinker's shifter keeps the lighter devices, whose smaller
# input load sets t_thr.
SHIFTER_WN_UM, SHIFTER_WP_UM, SHIFTER_LP_UM = 6.0, 1.0, 0.9
SHRINKER_SHIFTER = (2.0, 1.0, SWITCH_L_UM)
XOR_W_UM = 2.0
RESET_W_UM = 2.0
SUPPLY_SWITCH_W_UM = 40.0

# sink reference: a half-width bias unit feeds a PMOS diode of its own, which is mirrored
# through the measurement switch into the sinks' NMOS diode
# The diode and its mirror take the shortest length, because the mirror's gate charge, thrown
# onto the 1 uA diode when the measurement switch closes, sets how fast the sinks settle.
FEED_WIDTH_SHARE = 0.5
FEED_CASCODE_W_UM = 1.0
REFERENCE_PMOS_W_UM, REFERENCE_PMOS_L_UM = 0.3, SWITCH_L_UM
REFERENCE_DIODE_UNITS = 2
FEED_UA = 1.0
SINK_UNIT_UA = 40.0

# pulse shrinker stages on the reference supply
SHRINKER_STAGES = 2


def shifter(name, true_, complement, output, role, sizes=(SHIFTER_WN_UM, SHIFTER_WP_UM, SHIFTER_LP_UM)):
    """Cross-coupled level shifter to VDD; output follows true_, and MEASB clears it outside a measurement"""
    wn, wp, lp = sizes
    return [
        nmos(f"XLR{name}", output, "MEASB", "VSS", 1.0, SWITCH_L_UM, role),
        nmos(f"XLN{name}A", f"{output}B", true_, "VSS", wn, SWITCH_L_UM, role),
        nmos(f"XLN{name}B", output, complement, "VSS", wn, SWITCH_L_UM, role),
        pmos(f"XLP{name}A", f"{output}B", output, "VDD", wp, lp, role),
        pmos(f"XLP{name}B", output, f"{output}B", "VDD", wp, lp, role),
    ]


# the sense drain that feeds each chain supply in measurement
SENSE_DRAINS = {"S": "SDRAIN", "R": "RSDRAIN"}


def chain_supply(front, side_name: str, drain: str) -> list:
    """The chain supply's switch to its sense drain, its switch to VSS and its decoupling capacitor"""
    supply = f"CS{side_name}"
    return [
        pmos(f"XCS{side_name}", supply, "MEASB", drain, SUPPLY_SWITCH_W_UM, SWITCH_L_UM, "chain supplies", bulk=drain),
        nmos(f"XCS{side_name}G", supply, "MEASB", "VSS", 4.0, SWITCH_L_UM, "chain supplies"),
        mim(f"XCD{side_name}", supply, "VSS", mim_side(front.decap_pf * 1000), "chain supplies"),
    ]


def chain(front, side_name: str, input_: str, stages: int) -> list:
    """One delay chain on its chain supply, each stage loaded by a MIM, every even stage held low until START"""
    sizes = (front.chain_wn_um, front.chain_wp_um, front.chain_length_um)
    supply = f"CS{side_name}"
    side = mim_side(front.chain_load_ff)
    found, previous = [], input_
    for index in range(stages):
        output = f"C{side_name}{index + 1}"
        found += inverter(f"C{side_name}{index + 1}", output, previous, supply, *sizes, "delay chains")
        found.append(mim(f"XCL{side_name}{index + 1}", output, "VSS", side, "delay chains"))
        if index % 2:
            found.append(nmos(f"XCR{side_name}{index + 1}", output, "STARTB", "VSS", RESET_W_UM, SWITCH_L_UM, "delay chains"))
        previous = output
    return found


def chain_output(front, side_name: str, last: str) -> list:
    """The chain's complement stage, its level shifter back to VDD and its two output inverters"""
    sizes = (front.chain_wn_um, front.chain_wp_um, front.chain_length_um)
    found = inverter(f"C{side_name}X", f"C{side_name}X", last, f"CS{side_name}", *sizes, "delay chains")
    found += shifter(side_name, last, f"C{side_name}X", f"L{side_name}", "level shifters")
    found += inverter(f"O{side_name}B", f"O{side_name}B", f"L{side_name}", "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, "level shifters")
    found += inverter(f"O{side_name}", f"O{side_name}", f"O{side_name}B", "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, "level shifters")
    return found


def xor() -> list:
    """Symmetric XOR of OS and OR: each input drives the top of one stack and the bottom of the other"""
    width = XOR_W_UM
    return [
        pmos("XXPA", "XP1", "OSB", "VDD", 2 * width, SWITCH_L_UM, "XOR"),
        pmos("XXPB", "XOR", "OR", "XP1", 2 * width, SWITCH_L_UM, "XOR"),
        pmos("XXPC", "XP2", "ORB", "VDD", 2 * width, SWITCH_L_UM, "XOR"),
        pmos("XXPD", "XOR", "OS", "XP2", 2 * width, SWITCH_L_UM, "XOR"),
        nmos("XXNA", "XOR", "OS", "XN1", width, SWITCH_L_UM, "XOR"),
        nmos("XXNB", "XN1", "OR", "VSS", width, SWITCH_L_UM, "XOR"),
        nmos("XXNC", "XOR", "ORB", "XN2", width, SWITCH_L_UM, "XOR"),
        nmos("XXND", "XN2", "OSB", "VSS", width, SWITCH_L_UM, "XOR"),
    ]


def shrinker(front) -> list:
    """Pulse shrinker: the XOR delayed on the reference supply (LD), ANDed with itself into PULSE"""
    found = []
    sizes = (front.chain_wn_um, front.chain_wp_um, front.shrinker_length_um)
    previous = "XOR"
    for index in range(SHRINKER_STAGES):
        output = f"SH{index + 1}"
        found += inverter(f"SH{index + 1}", output, previous, "CSR", *sizes, "pulse shrinker")
        if front.shrinker_load_ff > 0:
            found.append(mim(f"XCSH{index + 1}", output, "VSS", mim_side(front.shrinker_load_ff), "pulse shrinker"))
        previous = output
    found += inverter("SHX", "SHX", previous, "CSR", *sizes, "pulse shrinker")
    found += shifter("D", previous, "SHX", "LD", "pulse shrinker", SHRINKER_SHIFTER)
    found += [
        pmos("XANPA", "PULSEB", "XOR", "VDD", 2.0, SWITCH_L_UM, "pulse shrinker"),
        pmos("XANPB", "PULSEB", "LD", "VDD", 2.0, SWITCH_L_UM, "pulse shrinker"),
        nmos("XANNA", "PULSEB", "XOR", "XAN1", 2.0, SWITCH_L_UM, "pulse shrinker"),
        nmos("XANNB", "XAN1", "LD", "VSS", 2.0, SWITCH_L_UM, "pulse shrinker"),
    ]
    found += inverter("PUL", "PULSE", "PULSEB", "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, "pulse shrinker")
    return found


def sink_reference(front, bias_w_um: float, bias_l_um: float, sink_w_um: float, mirror_w_um: float) -> list:
    """Feed from IBIAS into a PMOS diode, mirrored through the measurement switch into the sinks' diode"""
    role = "sink reference"
    # The cascode on VOUT holds the feed's drain while SREFP swings at the measurement's edges,
    # which otherwise reached IBIAS through the feed's gate and made count runs stop with
    # 'timestep too small' at DONE.
    found = [
        nmos("XMSF", "SFC", "IBIAS", "VSS", round(bias_w_um * FEED_WIDTH_SHARE, 3), bias_l_um, role),
        nmos("XMSC", "SREFP", "VOUT", "SFC", FEED_CASCODE_W_UM, SWITCH_L_UM, role),
        pmos("XMSPD", "SREFP", "SREFP", "VDD", REFERENCE_PMOS_W_UM, REFERENCE_PMOS_L_UM, role),
    ]
    found.append(pmos("XMSPM", "SREFM", "SREFP", "VDD", mirror_w_um, REFERENCE_PMOS_L_UM, role))
    found.append(pmos("XMSE", "SREFN", "MEASB", "SREFM", 10.0, SWITCH_L_UM, role))
    found += [nmos(f"XMSND{index + 1}", "SREFN", "SREFN", "VSS", sink_w_um, front.sink_length_um, role)
              for index in range(REFERENCE_DIODE_UNITS)]
    found.append(nmos("XMSOFF", "SREFN", "MEASB", "VSS", 1.0, SWITCH_L_UM, role))
    return found


def devices(spec: OdometerSpec, bias_w_um: float, bias_l_um: float, sink_w_um: float, sink_units: int,
            mirror_w_um: float) -> list:
    """Every device of the front end, in the odometer cell"""
    front = spec.front
    found = []

    # control
    found += inverter("ENB", "ENB", "EN", "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, "enable inverter")

    # stressed segment: off VOUT and GATE, diode-connected in measurement, back on VOUT and GATE at JOIN
    # Between the end of a measurement and JOIN its gate is held at VDD, so that the segment
    # cannot charge its floating drain above VOUT before the drain rejoins VOUT.
    found += [
        nmos("XSWD", "SDRAIN", "JOIN", "VOUT", 20.0, SWITCH_L_UM, "measurement switches"),
        nmos("XSWGN", "SGATE", "JOIN", "GATE", 4.0, SWITCH_L_UM, "measurement switches"),
        pmos("XSWGP", "SGATE", "JOINB", "GATE", 8.0, SWITCH_L_UM, "measurement switches"),
        pmos("XSWDS", "SGATE", "DIODEB", "SDRAIN", 4.0, SWITCH_L_UM, "measurement switches"),
        pmos("XSWGH", "SGATE", "HOLDB", "VDD", 1.0, SWITCH_L_UM, "measurement switches"),
    ]

    # reference segment: held at zero gate-source voltage, diode-connected in measurement
    found += [
        pmos("XSWRG", "RSGATE", "MEAS", "VDD", 2.0, SWITCH_L_UM, "measurement switches"),
        pmos("XSWRD", "RSDRAIN", "MEAS", "VDD", 2.0, SWITCH_L_UM, "measurement switches"),
        pmos("XSWRS", "RSGATE", "MEASB", "RSDRAIN", 4.0, SWITCH_L_UM, "measurement switches"),
    ]

    # sink reference
    # The feed and its PMOS diode conduct at all times, so that no measurement edge reaches
    # IBIAS; the switch sits after the diode, and its edges land on SREFP.
    found += sink_reference(front, bias_w_um, bias_l_um, sink_w_um, mirror_w_um)

    # two equal sinks, their units interleaved in the layout
    for index in range(sink_units):
        found.append(nmos(f"XMKS{index + 1}", "SDRAIN", "SREFN", "VSS", sink_w_um, front.sink_length_um, "sinks"))
        found.append(nmos(f"XMKR{index + 1}", "RSDRAIN", "SREFN", "VSS", sink_w_um, front.sink_length_um, "sinks"))

    # chain supplies, held at VSS in normal operation
    # The switches' wells sit on the sense drains, so that no body effect slows the chain supplies.
    for side_name, drain in SENSE_DRAINS.items():
        found += chain_supply(front, side_name, drain)

    # two identical chains, each shifted back to VDD
    # Until START, every even stage is held low, so that a chain whose supply has just come
    # up starts from its resting pattern rather than rippling for a whole chain delay.
    for side_name in ("S", "R"):
        found += chain(front, side_name, "START", front.chain_stages)
        found += chain_output(front, side_name, f"C{side_name}{front.chain_stages}")
    found += xor()
    found += shrinker(front)
    return found
