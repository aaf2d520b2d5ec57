"""Sensor back-end devices"""

from __future__ import annotations

from ..devices import inverter, mim, mim_side, nand, nmos, nor, pmos, transmission_gate
from .front import LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM

COUNTER_BITS = 4

# stronger drivers for the switch gates and the chain inputs
DRIVER_WN_UM, DRIVER_WP_UM = 4.0, 8.0


def logic_inverter(name, output, input_, role):
    return inverter(name, output, input_, "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, role)


def logic_nand(name, output, inputs, role):
    return nand(name, output, inputs, "VDD", LOGIC_WN_UM * len(inputs), LOGIC_WP_UM, SWITCH_L_UM, role)


def logic_nor(name, output, inputs, role):
    return nor(name, output, inputs, "VDD", LOGIC_WN_UM, LOGIC_WP_UM * len(inputs), SWITCH_L_UM, role)


def control(back) -> list:
    """DONE latch, measurement enable MEAS, the delayed JOIN of the stressed drain, START and the counter clear"""
    found = []

    # DONE: both chains arrived and the shrunk pulse over, while START is high; EN low or RESET clears it
    found += logic_nand("DSN", "DSETB", ["START", "OS", "OR", "PULSEB"], "DONE latch")
    found += logic_inverter("DSET", "DSET", "DSETB", "DONE latch")
    found += logic_nor("DNB", "DONEB", ["DSET", "DONE"], "DONE latch")
    found += logic_nor("DN", "DONE", ["ENB", "RESET", "DONEB"], "DONE latch")

    # measurement enable and its complement, which drive every switch, sink and chain supply; RESET
    # keeps the segments in normal operation while VDD is not good
    found += logic_nor("ME", "MEAS", ["ENB", "DONE", "RESET"], "measurement enable")
    found += inverter("MSB", "MEASB", "MEAS", "VDD", DRIVER_WN_UM, DRIVER_WP_UM, SWITCH_L_UM, "measurement enable")

    # The stressed drain rejoins VOUT only once MEAS has been low for the JOIN delay, so
    # that the chain supply and the diode connection are open before the drain meets VOUT.
    side = mim_side(back.join_load_ff)
    found += logic_inverter("JD1", "JD1", "MEAS", "join delay")
    found.append(mim("XCJD1", "JD1", "VSS", side, "join delay"))
    found += logic_inverter("JD2", "JD2", "JD1", "join delay")
    found.append(mim("XCJD2", "JD2", "VSS", side, "join delay"))
    found += logic_nor("JN", "JOIN", ["MEAS", "JD2"], "join delay")
    found += logic_inverter("JNI", "JOINB", "JOIN", "join delay")

    # the stressed segment's diode switch closes only once JOIN has fallen, and its gate is
    # held off between MEAS falling and JOIN
    found += logic_nand("DIO", "DIODEB", ["MEAS", "JOINB"], "join delay")
    found += logic_nor("HLD", "HOLD", ["MEAS", "JOIN"], "join delay")
    found += logic_inverter("HLI", "HOLDB", "HOLD", "join delay")

    # START from the settling timer, EN and DONE not set
    found += nand("STN", "STARTB", ["TIMER", "DONEB", "EN"], "VDD", DRIVER_WN_UM * 3, DRIVER_WP_UM, SWITCH_L_UM, "START")
    found += inverter("STB", "START", "STARTB", "VDD", DRIVER_WN_UM, DRIVER_WP_UM, SWITCH_L_UM, "START")

    # the counter is held clear while START is low and DONE is not set, and during RESET
    found += logic_nor("CLO", "CLO", ["START", "DONE"], "counter clear")
    found += logic_inverter("CLI", "CLI", "CLO", "counter clear")
    found += logic_nand("CLR", "CLR", ["CLI", "GOOD"], "counter clear")
    return found


def ring_enable() -> list:
    """START, the shrunk pulse, a count below 15 and DONE not set"""
    bits = [f"Q{bit}" for bit in range(COUNTER_BITS)]
    found = logic_nand("FUL", "NFULL", bits, "ring enable")
    found += logic_nand("REN", "REB", ["START", "PULSE", "NFULL", "DONEB"], "ring enable")
    found += logic_inverter("RE", "RE", "REB", "ring enable")
    return found


def ring(back) -> list:
    """NAND-gated ring of starved inverters, starved from a copy of the reference sense segment's current"""
    wn, wp = back.ring_starve_wn_um, back.ring_starve_wp_um
    found = [
        # the reference segment's gate sets the PMOS starvers and, through this diode, the NMOS ones
        pmos("XRBP", "RNB", "RSGATE", "VDD", wp, SWITCH_L_UM, "ring bias"),
        nmos("XRBN", "RNB", "RNB", "VSS", wn, SWITCH_L_UM, "ring bias"),
        nmos("XRBOFF", "RNB", "MEASB", "VSS", 1.0, SWITCH_L_UM, "ring bias"),
    ]
    found += nand("RNG", "R1", ["RE", f"R{back.ring_stages + 1}"], "VDD", 2 * LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, "ring")
    for stage in range(1, back.ring_stages + 1):
        input_, output = f"R{stage}", f"R{stage + 1}"
        found += [
            pmos(f"XRSP{stage}", f"RP{stage}", "RSGATE", "VDD", wp, SWITCH_L_UM, "ring"),
            pmos(f"XRIP{stage}", output, input_, f"RP{stage}", LOGIC_WP_UM, SWITCH_L_UM, "ring"),
            nmos(f"XRIN{stage}", output, input_, f"RN{stage}", LOGIC_WN_UM, SWITCH_L_UM, "ring"),
            nmos(f"XRSN{stage}", f"RN{stage}", "RNB", "VSS", wn, SWITCH_L_UM, "ring"),
        ]
    found += logic_inverter("CK", "CK", "R1", "ring")
    return found


def toggle_flip_flop(bit: int, clock: str) -> list:
    """Master-slave toggle flip-flop that counts rising clock edges, cleared to Q = 0 by CLR"""
    role = "counter"
    wn, wp, length = LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM
    clock_bar, master, master_bar, master_back = f"CB{bit}", f"X{bit}", f"Y{bit}", f"XF{bit}"
    slave, q, q_bar = f"Z{bit}", f"Q{bit}", f"QB{bit}"
    found = logic_inverter(f"CB{bit}", clock_bar, clock, role)

    # master: open while the clock is low, takes QB
    found += transmission_gate(f"T{bit}A", q_bar, master, clock_bar, clock, wn, wp, length, role)
    found += logic_inverter(f"Y{bit}", master_bar, master, role)
    found += logic_nor(f"XF{bit}", master_back, [master_bar, "CLR"], role)
    found += transmission_gate(f"T{bit}B", master_back, master, clock, clock_bar, wn, wp, length, role)

    # slave: open while the clock is high
    found += transmission_gate(f"T{bit}C", master_bar, slave, clock, clock_bar, wn, wp, length, role)
    found += logic_nor(f"Q{bit}", q, [slave, "CLR"], role)
    found += logic_inverter(f"QB{bit}", q_bar, q, role)
    found += transmission_gate(f"T{bit}D", q_bar, slave, clock_bar, clock, wn, wp, length, role)
    return found


def counter() -> list:
    """Four-bit ripple counter, each bit clocked by the complement of the one below, driving COUNT[3:0]"""
    found, clock = [], "CK"
    for bit in range(COUNTER_BITS):
        found += toggle_flip_flop(bit, clock)
        found += inverter(f"CO{bit}", f"COUNT[{bit}]", f"QB{bit}", "VDD", 2 * LOGIC_WN_UM, 2 * LOGIC_WP_UM, SWITCH_L_UM,
                          "count outputs")
        clock = f"QB{bit}"
    return found


def devices(back) -> list:
    """Every device of the back end, in the odometer cell"""
    return control(back) + ring_enable() + ring(back) + counter()
