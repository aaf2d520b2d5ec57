"""Own layout checks"""

from __future__ import annotations

import json
import os
import shutil
import subprocess
from pathlib import Path

from ..layout.floorplan import CONT, LAYERS

GUARD_RING_SCRIPT = Path(__file__).with_name("guard_ring.py")
GUARD_RING_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")

# Longest gap between neighbouring ring contacts, edge to edge, in nm.
# The ring is contacted at the 360 nm minimum pitch (0.2 um gaps), and its
# widest own gap is 0.53 um, where a side's column of contacts meets a corner.
# 1 um still passes one or two dropped contacts (gaps of 0.56 and 0.92 um) at a
# crossing or an obstacle, but fails three in a row (1.28 um) and a side drawn
# without its contact row.
MAX_CONTACT_GAP = 1000


def check_ring(gds: str | Path, cell: str) -> tuple[int, list[str]]:
    """Run the guard-ring check; return its exit status and the lines it printed."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuntimeError("klayout is not on PATH; the guard-ring check needs it")

    # Keep the kit's PCell library out, so that the shapes are judged as written
    # rather than redrawn from the PCell parameters stored in the GDS.
    env = {name: value for name, value in os.environ.items() if name != "KLAYOUT_PATH"}
    layers = json.dumps({name: LAYERS[name] for name in GUARD_RING_LAYERS})
    command = [klayout, "-b", "-r", str(GUARD_RING_SCRIPT), "-rd", f"gds={gds}", "-rd", f"cell={cell}",
               "-rd", f"layers={layers}", "-rd", f"contact_gap={MAX_CONTACT_GAP}", "-rd", f"contact={CONT}"]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    if result.returncode not in (0, 1, 2) or (result.returncode and not lines):
        detail = (result.stderr.strip() or result.stdout.strip())[-2000:]
        raise RuntimeError(f"klayout failed (exit {result.returncode}) checking the guard ring of {gds}: {detail}")
    return result.returncode, lines
