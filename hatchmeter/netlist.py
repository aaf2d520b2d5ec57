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


# pass_pair ports: the sense segments go to the measurement switches, the
# reference main part is held off with every terminal on VDD
PASS_PAIR_NODES = {
    "VDD": "VDD", "VDDS": "VDD", "VSS": "VSS", "VOUT": "VOUT", "GATE": "GATE", "SGATE": "SGATE",
    "SDRAIN": "SDRAIN", "RGATE": "VDD", "RDRAIN": "VDD", "RSGATE": "RSGATE", "RSDRAIN": "RSDRAIN",
}


def device_line(device: dict) -> str:
    """One device of the design as a SPICE instance line"""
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
        "* pass pair",
        f"XPASS {' '.join(PASS_PAIR_NODES[port] for port in pair['ports'])} {pair['cell']}",
    ]
    role = None
    devices = ldo["devices"] + design["front"]["devices"] + design["back"]["devices"] + design["control"]["devices"]
    names = [device["name"] for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"design.json: device name {', '.join(repeated)} is used more than once in odometer")
    for device in devices:
        if device["role"] != role:
            role = device["role"]
            lines += ["", f"* {role}"]
        lines.append(device_line(device))
    lines += [".ends", ""]
    return "\n".join(lines)


def nodeset(design: dict, instance: str = "xdut") -> str:
    """Operating-point guesses for odometer in normal operation, for benches that name it xdut

    Many chain stages float at zero supply while EN is low, and ngspice finds the
    operating point only by slow source stepping unless the logic levels are given.
    """
    high = "{vdd}"
    nodes = {
        "ENB": high, "SFC": "0.5", "SREFM": high, "RSGATE": high, "RSDRAIN": high, "PUG": high, "PULSEB": high,
        "LSB": high, "LRB": high, "LDB": high, "OSB": high, "ORB": high,
        "SREFN": "0", "NB": "0", "START": "0", "CSS": "0", "CSR": "0",
        "LS": "0", "LR": "0", "LD": "0", "STARTB": high, "OS": "0", "OR": "0", "XOR": "0", "PULSE": "0",
        "GATE": "{vdd-0.6}", "SGATE": "{vdd-0.6}", "N1": "{vdd-1.0}", "SDRAIN": "1.2", "FB": "0.9", "TAIL": "0.2",
        "MEAS": "0", "MEASB": high, "JD1": high, "JD2": "0", "JOIN": high, "JOINB": "0", "DIODEB": high, "HOLD": "0", "HOLDB": high, "DSETB": high, "DSET": "0",
        "DONE": "0", "DONEB": high, "CLO": high, "CLI": "0", "CLR": high, "NFULL": high, "REB": high, "RE": "0",
        "RNB": "0", "CK": "0",
        # measurement control, off while EN is low
        "CBS": high, "CBN": "0", "PGO": high, "PGOUT": "0", "RESET": high, "GOOD": "0", "VLO": high, "VLOW": "0", "VLOC": high, "VHO": high, "VHIC": "0", "VOKB": high, "VOK": "0",
        "TRUNB": high, "TRUN": "0", "TCAP": high, "TIMER": "0",
    }
    # the NAND output of the ring is high; its starved stages have no bias and leak to VSS
    nodes["R1"] = high
    for stage in range(2, design["spec"]["back"]["ring_stages"] + 2):
        nodes[f"R{stage}"] = "0"
    # The first bit's clock CK is low, so its master follows QB; the others are clocked by a
    # high QB and hold their master at the cleared value.
    for bit in range(4):
        clock_low = bit == 0
        nodes.update({f"CB{bit}": high if clock_low else "0", f"X{bit}": high if clock_low else "0",
                      f"Y{bit}": "0" if clock_low else high, f"XF{bit}": "0", f"Z{bit}": high, f"Q{bit}": "0",
                      f"QB{bit}": high})
    lines = [f"* operating-point guesses of odometer as {instance}, written by 'hatchmeter emit' from design.json"]
    lines += [f".nodeset v({instance}.{name.lower()})={value}" for name, value in nodes.items()]
    return "\n".join(lines) + "\n"


def write(design: dict, out: Path) -> list[Path]:
    out = Path(out)
    written = []
    # the instance names that the benches give odometer
    for instance in ("xdut", "xload", "xline"):
        path = out / f"{design['ldo']['cell']}.{instance}.nodeset"
        path.write_text(nodeset(design, instance))
        written.append(path)
    for cell, text in ((design["pass_pair"]["cell"], pass_pair(design)), (design["ldo"]["cell"], odometer(design))):
        path = out / f"{cell}.spice"
        path.write_text(text)
        written.append(path)
    return written
