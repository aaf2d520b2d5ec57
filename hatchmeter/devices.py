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
