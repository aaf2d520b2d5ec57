"""Measurement control devices"""

from __future__ import annotations

from ..devices import inverter, mim, nand, nmos, nor, pmos, res
from .front import LOGIC_WN_UM, LOGIC_WP_UM, REFERENCE_PMOS_L_UM, SWITCH_L_UM

# comparator pair and mirror load
PAIR_W_UM, PAIR_L_UM = 4.0, 1.0
LOAD_W_UM, LOAD_L_UM = 1.0, 2.0
DIVIDER_W_UM = 0.5
# The divider's switch drops about 12 mV at 21 uA, 0.4 % of the trip; at 2 um it moved the trip 58 mV.
GOOD_SWITCH_W_UM = 10.0


def logic_inverter(name, output, input_, role):
    return inverter(name, output, input_, "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, role)


def comparator(name: str, plus: str, minus: str, output: str, control, role: str, bias: str, on: str, off: str,
               plus_w_um: float = PAIR_W_UM, minus_w_um: float = PAIR_W_UM, tail_w_um: float | None = None) -> list:
    """Two-stage comparator, output high when plus is below minus; a narrower plus device moves the trip
    to plus = minus + offset, a narrower minus device to plus = minus - offset

    The NMOS pair's tail and the second stage's load copy the NMOS diode on bias. The PMOS second
    stage matches the first stage's diode at twice its current, so that it trips where the pair
    balances. While on is low, the first stage is pulled up and off pulls the output low."""
    common, diode, first = f"{name}C", f"{name}D", f"{name}O"
    tail_w_um = tail_w_um or control.tail_w_um
    return [
        nmos(f"X{name}T", common, bias, "VSS", tail_w_um, control.tail_l_um, role),
        nmos(f"X{name}A", diode, plus, common, plus_w_um, PAIR_L_UM, role),
        nmos(f"X{name}B", first, minus, common, minus_w_um, PAIR_L_UM, role),
        pmos(f"X{name}M", diode, diode, "VDD", LOAD_W_UM, LOAD_L_UM, role),
        pmos(f"X{name}N", first, diode, "VDD", LOAD_W_UM, LOAD_L_UM, role),
        pmos(f"X{name}U", first, on, "VDD", 0.5, SWITCH_L_UM, role),
        pmos(f"X{name}P", output, first, "VDD", 2 * LOAD_W_UM, LOAD_L_UM, role),
        nmos(f"X{name}Q", output, bias, "VSS", tail_w_um, control.tail_l_um, role),
        nmos(f"X{name}Z", output, off, "VSS", 0.5, SWITCH_L_UM, role),
    ]


def power_good(control) -> list:
    """Divided VDD against VREF; GOOD and its complement RESET, which also serves as the power-on reset"""
    role = "power good"
    found = [pmos("XGDS", "GDT", "ENB", "VDD", GOOD_SWITCH_W_UM, SWITCH_L_UM, role)]
    nodes = ["GDT"] + [f"GD{index + 1}" for index in range(control.good_units - 1)] + ["VSS"]
    # the tap GD sits above the bottom units
    tap = control.good_units - control.good_bottom_units
    nodes[tap] = "GD"
    for index in range(control.good_units):
        found.append(res(f"XGR{index + 1}", nodes[index], nodes[index + 1], DIVIDER_W_UM, control.good_unit_l_um, role))
    # The comparator's bias comes from SREFP through a switch that EN closes, not from the sinks'
    # diode, so that GOOD stays valid after DONE and a brown-out after a count is seen. It runs at
    # a larger current than the window's, because on a 2 us ramp of VDD its delay moves the trip.
    found += [
        pmos("XPBP", "PBS", "SREFP", "VDD", control.bias_w_um, REFERENCE_PMOS_L_UM, role),
        pmos("XPBE", "PBN", "ENB", "PBS", 1.0, SWITCH_L_UM, role),
        nmos("XPBN", "PBN", "PBN", "VSS", control.good_tail_w_um, control.tail_l_um, role),
        nmos("XPBO", "PBN", "ENB", "VSS", 0.5, SWITCH_L_UM, role),
    ]
    found += comparator("PG", "VREF", "GD", "PGOUT", control, role, bias="PBN", on="EN", off="ENB",
                        tail_w_um=control.good_tail_w_um)
    found += logic_inverter("RST", "RESET", "PGOUT", role)
    found += logic_inverter("GOOD", "GOOD", "RESET", role)
    return found


def regulation(control) -> list:
    """Window of FB around VREF: VLOW once FB is below its lower edge, VHIC while it is below its upper one

    The tails copy the sinks' diode, so the window runs only while MEAS is high, and MEASB holds VOK
    low outside it. FB sits on the diode side of both pairs, whose drain barely moves when the tail
    starts, so that the comparators kick the regulator's feedback node as little as they can."""
    role = "regulation window"
    found = comparator("VL", "FB", "VREF", "VLOW", control, role, "SREFN", "MEAS", "MEASB", minus_w_um=control.window_w_um)
    found += comparator("VH", "FB", "VREF", "VHIC", control, role, "SREFN", "MEAS", "MEASB", plus_w_um=control.window_w_um)
    found += logic_inverter("VLI", "VLOC", "VLOW", role)
    found += logic_nand("VOKN", "VOKB", ["VLOC", "VHIC"], role)
    found += logic_inverter("VOK", "VOK", "VOKB", role)
    return found


def logic_nand(name, output, inputs, role):
    return nand(name, output, inputs, "VDD", LOGIC_WN_UM * len(inputs), LOGIC_WP_UM, SWITCH_L_UM, role)


def timer(control, sink_w_um: float, sink_l_um: float) -> list:
    """Capacitor from VDD charged by a copy of the sink reference's current while EN, GOOD and VOK hold,
    and shorted at once when one of them drops; TIMER rises when TCAP has fallen through the inverter"""
    role = "settling timer"
    found = logic_nand("TRN", "TRUNB", ["EN", "GOOD", "VOK"], role)
    found += logic_inverter("TRI", "TRUN", "TRUNB", role)
    found += [
        pmos("XTDS", "TCAP", "TRUN", "VDD", 2.0, SWITCH_L_UM, role),
        nmos("XTI", "TCAP", "SREFN", "VSS", control.timer_w_um, sink_l_um, role),
        mim("XCT", "VDD", "TCAP", control.timer_side_um, role),
    ]
    found += logic_inverter("TMR", "TIMER", "TCAP", role)
    return found


def devices(control, sink_w_um: float, sink_l_um: float) -> list:
    """Every device of the measurement control, in the odometer cell"""
    return power_good(control) + regulation(control) + timer(control, sink_w_um, sink_l_um)
