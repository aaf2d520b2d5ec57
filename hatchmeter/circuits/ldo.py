"""LDO core devices"""

from __future__ import annotations

from ..devices import mim, nmos, pmos, res
from ..spec import OdometerSpec

# decoupling of the IBIAS pin inside the cell, an NMOS whose gate is the pin
IBIAS_DECAP_W_UM, IBIAS_DECAP_L_UM = 40.0, 20.0

# pull-up of the pass gate until the tail current flows
PULLUP_SENSE_W_UM, PULLUP_SENSE_L_UM = 0.3, 50.0
INVERTER_W_UM, INVERTER_L_UM = 1.0, 0.45
PULLUP_W_UM, PULLUP_L_UM = 1.0, 1.0


def devices(spec: OdometerSpec, *, bias_w_um: float, bias_l_um: float, pair_w_um: float, mirror_w_um: float,
            output_caps: int, output_side_um: float, divider_w_um: float, divider_l_um: float, load_units: int,
            miller_direct_side_um: float, miller_series_side_um: float, zero_w_um: float, zero_l_um: float) -> list:
    """Every device of the LDO core, in the odometer cell"""
    ldo = spec.ldo
    found = []

    # bias diode and tail
    found.append(nmos("XMB0", "IBIAS", "IBIAS", "VSS", bias_w_um, bias_l_um, "bias diode"))
    found += [nmos(f"XMT{index + 1}", "TAIL", "IBIAS", "VSS", bias_w_um, bias_l_um, "tail") for index in range(ldo.tail_ratio)]

    # With only the bench's 1 pF on the pin, count runs stopped in ngspice with trouble at IBIAS
    # while the chains and the ring switched. A MIM there let them finish until the measurement
    # control came, and then runs stopped so again at the entry into measurement: the kit's MIM
    # puts 55 mohm in series with its plates, which leaves the pin's high-impedance node stiff. A
    # MOS capacitor has no such node, and with it those runs finish.
    found.append(nmos("XCIB", "VSS", "IBIAS", "VSS", IBIAS_DECAP_W_UM, IBIAS_DECAP_L_UM, "bias decoupling"))

    # input pair, FB on the diode side so that the output follows FB
    found.append(nmos("XM1", "N1", "FB", "TAIL", pair_w_um, ldo.pair_length_um, "input, feedback", fingers=2))
    found.append(nmos("XM2", "GATE", "VREF", "TAIL", pair_w_um, ldo.pair_length_um, "input, reference", fingers=2))

    # PMOS mirror load
    found.append(pmos("XM3", "N1", "N1", "VDD", mirror_w_um, ldo.mirror_length_um, "mirror diode"))
    found.append(pmos("XM4", "GATE", "N1", "VDD", mirror_w_um, ldo.mirror_length_um, "mirror output"))

    # output capacitor
    found += [mim(f"XCO{index + 1}", "VOUT", "VSS", output_side_um, "output") for index in range(output_caps)]

    # divider of four equal units, one above FB
    found.append(res("XR1", "SENSE", "FB", divider_w_um, divider_l_um, "divider top"))
    found += [res(f"XR2{letter}", top, bottom, divider_w_um, divider_l_um, "divider bottom")
              for letter, top, bottom in (("A", "FB", "R2A"), ("B", "R2A", "R2B"), ("C", "R2B", "VSS"))]

    # minimum load of bias units
    found += [nmos(f"XML{index + 1}", "VOUT", "IBIAS", "VSS", bias_w_um, bias_l_um, "minimum load") for index in range(load_units)]

    # Miller network: a share straight across, the rest in series with the zero resistor, whose
    # left-half-plane zero holds the phase margin with the largest load capacitance on VOUT
    found.append(mim("XCC", "GATE", "VOUT", miller_direct_side_um, "Miller, direct"))
    found.append(mim("XCZ", "GATE", "CZ", miller_series_side_um, "Miller, in series with the zero resistor"))
    found.append(res("XRZ", "CZ", "VOUT", zero_w_um, zero_l_um, "Miller zero resistor"))

    # pull-up of the pass gate while no bias flows
    found += [
        nmos("XMNX", "NB", "IBIAS", "VSS", bias_w_um, bias_l_um, "bias sense"),
        pmos("XMPW", "NB", "VSS", "VDD", PULLUP_SENSE_W_UM, PULLUP_SENSE_L_UM, "bias sense load"),
        pmos("XMPI", "PUG", "NB", "VDD", INVERTER_W_UM, INVERTER_L_UM, "pull-up inverter"),
        nmos("XMNI", "PUG", "NB", "VSS", INVERTER_W_UM, INVERTER_L_UM, "pull-up inverter"),
        pmos("XMPU", "GATE", "PUG", "VDD", PULLUP_W_UM, PULLUP_L_UM, "gate pull-up"),
    ]
    return found
