"""Sized design, the one source of every view"""

from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from .spec import OdometerSpec


@dataclass
class Design:
    spec: OdometerSpec
    pass_pair: object = None
    ldo: dict = None
    front: dict = None
    back: dict = None
    control: dict = None
    reasoning: list = field(default_factory=list)

    def to_dict(self) -> dict:
        return {
            "generator": "hatchmeter size",
            "spec": self.spec.to_dict(),
            "pass_pair": self.pass_pair.to_dict(),
            "ldo": self.ldo,
            "front": self.front,
            "back": self.back,
            "control": self.control,
            "floorplan": {"chain_height_um": self.spec.floorplan.chain_height_um},
            "reasoning": list(self.reasoning),
        }

    def write(self, out: str | Path) -> Path:
        out = Path(out)
        out.mkdir(parents=True, exist_ok=True)
        path = out / "design.json"
        path.write_text(json.dumps(self.to_dict(), indent=2) + "\n")
        return path


def load_design(folder: str | Path) -> dict:
    path = Path(folder) / "design.json"
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: cannot read the design ({error.strerror}); run 'hatchmeter size' first") from error
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not valid JSON ({error})") from error
    for key in ("spec", "pass_pair", "ldo", "front", "back", "floorplan"):
        if key not in data:
            raise ValueError(f"{path}: missing section '{key}'")
    return data
