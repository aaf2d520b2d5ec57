"""Sizing of the odometer blocks"""

from __future__ import annotations

from pathlib import Path

from ..design import Design
from ..spec import OdometerSpec
from ..tables import TableSet
from . import ldo, pass_pair


def size(spec: OdometerSpec, tables: TableSet | None = None) -> Design:
    tables = tables or TableSet(Path("build/tables"))
    design = Design(spec=spec)
    design.pass_pair = pass_pair.size(spec, design.reasoning, tables)
    design.ldo = ldo.size(spec, design.reasoning, tables, design.pass_pair)
    return design
