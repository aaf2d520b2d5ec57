"""Measurement control devices"""

from __future__ import annotations

from ..devices import inverter, mim, nand, nmos, nor, pmos, res
from .front import LOGIC_WN_UM, LOGIC_WP_UM, REFERENCE_PMOS_L_UM, SWITCH_L_UM

# comparator bias diode and unit tail, pair and mirror load, at one unit of the tail current; the
# tails are short, because the bias diode must charge all their gates within a few ns of EN
BIAS_W_UM, BIAS_L_UM = 2.0, 1.0
BIAS_DIODE_UNITS = 2
PAIR_W_UM, PAIR_L_UM = 4.0, 1.0
LOAD_W_UM, LOAD_L_UM = 0.5, 1.0
# The window comparators' devices are larger, so that their mismatch (about 0.4 % of VREF) stays
# well inside the window on every sample; the power good keeps the small ones for speed.
WINDOW_PAIR_W_UM, WINDOW_PAIR_L_UM = 8.0, 2.0
WINDOW_LOAD_W_UM, WINDOW_LOAD_L_UM = 1.0, 2.0
DIVIDER_W_UM = 0.5
# The divider's switch drops about 12 mV at 21 uA, 0.4 % of the trip; at 2 um it moved the trip 58 mV.
GOOD_SWITCH_W_UM = 10.0


def logic_inverter(name, output, input_, role):
    return inverter(name, output, input_, "VDD", LOGIC_WN_UM, LOGIC_WP_UM, SWITCH_L_UM, role)


def comparator(name: str, plus: str, minus: str, output: str, role: str, units: int = 1,
               plus_w_um: float = PAIR_W_UM, minus_w_um: float = PAIR_W_UM, pair_l_um: float = PAIR_L_UM,
               load: tuple = (LOAD_W_UM, LOAD_L_UM)) -> list:
    """Two-stage comparator of units tail units, output high when plus is below minus; a narrower plus
    device moves the trip to plus = minus + offset, a narrower minus device to plus = minus - offset

    The NMOS pair's tail and the second stage's load copy the bias diode CBN. The PMOS second stage
    matches the first stage's diode at twice its current, so that it trips where the pair balances.
    While EN is low the first stage is pulled up and the output pulled low."""
    common, diode, first = f"{name}C", f"{name}D", f"{name}O"
    load_w, load_l = load
    return [
        nmos(f"X{name}T", common, "CBN", "VSS", units * BIAS_W_UM, BIAS_L_UM, role),
        nmos(f"X{name}A", diode, plus, common, units * plus_w_um, pair_l_um, role),
        nmos(f"X{name}B", first, minus, common, units * minus_w_um, pair_l_um, role),
        pmos(f"X{name}M", diode, diode, "VDD", units * load_w, load_l, role),
        pmos(f"X{name}N", first, diode, "VDD", units * load_w, load_l, role),
        pmos(f"X{name}U", first, "EN", "VDD", 0.5, SWITCH_L_UM, role),
        pmos(f"X{name}P", output, first, "VDD", units * 2 * load_w, load_l, role),
        nmos(f"X{name}Q", output, "CBN", "VSS", units * BIAS_W_UM, BIAS_L_UM, role),
        nmos(f"X{name}Z", output, "ENB", "VSS", 0.5, SWITCH_L_UM, role),
    ]


def comparator_bias(control) -> list:
    """The comparators' NMOS bias diode CBN, fed from SREFP through a switch that EN closes

    The bias does not come from the sinks' diode, so that GOOD stays valid after DONE and a
    brown-out after a count is seen, and because a copy of that diode sits too far into strong
    inversion for a tail under a pair at VREF."""
    role = "comparator bias"
    return [
        pmos("XCBP", "CBS", "SREFP", "VDD", control.bias_w_um, REFERENCE_PMOS_L_UM, role),
        pmos("XCBE", "CBN", "ENB", "CBS", 1.0, SWITCH_L_UM, role),
        nmos("XCBN", "CBN", "CBN", "VSS", BIAS_DIODE_UNITS * BIAS_W_UM, BIAS_L_UM, role),
        nmos("XCBO", "CBN", "ENB", "VSS", 0.5, SWITCH_L_UM, role),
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
    # several tail units, because on a 2 us ramp of VDD the comparator's delay moves the trip
    found += comparator("PG", "VREF", "GD", "PGOUT", role, units=control.good_units_tail)
    found += logic_inverter("RST", "RESET", "PGOUT", role)
    # While RESET is high a weak NMOS holds PGOUT low, so that RESET holds from 0 V, where the
    # comparator has no bias and its output floats, until the comparator overcomes it at the trip.
    found.append(nmos("XPGH", "PGOUT", "RESET", "VSS", 0.3, 10.0, role))
    found += logic_inverter("GOOD", "GOOD", "RESET", role)
    return found


def regulation(control) -> list:
    """Window of FB around VREF: VLOW once FB is below its lower edge, VHIC while it is below its upper one

    FB sits on the diode side of both pairs, whose drain barely moves when the tail starts, so that
    the comparators kick the regulator's feedback node as little as they can."""
    role = "regulation window"
    sizes = {"pair_l_um": WINDOW_PAIR_L_UM, "load": (WINDOW_LOAD_W_UM, WINDOW_LOAD_L_UM)}
    found = comparator("VL", "FB", "VREF", "VLOW", role, plus_w_um=WINDOW_PAIR_W_UM, minus_w_um=control.window_w_um,
                       **sizes)
    found += comparator("VH", "FB", "VREF", "VHIC", role, plus_w_um=control.window_w_um, minus_w_um=WINDOW_PAIR_W_UM,
                        **sizes)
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
    return comparator_bias(control) + power_good(control) + regulation(control) + timer(control, sink_w_um, sink_l_um)
