"""Sizing of the odometer blocks"""

from __future__ import annotations

from pathlib import Path

from ..design import Design
from ..spec import OdometerSpec
from ..tables import TableSet
from . import back, front, ldo, pass_pair


def size(spec: OdometerSpec, tables: TableSet | None = None, runs: Path | None = None) -> Design:
    tables = tables or TableSet(Path("build/tables"))
    design = Design(spec=spec)
    design.pass_pair = pass_pair.size(spec, design.reasoning, tables)
    design.ldo = ldo.size(spec, design.reasoning, tables, design.pass_pair)
    runs = runs or Path("build/characterise")
    design.front = front.size(spec, design.reasoning, tables, design.pass_pair, design.ldo["bias_w_um"],
                              design.ldo["bias_l_um"], runs)
    design.back = back.size(spec, design.reasoning, tables, design.pass_pair, design.front["corners"], runs)
    return design
