"""Sizing of the odometer blocks"""

from __future__ import annotations

from ..design import Design
from ..spec import OdometerSpec
from . import pass_pair


def size(spec: OdometerSpec) -> Design:
    design = Design(spec=spec)
    design.pass_pair = pass_pair.size(spec, design.reasoning)
    return design
