"""Device constructors of every block"""

from __future__ import annotations

import math

from . import kit


def mos(name, drain, gate, source, bulk, model, width_um, length_um, fingers=1, role=""):
    return {"name": name, "nodes": [drain, gate, source, bulk], "model": model,
            "w": round(width_um, 4), "l": length_um, "ng": fingers, "role": role}


def nmos(name, drain, gate, source, width_um, length_um, role, fingers=1):
    return mos(name, drain, gate, source, "VSS", kit.HV_NMOS, width_um, length_um, fingers, role)


def pmos(name, drain, gate, source, width_um, length_um, role, bulk="VDD", fingers=1):
    return mos(name, drain, gate, source, bulk, kit.HV_PMOS, width_um, length_um, fingers, role)


def inverter(name, output, input_, supply, wn, wp, length, role):
    """PMOS on supply, its well too, and NMOS on VSS"""
    return [pmos(f"XP{name}", output, input_, supply, wp, length, role, bulk=supply),
            nmos(f"XN{name}", output, input_, "VSS", wn, length, role)]


def res(name, plus, minus, width_um, length_um, role=""):
    return {"name": name, "nodes": [plus, minus, "VSS"], "model": kit.RPPD, "w": width_um, "l": length_um, "role": role}


def mim(name, plus, minus, side_um, role=""):
    return {"name": name, "nodes": [plus, minus], "model": kit.CMIM, "w": side_um, "l": side_um, "role": role}


def mim_side(load_ff: float) -> float:
    """Side in um of a square MIM of a capacitance in fF"""
    return round(math.sqrt(load_ff / kit.CMIM_FF_UM2), 2)


def mim_pf(side_um: float) -> float:
    """Capacitance in pF of a square MIM"""
    return kit.CMIM_FF_UM2 * side_um * side_um * 1e-3


def nand(name, output, inputs, supply, wn, wp, length, role):
    """PMOS in parallel on supply, NMOS in series to VSS with the first input at the output"""
    letters = "ABCDEF"
    found = [pmos(f"XP{name}{letters[index]}", output, node, supply, wp, length, role, bulk=supply)
             for index, node in enumerate(inputs)]
    upper = output
    for index, node in enumerate(inputs):
        lower = "VSS" if index == len(inputs) - 1 else f"{name}N{index + 1}"
        found.append(nmos(f"XN{name}{letters[index]}", upper, node, lower, wn, length, role))
        upper = lower
    return found


def nor(name, output, inputs, supply, wn, wp, length, role):
    """NMOS in parallel to VSS, PMOS in series from supply with the first input at the output"""
    letters = "ABCDEF"
    found = [nmos(f"XN{name}{letters[index]}", output, node, "VSS", wn, length, role)
             for index, node in enumerate(inputs)]
    lower = output
    for index, node in enumerate(inputs):
        upper = supply if index == len(inputs) - 1 else f"{name}P{index + 1}"
        found.append(pmos(f"XP{name}{letters[index]}", lower, node, upper, wp, length, role, bulk=supply))
        lower = upper
    return found


def transmission_gate(name, a, b, gate, gate_bar, wn, wp, length, role, supply="VDD"):
    """NMOS on gate and PMOS on gate_bar between a and b"""
    return [nmos(f"XN{name}", a, gate, b, wn, length, role),
            pmos(f"XP{name}", a, gate_bar, b, wp, length, role, bulk=supply)]
