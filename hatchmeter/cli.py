"""hatchmeter command line"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .design import load_design
from .spec import OdometerSpec, SpecError

VIEWS = ("spice", "gds", "lef")


def _size(args) -> int:
    from .sizing import size
    from .tables import TableSet

    spec = OdometerSpec.load(args.spec)
    design = size(spec, TableSet(Path(args.tables), report=lambda line: print(line, flush=True)))
    for line in design.reasoning:
        print(line)
    path = design.write(args.out)
    print(f"wrote {path}")
    return 0


def _emit(args) -> int:
    views = [view.strip() for view in args.views.split(",") if view.strip()]
    unknown = [view for view in views if view not in VIEWS]
    if unknown or not views:
        print(f"hatchmeter: unknown view {', '.join(unknown) or '(none)'}; allowed: {', '.join(VIEWS)}", file=sys.stderr)
        return 2
    design = load_design(args.dir)
    out = Path(args.dir)
    written = []
    for view in views:
        if view == "spice":
            from . import netlist
            written += netlist.write(design, out)
        elif view == "gds":
            from . import layout
            written += layout.write_gds(design, out)
        elif view == "lef":
            from . import lef
            written += lef.write(design, out)
    for path in written:
        print(f"wrote {path}")
    return 0


def _check_ring(args) -> int:
    from .checks import check_ring

    status, lines = check_ring(args.gds, args.cell)
    for line in lines:
        print(line)
    return 1 if status else 0


def _tables(args) -> int:
    from . import tables

    names = [name.strip() for name in args.devices.split(",") if name.strip()]
    corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
    temps = [float(temp) for temp in args.temps.split(",") if temp.strip()]
    if not names or not corners or not temps:
        print("hatchmeter: give at least one device, corner and temperature", file=sys.stderr)
        return 2
    paths = tables.build_all(names, corners, temps, Path(args.out), jobs=args.jobs, force=args.force,
                             report=lambda line: print(line, flush=True))
    print(f"tables: {len(paths)} tables in {args.out}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="hatchmeter", description="Sizes the odometer LDO and writes its views.")
    commands = parser.add_subparsers(dest="command", required=True)

    size_parser = commands.add_parser("size", help="size every block and write DIR/design.json")
    size_parser.add_argument("spec")
    size_parser.add_argument("--out", required=True)
    size_parser.add_argument("--tables", default="build/tables", help="folder of the gm/ID tables, built where missing")
    size_parser.set_defaults(run=_size)

    emit_parser = commands.add_parser("emit", help="write the views of a sized design")
    emit_parser.add_argument("dir")
    emit_parser.add_argument("--views", default=",".join(VIEWS))
    emit_parser.set_defaults(run=_emit)

    ring_parser = commands.add_parser("check-ring", help="prove the guard ring of a cell is one closed loop around its MOS gates")
    ring_parser.add_argument("gds")
    ring_parser.add_argument("--cell", required=True)
    ring_parser.set_defaults(run=_check_ring)

    tables_parser = commands.add_parser("tables", help="sweep devices in ngspice into gm/ID tables")
    tables_parser.add_argument("--devices", default="sg13_hv_nmos,sg13_hv_pmos")
    tables_parser.add_argument("--corners", default="tt,ss,ff")
    tables_parser.add_argument("--temps", default="-40,27,125")
    tables_parser.add_argument("--out", default="build/tables")
    tables_parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the number of cores)")
    tables_parser.add_argument("--force", action="store_true", help="rebuild current tables too")
    tables_parser.set_defaults(run=_tables)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (SpecError, ValueError, RuntimeError) as error:
        print(f"hatchmeter: {error}", file=sys.stderr)
        return 1
