"""Random cuts in the guard ring"""

# Run as: build/venv/bin/python studies/ring_draw.py [--seed N] [--cuts N]
# A score of the guard-ring check, not a gate: each cut is judged from the floorplan alone
# and compared with what `hatchmeter check-ring` says of a cut copy of the built GDS.

import argparse
import json
import math
import random
import subprocess
import sys
import tempfile
from pathlib import Path

from hatchmeter import layout
from hatchmeter.checks import MAX_CONTACT_GAP, check_ring
from hatchmeter.layout import floorplan as fp

ROOT = Path(__file__).resolve().parents[1]
LAYERS = ("Activ", "Metal1", "Cont")

CLIP = """
import json
import klayout.db as kdb
layout = kdb.Layout()
layout.read(source)
top = layout.cell(cell)
layer, datatype = json.loads(layer)
shapes = top.shapes(layout.layer(layer, datatype))
kept = kdb.Region(shapes) - kdb.Region(kdb.Box(*json.loads(box)))
shapes.clear()
shapes.insert(kept)
layout.write(target)
"""


def snap(value):
    return int(round(value / fp.GRID)) * fp.GRID


def draw(rng, plan):
    """One cut across the ring: layer, side, box, width and depth."""
    layer = rng.choice(LAYERS)
    width = max(snap(math.exp(rng.uniform(math.log(5), math.log(2000)))), fp.GRID)
    depth = fp.RING_M1 + fp.RING_PSD
    side = rng.choice(("bottom", "top", "left", "right"))
    length = plan.width if side in ("bottom", "top") else plan.height
    start = snap(rng.uniform(0, length - width))
    box = {
        "bottom": (start, 0, start + width, depth),
        "top": (start, plan.height - depth, start + width, plan.height),
        "left": (0, start, depth, start + width),
        "right": (plan.width - depth, start, plan.width, start + width),
    }[side]
    return layer, side, box, width, depth


def touches(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def edge_gap(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def ring_order(plan, contacts):
    """Ring contacts in order around the loop."""
    centre = (plan.width / 2, plan.height / 2)
    return sorted(contacts, key=lambda c: math.atan2((c[1] + c[3]) / 2 - centre[1], (c[0] + c[2]) / 2 - centre[0]))


def truth(plan, layer, box):
    """Whether a cut across the ring opens it, and the widest gap between whole contacts in nm."""
    if layer not in LAYERS:
        raise ValueError(f"unknown layer {layer!r}; the cuts are on {', '.join(LAYERS)}")
    if len(box) != 4 or box[0] >= box[2] or box[1] >= box[3]:
        raise ValueError(f"cut {box!r} is no box")

    # Activ and Metal1 are cut across their whole band
    if layer != "Cont":
        return True, None
    contacts = ring_order(plan, [r.box for r in plan.rects if r.layer == "Cont" and r.net == "VSS"])
    whole = [c for c in contacts if not touches(c, box)]
    widest = max(edge_gap(whole[index - 1], whole[index]) for index in range(len(whole)))
    return widest > MAX_CONTACT_GAP, widest


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", type=int, default=20261223)
    parser.add_argument("--cuts", type=int, default=12)
    args = parser.parse_args(argv)

    # build the cell once
    design = json.loads((ROOT / "build" / "odometer" / "design.json").read_text())
    plan = fp.pass_pair(design)
    rng = random.Random(args.seed)
    folder = Path(tempfile.mkdtemp(prefix="ring-draw-"))
    (gds,) = layout.write_gds(design, folder)
    script = folder / "clip.py"
    script.write_text(CLIP)

    # cut a copy for each draw and judge it
    counts = {"caught": 0, "survived": 0, "whole": 0, "false alarm": 0}
    for index in range(1, args.cuts + 1):
        layer, side, box, width, depth = draw(rng, plan)
        opens, widest = truth(plan, layer, box)
        target = folder / f"cut{index}.gds"
        subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"source={gds}", "-rd", f"target={target}",
                        "-rd", "cell=pass_pair", "-rd", f"layer={json.dumps(fp.LAYERS[layer])}",
                        "-rd", f"box={json.dumps(list(box))}"], check=True)
        status, lines = check_ring(target, "pass_pair")
        if status == 2:
            print(f"cut {index}: the check could not judge the copy: {lines}")
            return 1
        verdict = {(True, 1): "caught", (True, 0): "survived", (False, 0): "whole", (False, 1): "false alarm"}[(opens, status)]
        counts[verdict] += 1
        gap = f", widest whole-contact gap {widest / 1000:.2f} um" if widest is not None else ""
        print(f"cut {index}: {layer} on the {side} side at {tuple(v / 1000 for v in box)} um, "
              f"{width / 1000:.3f} um wide, {depth / 1000:.2f} um deep{gap}: {verdict}")
        for line in lines:
            print(f"    {line}")

    print(f"seed {args.seed}: {counts['caught']} of {counts['caught'] + counts['survived']} opening cuts caught, "
          f"{counts['survived']} survived, {counts['whole']} cuts left the ring whole, {counts['false alarm']} false alarms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
