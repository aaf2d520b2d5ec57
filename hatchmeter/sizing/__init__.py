"""Sizing of the odometer blocks"""

from __future__ import annotations

from pathlib import Path

from ..design import Design
from ..spec import OdometerSpec
from ..tables import TableSet
from ..circuits import control as control_circuit
from . import back, control, front, ldo, pass_pair


# the replica runs this many times the timer's aimed delay
REPLICA_STOP_FACTOR = 2.5


def size(spec: OdometerSpec, tables: TableSet | None = None, runs: Path | None = None) -> Design:
    tables = tables or TableSet(Path("build/tables"))
    design = Design(spec=spec)
    design.pass_pair = pass_pair.size(spec, design.reasoning, tables)
    design.ldo = ldo.size(spec, design.reasoning, tables, design.pass_pair)
    runs = runs or Path("build/characterise")
    design.front = front.size(spec, design.reasoning, tables, design.pass_pair, design.ldo["bias_w_um"],
                              design.ldo["bias_l_um"], runs)
    design.back = back.size(spec, design.reasoning, tables, design.pass_pair, design.front["corners"], runs)

    # measurement control, then its replica on the whole cell
    sizes = control.size(spec, design.reasoning, tables, design.front["sink_w_um"], spec.front.sink_length_um)
    design.control = {"devices": control_circuit.devices(sizes, design.front["sink_w_um"], spec.front.sink_length_um),
                      **{key: value for key, value in vars(sizes).items()}}
    figures = control.characterise(design.to_dict(), runs, stop_ns=REPLICA_STOP_FACTOR * spec.control.timer_ns)
    design.control["short_corners"] = control.check(spec, design.reasoning, figures)
    design.control["corners"] = {name: {key: value if isinstance(value, str) else round(value, 4)
                                        for key, value in point.items()} for name, point in figures.items()}
    return design
