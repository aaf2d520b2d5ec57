"""Aging source for the benches"""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

STRESSED_DRAINS = ("VOUT", "SDRAIN")
STRESSED_GATES = ("GATE", "SGATE")
STRESSED_SOURCES = ("VDD", "VDDS")
REFERENCE_NETS = ("RGATE", "RDRAIN", "RSGATE", "RSDRAIN")
SENSE_DRAIN = "SDRAIN"

SOURCE_PREFIX = "Vaging_"
NODE_PREFIX = "aging_"

DESIGN_KEYS = {
    "cell": str, "model": str, "rows": int, "units_per_row": int, "unit_fingers": int,
    "sense_units": int, "sense_unit_fingers": int, "finger_width_um": float, "length_um": float,
}

# extracted sizes are written to a few digits, and the layout grid is 10 nm
SIZE_TOLERANCE = 1e-3

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.I)


class AgingError(ValueError):
    pass


@dataclass
class Aged:
    text: str
    devices: list = field(default_factory=list)
    main_fingers: int = 0
    sense_fingers: int = 0

    @property
    def fingers(self) -> int:
        return self.main_fingers + self.sense_fingers


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    assignments: list
    first: int
    last: int


def read_design(path: str | Path) -> dict:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise AgingError(f"{path}: cannot read the design ({error.strerror})") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise AgingError(f"{path}: not valid JSON ({error})") from error
    pass_pair_design(data)
    return data


def pass_pair_design(design: dict) -> dict:
    """The pass_pair section of design.json, with every key the aging source needs"""
    pair = design.get("pass_pair") if isinstance(design, dict) else None
    if not isinstance(pair, dict):
        raise AgingError("design.json: no pass_pair section")
    for key, kind in DESIGN_KEYS.items():
        if key not in pair:
            raise AgingError(f"design.json: pass_pair.{key} is missing")
        value = pair[key]
        if kind is str:
            if not isinstance(value, str) or not value:
                raise AgingError(f"design.json: pass_pair.{key} must be a name, not {value!r}")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise AgingError(f"design.json: pass_pair.{key} must be a positive integer, not {value!r}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise AgingError(f"design.json: pass_pair.{key} must be a positive number, not {value!r}")
    return pair


def spice_number(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


def base_net(net: str) -> str:
    """The schematic net of an extracted piece (GATE__label4xt0 is a piece of GATE)"""
    return net.split("__", 1)[0].upper()


def logical_lines(lines: list[str]) -> list[tuple[int, int, str]]:
    """Join continuation lines; each entry is (first, last, text)"""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined and not joined[-1][2].lstrip().startswith("*"):
            first, _, text = joined[-1]
            joined[-1] = (first, index, f"{text} {line[1:]}")
        else:
            joined.append((index, index, line))
    return joined


def parse_device(first: int, last: int, text: str) -> Device:
    # drop inline comments and spaces around '='
    body = re.split(r"\s[$;]", text, maxsplit=1)[0]
    tokens = re.sub(r"\s*=\s*", "=", body).split()
    positional = []
    params = {}
    assignments = []
    for token in tokens[1:]:
        if "=" in token:
            name, value = token.split("=", 1)
            params[name.lower()] = value
            assignments.append(token)
        elif params:
            raise AgingError(f"line {first + 1}: cannot read '{text.strip()}' (a node after a parameter)")
        else:
            positional.append(token)
    if len(positional) < 2:
        return Device(tokens[0], [], "", params, assignments, first, last)
    return Device(tokens[0], positional[:-1], positional[-1], params, assignments, first, last)


def finger_size(device: Device) -> tuple[float, float, int]:
    """Finger width and length in um, and the number of fingers"""
    try:
        width = spice_number(device.params["w"]) * 1e6
        length = spice_number(device.params["l"]) * 1e6
        ng = spice_number(device.params.get("ng", "1"))
        multiplier = spice_number(device.params.get("m", "1"))
    except KeyError as error:
        raise AgingError(f"{device.name}: no {error.args[0]}= on a {device.model} line") from error
    except ValueError as error:
        raise AgingError(f"{device.name}: cannot read the size value '{error.args[0]}'") from error
    for name, value in (("ng", ng), ("m", multiplier)):
        if value < 1 or value != int(value):
            raise AgingError(f"{device.name}: {name}={value:g} is not a positive whole number")
    return width / ng, length, int(ng) * int(multiplier)


def close(value: float, target: float) -> bool:
    return abs(value - target) <= SIZE_TOLERANCE * target


def age(text: str, design: dict, shift_v: float) -> Aged:
    """A copy of the netlist in which a DC source of shift_v raises the gate of every stressed finger"""
    pair = pass_pair_design(design)
    if isinstance(shift_v, bool) or not isinstance(shift_v, (int, float)) or not math.isfinite(shift_v):
        raise AgingError(f"the shift must be a finite number of volts, not {shift_v!r}")
    lines = text.splitlines()
    cell = pair["cell"].lower()
    model = pair["model"].lower()

    # find the pass_pair subcircuit
    inside = header = None
    depth = 0
    spans = []
    devices = []
    for first, last, line in logical_lines(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if depth == 0 and len(words) > 1 and words[1].lower() == cell:
                inside = first
                header = last
            depth += 1
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
            if depth == 0 and inside is not None:
                spans.append((inside, header))
                inside = None
        elif inside is not None and depth == 1 and keyword[:1] in ("x", "m"):
            devices.append(parse_device(first, last, line))
        elif inside is not None and depth == 1 and keyword.startswith(SOURCE_PREFIX.lower()):
            raise AgingError(f"line {first + 1}: {words[0]} is an aging source, so the netlist is aged already")
    if inside is not None:
        raise AgingError(f".subckt {pair['cell']} at line {inside + 1} has no .ends")
    if not spans:
        raise AgingError(f"no .subckt {pair['cell']} in the netlist")
    if len(spans) > 1:
        raise AgingError(f".subckt {pair['cell']} is defined {len(spans)} times (lines {', '.join(str(s + 1) for s, _ in spans)})")

    # pick the stressed fingers by model, size and nets
    stressed_nets = STRESSED_DRAINS + STRESSED_GATES
    moved = []
    main_fingers = sense_fingers = 0
    for device in devices:
        if device.model.lower() != model:
            continue
        if len(device.nodes) != 4:
            raise AgingError(f"{device.name}: a {device.model} with {len(device.nodes)} terminals, not 4")
        drain, gate, source, bulk = device.nodes
        nets = [base_net(net) for net in (drain, gate, source)]
        width, length, fingers = finger_size(device)
        sized = close(width, pair["finger_width_um"]) and close(length, pair["length_um"])
        touched = [net for net in nets if net in stressed_nets]
        if not touched:
            continue
        terminals = f"drain {drain}, gate {gate}, source {source}, bulk {bulk}"
        reference = [net for net in nets + [base_net(bulk)] if net in REFERENCE_NETS]
        if reference:
            raise AgingError(f"{device.name} is on the stressed net {touched[0]} but also on the reference net "
                             f"{reference[0]} ({terminals}); the reference device must stay fresh")
        # the extractor may write a finger's source first
        ends = {nets[0], nets[2]}
        complete = nets[1] in STRESSED_GATES and (
            (nets[0] in STRESSED_DRAINS and nets[2] in STRESSED_SOURCES)
            or (nets[2] in STRESSED_DRAINS and nets[0] in STRESSED_SOURCES))
        if not complete:
            raise AgingError(f"{device.name} is on the stressed net {touched[0]}, but {terminals} are not the "
                             f"terminals of a stressed finger")
        if not sized:
            raise AgingError(f"{device.name} has the nets of the stressed device but fingers of W/L = "
                             f"{width:g}/{length:g} um, and design.json gives {pair['finger_width_um']:g}/{pair['length_um']:g} um")
        if SENSE_DRAIN in ends:
            sense_fingers += fingers
        else:
            main_fingers += fingers
        moved.append(device)

    # compare the fingers found with design.json
    if not moved:
        raise AgingError(f"no finger of the stressed device ({pair['model']}, {pair['finger_width_um']:g}/{pair['length_um']:g} um, "
                         f"drain {' or '.join(STRESSED_DRAINS)}, gate {' or '.join(STRESSED_GATES)}) in {pair['cell']}")
    expected_main = pair["rows"] * pair["units_per_row"] * pair["unit_fingers"]
    expected_sense = pair["sense_units"] * pair["sense_unit_fingers"]
    wrong = []
    if main_fingers != expected_main:
        wrong.append(f"{main_fingers} fingers of the main part, design.json gives {expected_main}")
    if sense_fingers != expected_sense:
        wrong.append(f"{sense_fingers} fingers of the sense segment, design.json gives {expected_sense}")
    if wrong:
        raise AgingError(f"stressed device in {pair['cell']}: {' and '.join(wrong)}")

    # move each gate to a node of its own behind the source
    taken = {token.lower() for line in lines for token in re.split(r"[\s=(),]+", line) if token}
    inserts = {}
    for device in moved:
        label = re.sub(r"\W", "_", device.name)
        node = f"{NODE_PREFIX}{label}"
        source = f"{SOURCE_PREFIX}{label}"
        for name in (node, source):
            if name.lower() in taken:
                raise AgingError(f"{device.name}: the name {name} is taken in the netlist")
            taken.add(name.lower())
        gate = device.nodes[1]
        nodes = [device.nodes[0], node, *device.nodes[2:]]
        params = " ".join(device.assignments)
        inserts[device.first] = (device.last, [f"{device.name} {' '.join(nodes)} {device.model} {params}".rstrip(),
                                               f"{source} {node} {gate} DC {shift_v:.12g}"])

    # write the copy
    output = []
    index = 0
    header = spans[0][1]
    while index < len(lines):
        if index in inserts:
            last, replacement = inserts[index]
            output += replacement
            index = last + 1
            continue
        output.append(lines[index])
        if index == header:
            output.append(f"* aging source: the gate of every stressed finger is raised by {shift_v:.12g} V")
        index += 1
    ending = "\n" if text.endswith("\n") else ""
    return Aged("\n".join(output) + ending, [device.name for device in moved], main_fingers, sense_fingers)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hatchmeter.aging",
                                     description="Copy a netlist with a threshold shift on every finger of the stressed pass device.")
    parser.add_argument("netlist")
    parser.add_argument("design_json")
    parser.add_argument("shift_v", type=float)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        design = read_design(args.design_json)
        try:
            text = Path(args.netlist).read_text()
        except OSError as error:
            raise AgingError(f"{args.netlist}: cannot read the netlist ({error.strerror})") from error
        aged = age(text, design, args.shift_v)
        Path(args.out).write_text(aged.text)
    except (AgingError, OSError) as error:
        print(f"aging: {error}", file=sys.stderr)
        return 1
    print(f"aging: {len(aged.devices)} devices and {aged.fingers} fingers moved "
          f"({aged.main_fingers} main, {aged.sense_fingers} sense), gates raised by {args.shift_v:g} V")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
