"""Schematic netlists from the design"""

from __future__ import annotations

from pathlib import Path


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


def write(design: dict, out: Path) -> list[Path]:
    path = Path(out) / f"{design['pass_pair']['cell']}.spice"
    path.write_text(pass_pair(design))
    return [path]
