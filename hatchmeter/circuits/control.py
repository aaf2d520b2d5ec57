"""Measurement control devices"""

from __future__ import annotations

from ..devices import inverter, mim, nand, nmos, nor, pmos, res
from .front import LOGIC_WN_UM, LOGIC_WP_UM, REFERENCE_PMOS_L_UM, SWITCH_L_UM

# comparator pair and mirror load
PAIR_W_UM, PAIR_L_UM = 4.0, 1.0
LOAD_W_UM, LOAD_L_UM = 1.0, 2.0
DIVIDER_W_UM = 0.5


def logic_inverter(name, output, input_, role):
    return inverter(name, output, input_, "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, role)


def comparator(name: str, plus: str, minus: str, output: str, control, role: str, bias: str, off: str,
               plus_w_um: float = PAIR_W_UM, minus_w_um: float = PAIR_W_UM) -> list:
    """NMOS-input comparator, output high when plus is above minus; unequal input devices move the trip
    by an offset. The tail copies the NMOS diode on bias, and off high pulls the output low."""
    common, diode = f"{name}C", f"{name}D"
    return [
        nmos(f"X{name}T", common, bias, "VSS", control.tail_w_um, control.tail_l_um, role),
        nmos(f"X{name}A", diode, plus, common, plus_w_um, PAIR_L_UM, role),
        nmos(f"X{name}B", output, minus, common, minus_w_um, PAIR_L_UM, role),
        pmos(f"X{name}M", diode, diode, "VDD", LOAD_W_UM, LOAD_L_UM, role),
        pmos(f"X{name}N", output, diode, "VDD", LOAD_W_UM, LOAD_L_UM, role),
        nmos(f"X{name}Z", output, off, "VSS", 0.5, SWITCH_L_UM, role),
    ]


def power_good(control) -> list:
    """Divided VDD against VREF; GOOD and its complement RESET, which also serves as the power-on reset"""
    role = "power good"
    found = [pmos("XGDS", "GDT", "ENB", "VDD", 2.0, SWITCH_L_UM, role)]
    nodes = ["GDT"] + [f"GD{index + 1}" for index in range(control.good_units - 1)] + ["VSS"]
    # the tap GD sits above the bottom units
    tap = control.good_units - control.good_bottom_units
    nodes[tap] = "GD"
    for index in range(control.good_units):
        found.append(res(f"XGR{index + 1}", nodes[index], nodes[index + 1], DIVIDER_W_UM, control.good_unit_l_um, role))
    # The comparator's bias comes from SREFP through a switch that EN closes, not from the sinks'
    # diode, so that GOOD stays valid after DONE and a brown-out after a count is seen.
    found += [
        pmos("XPBP", "PBS", "SREFP", "VDD", control.bias_w_um, REFERENCE_PMOS_L_UM, role),
        pmos("XPBE", "PBN", "ENB", "PBS", 1.0, SWITCH_L_UM, role),
        nmos("XPBN", "PBN", "PBN", "VSS", control.tail_w_um, control.tail_l_um, role),
        nmos("XPBO", "PBN", "ENB", "VSS", 0.5, SWITCH_L_UM, role),
    ]
    found += comparator("PG", "GD", "VREF", "PGOUT", control, role, bias="PBN", off="ENB")
    found += logic_inverter("RST", "RESET", "PGOUT", role)
    found += logic_inverter("GOOD", "GOOD", "RESET", role)
    return found


def regulation(control) -> list:
    """Window of FB around VREF: VLOC while FB is above its lower edge, VHIC once it is above its upper one

    Their tails copy the sinks' diode, so they run only while MEAS is high, and MEASB holds VOK low
    outside it. FB sits on the diode side of both pairs, whose drain barely moves when the tail starts, so that
    the comparators kick the regulator's feedback node as little as they can."""
    role = "regulation window"
    found = comparator("VL", "FB", "VREF", "VLOC", control, role, "SREFN", "MEASB", minus_w_um=control.window_w_um)
    found += comparator("VH", "FB", "VREF", "VHIC", control, role, "SREFN", "MEASB", plus_w_um=control.window_w_um)
    found += logic_inverter("VHI", "VHICB", "VHIC", role)
    found += logic_nand("VOKN", "VOKB", ["VLOC", "VHICB"], role)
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
