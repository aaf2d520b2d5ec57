"""Layout views"""

from __future__ import annotations

import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import kit
from . import floorplan

SCRIPT = Path(__file__).with_name("klayout_draw.py")


def klayout_env() -> dict:
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(kit.klayout_path())
    return env


def run_klayout(arguments: list) -> subprocess.CompletedProcess:
    """Run klayout -zz with the kit's PCells and a temporary folder of its own"""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuntimeError("klayout is not on PATH")

    # The kit's PCell library writes its preprocessed modules under fixed
    # names in the temporary folder, so parallel runs must not share one.
    with tempfile.TemporaryDirectory(prefix="hatchmeter-klayout-") as private:
        env = klayout_env()
        env["TMPDIR"] = private
        return subprocess.run([klayout, "-zz", *arguments], env=env, capture_output=True, text=True)


def write_gds(design: dict, out: Path) -> list[Path]:
    """Write OUT/pass_pair.gds through klayout; raise RuntimeError if klayout is missing or fails."""
    out = Path(out)
    plan = floorplan.pass_pair(design)
    if shutil.which("klayout") is None:
        raise RuntimeError("klayout is not on PATH; the GDS view needs it")
    if not kit.klayout_path().is_dir():
        raise RuntimeError(f"no kit klayout folder at {kit.klayout_path()} (set PDK_ROOT)")

    # hand the floorplan to the KLayout script
    out.mkdir(parents=True, exist_ok=True)
    plan_path = out / f"{plan.cell}.floorplan.json"
    gds_path = out / f"{plan.cell}.gds"
    plan_path.write_text(json.dumps(plan.to_dict()) + "\n")
    if gds_path.exists():
        gds_path.unlink()

    # draw
    result = run_klayout(["-r", str(SCRIPT), "-rd", f"floorplan={plan_path}", "-rd", f"gds={gds_path}"])
    if result.returncode != 0 or not gds_path.exists():
        detail = (result.stderr.strip() or result.stdout.strip())[-2000:]
        raise RuntimeError(f"klayout failed (exit {result.returncode}) drawing {gds_path}: {detail}")
    for line in plan.notes:
        print(f"{plan.cell}: {line}")
    return [gds_path]
