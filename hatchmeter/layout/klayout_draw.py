"""Floorplan to GDS in KLayout"""

# Run as: klayout -zz -r klayout_draw.py -rd floorplan=PLAN.json -rd gds=OUT.gds
# KLAYOUT_PATH must hold the kit's klayout folder, which registers SG13_dev.

import json

import klayout.db as kdb

ORIENT = {"R0": kdb.Trans.R0, "M90": kdb.Trans.M90, "R180": kdb.Trans.R180}


def main(plan_path, gds_path):
    with open(plan_path) as handle:
        plan = json.load(handle)
    layout = kdb.Layout()
    layout.dbu = plan["dbu_um"]
    layout.technology_name = plan["technology"]
    top = layout.create_cell(plan["cell"])
    layers = {name: layout.layer(pair[0], pair[1]) for name, pair in plan["layers"].items()}

    # place the PCells and check their Activ against the floorplan
    pcells = {}
    for device in plan["devices"]:
        key = json.dumps(device["params"], sort_keys=True)
        if key not in pcells:
            cell = layout.create_cell(plan["pcell"], plan["library"], device["params"])
            if cell is None:
                raise RuntimeError(f"PCell {plan['library']}.{plan['pcell']} not found; is KLAYOUT_PATH the kit's klayout folder?")
            pcells[key] = cell
        cell = pcells[key]
        trans = kdb.Trans(ORIENT[device["orient"]], device["x"], device["y"])
        top.insert(kdb.CellInstArray(cell.cell_index(), trans))
        activ = kdb.Region(cell.begin_shapes_rec(layers["Activ"])).merged().transformed(trans).bbox()
        expected = kdb.Box(*device["activ"])
        if activ != expected:
            raise RuntimeError(f"{device['name']}: the PCell draws Activ at {activ}, the floorplan expects {expected}")

    # draw the shapes, merged except for cuts
    shapes = {}
    for name, x0, y0, x1, y1 in plan["rects"]:
        shapes.setdefault(name, kdb.Region()).insert(kdb.Box(x0, y0, x1, y1))
    for name, region in shapes.items():
        cut = name in ("Cont", "Via1", "Via2", "Via3")
        top.shapes(layers[name]).insert(region if cut else region.merged())

    # add pin shapes and labels
    for pin in plan["pins"]:
        box = kdb.Box(*pin["box"])
        top.shapes(layers[pin["layer"] + ".pin"]).insert(box)
        text = kdb.Text(pin["port"], kdb.Trans(box.center().x, box.center().y))
        text.size = pin["label_size"]
        top.shapes(layers[pin["layer"] + ".text"]).insert(text)

    # check the extent and write
    extent = top.bbox()
    expected = kdb.Box(0, 0, plan["width"], plan["height"])
    if extent != expected:
        raise RuntimeError(f"the cell's extent {extent} is not the floorplan's {expected}")
    layout.write(gds_path)
    print(f"{plan['cell']}: {len(plan['devices'])} PCell instances, {extent.width() * layout.dbu:.3f} x {extent.height() * layout.dbu:.3f} um, {gds_path}")


main(floorplan, gds)  # noqa: F821, both set by klayout -rd
