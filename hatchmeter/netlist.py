"""Schematic netlists from the design"""

from __future__ import annotations

from pathlib import Path

from . import kit


def _um(value: float) -> str:
    return f"{value:g}u"


def pass_pair(design: dict) -> str:
    pair = design["pass_pair"]
    model = pair["model"]
    length = _um(pair["length_um"])
    row_width = _um(pair["units_per_row"] * pair["unit_width_um"])
    row_fingers = pair["units_per_row"] * pair["unit_fingers"]
    unit_width = _um(pair["sense_unit_width_um"])
    unit_fingers = pair["sense_unit_fingers"]

    lines = [
        "* pass_pair, written by 'hatchmeter emit' from design.json; edit the spec, not this file",
        f".subckt {pair['cell']} {' '.join(pair['ports'])}",
        "",
        "* stressed main part, one device a row",
    ]
    for row in range(pair["rows"]):
        lines.append(f"XMS{row + 1} VOUT GATE VDD VDD {model} w={row_width} l={length} ng={row_fingers}")

    lines += ["", "* stressed sense segment"]
    for unit in range(pair["sense_units"]):
        lines.append(f"XSS{unit + 1} SDRAIN SGATE VDDS VDD {model} w={unit_width} l={length} ng={unit_fingers}")

    lines += ["", "* reference sense segment"]
    for unit in range(pair["sense_units"]):
        lines.append(f"XRS{unit + 1} RSDRAIN RSGATE VDDS VDD {model} w={unit_width} l={length} ng={unit_fingers}")

    lines += ["", "* reference main part"]
    for row in range(pair["rows"]):
        lines.append(f"XMR{row + 1} RDRAIN RGATE VDD VDD {model} w={row_width} l={length} ng={row_fingers}")

    lines += [".ends", ""]
    return "\n".join(lines)


# pass_pair ports in normal operation: the stressed sense segment joined to the
# main part as the closed measurement switches will join it, the reference held off
PASS_PAIR_NODES = {
    "VDD": "VDD", "VDDS": "VDD", "VSS": "VSS", "VOUT": "VOUT", "GATE": "GATE", "SGATE": "GATE",
    "SDRAIN": "VOUT", "RGATE": "VDD", "RDRAIN": "VDD", "RSGATE": "VDD", "RSDRAIN": "VDD",
}


def _device(device: dict) -> str:
    nodes = " ".join(device["nodes"])
    if device["model"] in (kit.HV_NMOS, kit.HV_PMOS):
        return f"{device['name']} {nodes} {device['model']} w={_um(device['w'])} l={_um(device['l'])} ng={device['ng']}"
    return f"{device['name']} {nodes} {device['model']} w={_um(device['w'])} l={_um(device['l'])}"


def odometer(design: dict) -> str:
    ldo = design["ldo"]
    pair = design["pass_pair"]
    missing = [port for port in pair["ports"] if port not in PASS_PAIR_NODES]
    if missing:
        raise ValueError(f"design.json: pass_pair port {', '.join(missing)} has no connection in odometer")
    lines = [
        "* odometer, written by 'hatchmeter emit' from design.json; edit the spec, not this file",
        f".subckt {ldo['cell']} {' '.join(ldo['ports'])}",
        "",
        "* pass pair, the sense segments in normal operation",
        f"XPASS {' '.join(PASS_PAIR_NODES[port] for port in pair['ports'])} {pair['cell']}",
    ]
    role = None
    for device in ldo["devices"]:
        if device["role"] != role:
            role = device["role"]
            lines += ["", f"* {role}"]
        lines.append(_device(device))
    lines += ["", "* the sensor path (EN, COUNT) is not built yet", ".ends", ""]
    return "\n".join(lines)


def write(design: dict, out: Path) -> list[Path]:
    out = Path(out)
    written = []
    for cell, text in ((design["pass_pair"]["cell"], pass_pair(design)), (design["ldo"]["cell"], odometer(design))):
        path = out / f"{cell}.spice"
        path.write_text(text)
        written.append(path)
    return written
