"""LEF abstracts"""

from __future__ import annotations

from pathlib import Path

from .layout import floorplan as fp

# pass_pair port direction and use
PORT_KIND = {
    "VDD": ("INOUT", "POWER"),
    "VDDS": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "VOUT": ("INOUT", "ANALOG"),
    "RDRAIN": ("INOUT", "ANALOG"),
    "SDRAIN": ("INOUT", "ANALOG"),
    "RSDRAIN": ("INOUT", "ANALOG"),
    "GATE": ("INPUT", "ANALOG"),
    "RGATE": ("INPUT", "ANALOG"),
    "SGATE": ("INPUT", "ANALOG"),
    "RSGATE": ("INPUT", "ANALOG"),
}

# layers covered by one box each
DENSE = ("Metal1", "Metal2")


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def _rect(box) -> str:
    return f"RECT {_um(box[0])} {_um(box[1])} {_um(box[2])} {_um(box[3])} ;"


def obstructions(plan: fp.Floorplan) -> dict:
    """Boxes by metal layer that cover every shape that is not a pin.

    The box over Metal1 also covers the PCells' own Metal1, which lies under
    the widened source and drain columns.
    """
    pin_rects = {pin.rect for pin in plan.pins}
    result = {}
    for layer in fp.METALS:
        shapes = [r.box for r in plan.metal(layer) if r not in pin_rects]
        if not shapes:
            continue
        if layer in DENSE:
            result[layer] = [(min(b[0] for b in shapes), min(b[1] for b in shapes), max(b[2] for b in shapes), max(b[3] for b in shapes))]
        else:
            result[layer] = sorted(set(shapes))
    return result


def pass_pair(design: dict) -> str:
    plan = fp.pass_pair(design)
    ports = design["pass_pair"]["ports"]
    lines = [
        "# pass_pair, written by 'hatchmeter emit' from design.json and the layout floorplan; edit the spec, not this file",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {plan.cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {plan.cell} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_um(plan.width)} BY {_um(plan.height)} ;",
    ]

    # write one pin per port
    for port in ports:
        rects = [pin.rect for pin in plan.pins if pin.port == port]
        if not rects:
            raise ValueError(f"port {port} has no pin in the floorplan")
        direction, use = PORT_KIND[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        lines.append("    PORT")
        for layer in fp.METALS:
            boxes = [r.box for r in rects if r.layer == layer]
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {_rect(box)}" for box in boxes]
        lines += ["    END", f"  END {port}"]

    # cover the other metal
    lines.append("  OBS")
    for layer, boxes in obstructions(plan).items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {_rect(box)}" for box in boxes]
    lines += ["  END", f"END {plan.cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(design: dict, out: Path) -> list[Path]:
    path = Path(out) / f"{design['pass_pair']['cell']}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(pass_pair(design))
    return [path]
