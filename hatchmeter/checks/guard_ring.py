"""Guard-ring check in KLayout"""

# Run as: klayout -b -r guard_ring.py -rd gds=CELL.gds -rd cell=NAME -rd layers=JSON -rd contact_gap=NM -rd contact=NM
# Exit 0 for a closed ring, 1 for a ring that fails, 2 for input that cannot be judged.

import json
import math
import os
import sys

import klayout.db as kdb

PEN_SIDES = 64


def um(value, dbu):
    return f"{value * dbu:.2f}"


def at(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)}) um"


def holes(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def loops(region, gates):
    """Loops of region around gates, as (polygon, hole, gates left outside the hole)."""
    found = []
    for polygon in region.merged().each():
        for hole in holes(polygon):
            outside = gates.not_inside(kdb.Region(hole))
            if outside.count() < gates.count():
                found.append((polygon, hole, outside))
    found.sort(key=lambda loop: loop[2].count())
    return found


def closed(region, gates):
    """The first loop of region whose hole holds every gate, or None."""
    for polygon, hole, outside in loops(region, gates):
        if outside.is_empty():
            return polygon
    return None


def crossings(loop, covered):
    """Centres of the pieces of loop outside covered that cut across it from its inner to its outer edge.

    Where the grown contacts fall short of both edges, the uncovered edge strips join
    into loops of their own, and no place is told.
    """
    inner = kdb.Region()
    for hole in holes(loop):
        inner.insert(hole)
    outer = kdb.Region(kdb.Polygon(list(loop.each_point_hull())))
    gaps = (kdb.Region(loop) - covered).merged().interacting(inner.edges()).interacting(outer.edges())
    return [gap.bbox().center() for gap in gaps.each() if gap.holes() == 0]


def judge(layout, cell, layers, contact_gap_nm, contact_nm):
    """Exit status and the lines to print."""
    dbu = layout.dbu
    limit = f"{contact_gap_nm / 1000:.2f} um"

    # flatten the drawn layers through the PCells
    def flat(name):
        layer, datatype = layers[name]
        index = layout.find_layer(layer, datatype)
        if index is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(index))

    activ, poly, contact, metal1, psd, nwell = (flat(name) for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell"))
    gates = (poly & activ).merged()
    if gates.is_empty():
        return 2, [f"no MOS gates (GatPoly over Activ) in cell {cell.name}, so there is nothing for a guard ring to enclose"]
    count = gates.count()

    # p+ tap outside every well, where no gate crosses it
    tap_activ = activ - nwell - poly
    tap_psd = psd - nwell
    tap = (tap_activ & tap_psd).merged()
    tap_loop = closed(tap, gates)
    failures = []
    if tap_loop is None:
        around = loops(tap, gates)
        if around:
            outside = around[0][2]
            first = next(outside.each()).bbox().center()
            return 1, [f"{outside.count()} of {count} MOS gates lie outside the guard ring, one at {at(first, dbu)}"]
        open_layers = [name for name, region in (("Activ", tap_activ), ("pSD", tap_psd)) if closed(region, gates) is None]
        for name in open_layers:
            failures.append(f"guard ring is open on {name}: no closed loop of p+ tap outside NWell encloses the {count} MOS gates")
        if not open_layers:
            failures.append("guard ring is open on Activ and pSD together: each closes on its own, "
                            "but the p+ tap where they overlap does not")

    # Metal1 on the tap
    # Where the tap is open, the Metal1 that touches it is judged whole, so that a cut in the tap alone is not told twice.
    metal_loop = closed(metal1 & kdb.Region(tap_loop) if tap_loop else metal1.interacting(tap), gates)
    if metal_loop is None:
        failures.append(f"guard ring is open on Metal1: the Metal1 on the p+ tap does not close around the {count} MOS gates")
    if failures:
        return 1, failures

    # contacts joining tap and Metal1
    # Only cuts of the kit's contact size count, because the kit's deck files any other
    # cut as a contact bar, and a sliver left by a cut would otherwise bridge the gap.
    ring = kdb.Region(metal_loop)
    size = int(round(contact_nm / (dbu * 1000)))
    inside = {polygon.bbox() for polygon in contact.inside(ring).each()}
    joining = kdb.Region()
    notes = []
    for polygon in contact.interacting(ring).each():
        box = polygon.bbox()
        if polygon.is_box() and box.width() == box.height() == size and box in inside:
            joining.insert(polygon)
        else:
            notes.append(f"Cont piece of {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um at {at(box.center(), dbu)} "
                         f"is not a whole {size * dbu:.3f} um contact inside the Metal1 loop and is not counted")
    if joining.is_empty():
        return 1, ["guard ring has no contact joining its p+ tap and Metal1"] + notes

    # grow each contact by half the allowed gap
    # A round pen measures the gap edge to edge, so two contacts across a corner join only
    # if their nearest corners lie within the limit. The grown shapes are not clipped to the
    # ring, because across a corner they meet inside it.
    reach = contact_gap_nm / 2 / (dbu * 1000)
    pen = kdb.Polygon([kdb.Point(int(round(reach * math.cos(2 * math.pi * k / PEN_SIDES))),
                                 int(round(reach * math.sin(2 * math.pi * k / PEN_SIDES)))) for k in range(PEN_SIDES)])
    covered = joining.minkowski_sum(pen).merged()
    if closed(covered, gates) is None:
        stretch = f"guard ring has a stretch longer than {limit} without a contact between tap and Metal1"
        places = crossings(metal_loop, covered)
        return 1, ([f"{stretch} near {at(place, dbu)}" for place in places] or [stretch]) + notes

    box = tap_loop.bbox()
    return 0, [f"guard ring closed, p+ tap loop {um(box.width(), dbu)} x {um(box.height(), dbu)} um "
               f"around {count} MOS gates, Metal1 loop on it, {joining.count()} contacts with no gap over {limit}"] + notes


def main(gds_path, cell_name, layers_json, contact_gap_nm, contact_nm):
    layers = json.loads(layers_json)

    # read the cell
    if not os.path.isfile(gds_path):
        print(f"guard-ring check: no GDS at {gds_path}; build it with 'make odometer'")
        return 2
    layout = kdb.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        print(f"guard-ring check: KLayout cannot read {gds_path}: {str(error).split(' in Layout.read')[0]}")
        return 2
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        print(f"guard-ring check: no cell {cell_name} in {gds_path} (top cells: {names})")
        return 2

    # judge the ring
    status, lines = judge(layout, cell, layers, contact_gap_nm, contact_nm)
    for line in lines:
        print(f"{cell.name}: {line}")
    return status


sys.exit(main(gds, cell, layers, float(contact_gap), float(contact)))  # noqa: F821, all set by klayout -rd
