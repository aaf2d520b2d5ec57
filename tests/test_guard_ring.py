"""Guard-ring check tests"""

import json
import math
import re
import subprocess

import pytest

from hatchmeter.checks import MAX_CONTACT_GAP
from hatchmeter.cli import main
from hatchmeter.layout import floorplan as fp

RING_LAYERS = ["Activ", "pSD", "Cont", "Metal1"]

EDIT = """
import json
import klayout.db as kdb

layers = json.loads(layers)
with open(jobs) as handle:
    jobs = json.load(handle)
for job in jobs:
    layout = kdb.Layout()
    layout.read(source)
    top = layout.cell(cell)
    for step in job["steps"]:
        if step["op"] == "cut":
            box = kdb.Region(kdb.Box(*step["box"]))
            for name in step["layers"]:
                shapes = top.shapes(layout.layer(*layers[name]))
                region = kdb.Region(shapes)
                kept = region.not_overlapping(box) if name == "Cont" else region - box
                shapes.clear()
                shapes.insert(kept)
        elif step["op"] == "clip":
            shapes = top.shapes(layout.layer(*layers["Cont"]))
            kept = kdb.Region(shapes) - kdb.Region(kdb.Box(*step["box"]))
            shapes.clear()
            shapes.insert(kept)
        elif step["op"] == "add":
            top.shapes(layout.layer(*layers[step["layer"]])).insert(kdb.Box(*step["box"]))
        elif step["op"] == "move":
            instance = list(top.each_inst())[step["instance"]]
            instance.transform(kdb.Trans(step["dx"], step["dy"]))
        elif step["op"] == "drop_instances":
            for instance in list(top.each_inst()):
                instance.delete()
    layout.write(job["target"])
"""

# cases of the edited copies
CUTS = [
    (RING_LAYERS, ["Activ", "pSD", "Metal1"]),
    (["Activ"], ["Activ"]),
    (["Metal1"], ["Metal1"]),
    (["pSD"], ["pSD"]),
]
GAPS = [(MAX_CONTACT_GAP - fp.GRID, True), (MAX_CONTACT_GAP, True), (MAX_CONTACT_GAP + fp.GRID, False)]
SLIVERS = [False, True]
CORNERS = ["three_dropped", "just_inside", "just_past"]
SIDES = [(fp.CONT, True), (fp.CONT + fp.GRID, False), (fp.CONT - fp.GRID, False)]
CLIPS = ["side", "lower_left", "upper_right"]


@pytest.fixture(scope="module")
def plan(design_dict):
    return fp.pass_pair(design_dict)


def ring_contacts(plan, side):
    """Ring contacts of one side, bottom or left, in order along it."""
    contacts = [r.box for r in plan.rects if r.layer == "Cont" and r.net == "VSS"]
    if side == "bottom":
        return sorted(c for c in contacts if c[3] <= fp.RING_M1)
    return sorted((c for c in contacts if c[2] <= fp.RING_M1 and fp.RING_M1 <= c[1] and c[3] <= plan.height - fp.RING_M1), key=lambda c: c[1])


def edge_gap(a, b):
    """Edge-to-edge distance of two boxes, in nm."""
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


# edits of the built pass_pair

def side_removed_steps(plan):
    side = [plan.width - fp.RING_M1 - fp.RING_PSD, 0, plan.width, plan.height]
    return [{"op": "cut", "layers": RING_LAYERS, "box": side}]


def grid_step_cut_steps(plan, layers):
    contacts = ring_contacts(plan, "bottom")
    x = contacts[len(contacts) // 2][2] + fp.CONT_SPACE // 2
    slot = [x, 0, x + fp.GRID, fp.RING_M1 + fp.RING_PSD]
    return [{"op": "cut", "layers": layers, "box": slot}]


def contact_gap_steps(plan, gap):
    contacts = ring_contacts(plan, "bottom")
    x0, y0, x1, y1 = contacts[len(contacts) // 2]
    moved = [x1 + gap, y0, x1 + gap + fp.CONT, y1]
    return [
        {"op": "cut", "layers": ["Cont"], "box": [x1, fp.RING_PSD, moved[2] + fp.CONT_SPACE, fp.RING_M1]},
        {"op": "add", "layer": "Cont", "box": moved},
    ]


def sliver_steps(plan, just_inside):
    contacts = ring_contacts(plan, "bottom")
    k = len(contacts) // 2
    before, first, third = contacts[k - 1], contacts[k], contacts[k + 2]
    steps = [{"op": "clip", "box": [first[0] + fp.GRID, 0, third[2] - fp.GRID, fp.RING_M1 + fp.RING_PSD]}]
    if just_inside:
        x0 = before[2] + MAX_CONTACT_GAP - fp.GRID
        steps.append({"op": "add", "layer": "Cont", "box": [x0, first[1], x0 + fp.CONT, first[3]]})
    return steps


def corner_contact(plan, case):
    """The bottom contact nearest the lower-left corner once the first ones are cut."""
    bottom, left = ring_contacts(plan, "bottom"), ring_contacts(plan, "left")
    if case == "three_dropped":
        return bottom[3]
    rise = left[0][1] - bottom[0][3]
    run = int(math.sqrt((MAX_CONTACT_GAP - fp.GRID) ** 2 - rise ** 2)) // fp.GRID * fp.GRID
    run += 2 * fp.GRID if case == "just_past" else 0
    return (left[0][2] + run, bottom[0][1], left[0][2] + run + fp.CONT, bottom[0][3])


def corner_steps(plan, case):
    bottom = ring_contacts(plan, "bottom")
    dropped = 3 if case == "three_dropped" else 4
    steps = [{"op": "cut", "layers": ["Cont"], "box": [0, 0, bottom[dropped - 1][2], fp.RING_M1]}]
    if case != "three_dropped":
        steps.append({"op": "add", "layer": "Cont", "box": list(corner_contact(plan, case))})
    return steps


def contact_size_steps(plan, side):
    contacts = ring_contacts(plan, "bottom")
    x0, y0, x1, y1 = contacts[len(contacts) // 2]
    return [{"op": "cut", "layers": ["Cont"], "box": [x0, y0, x1, y1]},
            {"op": "add", "layer": "Cont", "box": [x0, y0, x0 + side, y0 + side]}]


def clip_steps(plan, place):
    band = fp.RING_M1 + fp.RING_PSD
    if place == "side":
        contacts = ring_contacts(plan, "bottom")
        first = contacts[len(contacts) // 2]
        box = [first[2] - 95, 0, first[2] + 655, band]
    elif place == "lower_left":
        bottom = ring_contacts(plan, "bottom")
        box = [bottom[0][0] + 80, 0, bottom[2][0] + 80, band]
    else:
        top = sorted(r.box for r in plan.rects if r.layer == "Cont" and r.net == "VSS" and r.box[1] >= plan.height - fp.RING_M1)
        box = [top[-3][2] - 80, plan.height - band, top[-1][2] - 80, plan.height]
    return [{"op": "clip", "box": box}]


def minimum_width_steps(plan):
    contacts = ring_contacts(plan, "left")
    left, right = contacts[0][0], contacts[0][2]
    low, high = fp.RING_M1, plan.height - fp.RING_M1
    return [
        {"op": "cut", "layers": ["Activ", "Metal1"], "box": [0, low, fp.RING_M1, high]},
        {"op": "add", "layer": "Activ", "box": [left - 70, low, right + 70, high]},
        {"op": "add", "layer": "Metal1", "box": [left, low, right, high]},
    ]


def every_edit(plan):
    """Steps of every edited copy, by case"""
    edits = {"side_removed": side_removed_steps(plan), "minimum_width": minimum_width_steps(plan),
             "device_outside": [{"op": "move", "instance": 0, "dx": plan.width + 10000, "dy": 0}],
             "without_gates": [{"op": "drop_instances"},
                               {"op": "cut", "layers": ["GatPoly"], "box": [0, 0, plan.width, plan.height]}]}
    edits.update({("grid_step_cut", *layers): grid_step_cut_steps(plan, layers) for layers, _ in CUTS})
    edits.update({("contact_gap", gap): contact_gap_steps(plan, gap) for gap, _ in GAPS})
    edits.update({("sliver", just_inside): sliver_steps(plan, just_inside) for just_inside in SLIVERS})
    edits.update({("corner", case): corner_steps(plan, case) for case in CORNERS})
    edits.update({("contact_size", side): contact_size_steps(plan, side) for side, _ in SIDES})
    edits.update({("clip", place): clip_steps(plan, place) for place in CLIPS})
    return edits


@pytest.fixture(scope="module")
def edited(plan, built_gds, tmp_path_factory):
    """Copies of the built GDS with each case's steps applied, all written by one KLayout run."""
    folder = tmp_path_factory.mktemp("edited")
    edits = every_edit(plan)
    paths = {case: folder / f"edited_{index}.gds" for index, case in enumerate(edits)}
    jobs = folder / "jobs.json"
    jobs.write_text(json.dumps([{"target": str(paths[case]), "steps": steps} for case, steps in edits.items()]))
    script = folder / "edit.py"
    script.write_text(EDIT)
    print(f"\n  editing {len(edits)} copies of {built_gds.name} in one KLayout run", end="")
    command = ["klayout", "-b", "-r", str(script), "-rd", f"source={built_gds}", "-rd", f"jobs={jobs}",
               "-rd", "cell=pass_pair", "-rd", f"layers={json.dumps(fp.LAYERS)}"]
    subprocess.run(command, check=True)
    return paths


def check(capsys, gds, cell="pass_pair"):
    status = main(["check-ring", str(gds), "--cell", cell])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.out + captured.err


def test_built_ring_passes(design_dict, plan, built_gds, capsys):
    pair = design_dict["pass_pair"]
    gates = 2 * pair["rows"] * pair["units_per_row"] * pair["unit_fingers"] + 2 * pair["sense_units"] * pair["sense_unit_fingers"]
    contacts = len([r for r in plan.rects if r.layer == "Cont" and r.net == "VSS"])
    status, printed = check(capsys, built_gds)
    assert status == 0
    assert f"guard ring closed, p+ tap loop {(plan.width - 360) / 1000:.2f} x {(plan.height - 360) / 1000:.2f} um" in printed
    assert f"around {gates} MOS gates" in printed and f"{contacts} contacts" in printed


def test_side_removed_fails(edited, capsys):
    status, printed = check(capsys, edited["side_removed"])
    assert status == 1
    for name in ("Activ", "pSD", "Metal1"):
        assert f"guard ring is open on {name}" in printed


@pytest.mark.parametrize("layers, open_on", CUTS)
def test_grid_step_cut_fails(edited, capsys, layers, open_on):
    status, printed = check(capsys, edited["grid_step_cut", *layers])
    assert status == 1
    assert sorted(re.findall(r"guard ring is open on (\w+)", printed)) == sorted(open_on)


@pytest.mark.parametrize("gap, passes", GAPS)
def test_contact_gap(plan, edited, capsys, gap, passes):
    contacts = ring_contacts(plan, "bottom")
    x0, y0, x1, y1 = contacts[len(contacts) // 2]
    status, printed = check(capsys, edited["contact_gap", gap])
    if passes:
        assert status == 0 and "guard ring closed" in printed
    else:
        assert status == 1
        assert f"stretch longer than {MAX_CONTACT_GAP / 1000:.2f} um without a contact" in printed
        place = re.search(r"near \(([\d.]+), ([\d.]+)\) um", printed)
        assert abs(float(place[1]) - (x1 + gap / 2) / 1000) < 0.01


@pytest.mark.parametrize("just_inside", SLIVERS)
def test_slivers_of_cut_contacts_are_not_counted(plan, edited, capsys, just_inside):
    contacts = ring_contacts(plan, "bottom")
    k = len(contacts) // 2
    before, first, third, after = contacts[k - 1], contacts[k], contacts[k + 2], contacts[k + 3]
    assert third[2] - first[0] - 2 * fp.GRID == 870
    assert edge_gap(before, after) == 1280
    status, printed = check(capsys, edited["sliver", just_inside])
    place = f"({(first[0] + fp.GRID / 2) / 1000:.2f}, {(first[1] + first[3]) / 2000:.2f}) um"
    assert f"Cont piece of 0.005 x 0.160 um at {place} is not a whole 0.160 um contact" in printed
    if just_inside:
        assert status == 0 and "guard ring closed" in printed
    else:
        assert status == 1
        assert f"stretch longer than {MAX_CONTACT_GAP / 1000:.2f} um without a contact" in printed
        assert printed.count("is not a whole 0.160 um contact") == 2


@pytest.mark.parametrize("case", CORNERS)
def test_gap_across_a_corner_is_edge_to_edge(plan, edited, capsys, case):
    left = ring_contacts(plan, "left")
    nearest = corner_contact(plan, case)
    gap = edge_gap(nearest, left[0])
    print(f"{case}: corner gap {gap / 1000:.3f} um, largest of its parts {max(nearest[0] - left[0][2], left[0][1] - nearest[3]) / 1000:.3f} um")
    status, printed = check(capsys, edited["corner", case])
    if case == "just_inside":
        assert gap < MAX_CONTACT_GAP and status == 0 and "guard ring closed" in printed
    else:
        assert gap > MAX_CONTACT_GAP and status == 1
        assert f"stretch longer than {MAX_CONTACT_GAP / 1000:.2f} um without a contact" in printed


@pytest.mark.parametrize("side, counted", SIDES)
def test_only_contacts_of_the_kit_size_count(plan, edited, capsys, side, counted):
    status, printed = check(capsys, edited["contact_size", side])
    total = len([r for r in plan.rects if r.layer == "Cont" and r.net == "VSS"])
    assert status == 0
    assert f"{total if counted else total - 1} contacts with no gap" in printed
    assert ("is not a whole 0.160 um contact" in printed) != counted


# Cuts that clip a contact and leave its piece, which bridged the gap before only whole
# contacts were counted: one across a side, 0.75 um between the pieces, and one at each of
# two corners, where the widest gap between pieces is the corner's own 0.53 um.
@pytest.mark.parametrize("place", CLIPS)
def test_clipped_contact_does_not_bridge_the_gap(edited, capsys, place):
    status, printed = check(capsys, edited["clip", place])
    assert status == 1
    assert f"stretch longer than {MAX_CONTACT_GAP / 1000:.2f} um without a contact" in printed
    assert printed.count("is not a whole 0.160 um contact") == 2


def test_side_at_minimum_contacted_width_passes(plan, edited, capsys):
    contacts = ring_contacts(plan, "left")
    left, right = contacts[0][0], contacts[0][2]
    assert all((c[0], c[2]) == (left, right) for c in contacts)
    assert right - left + 140 == 300
    status, printed = check(capsys, edited["minimum_width"])
    assert status == 0 and "guard ring closed" in printed


def test_device_outside_the_ring_fails(edited, capsys):
    status, printed = check(capsys, edited["device_outside"])
    assert status == 1
    assert re.search(r"\d+ of \d+ MOS gates lie outside the guard ring, one at", printed)


def test_cell_without_gates_fails(edited, capsys):
    status, printed = check(capsys, edited["without_gates"])
    assert status == 1
    assert "no MOS gates (GatPoly over Activ) in cell pass_pair" in printed


def test_missing_gds_fails(tmp_path, capsys):
    status, printed = check(capsys, tmp_path / "pass_pair.gds")
    assert status == 1
    assert f"no GDS at {tmp_path / 'pass_pair.gds'}" in printed


def test_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "pass_pair.gds"
    garbled.write_bytes(b"pass_pair layout, not a stream\n" * 40)
    status, printed = check(capsys, garbled)
    assert status == 1
    assert f"KLayout cannot read {garbled}" in printed


def test_gds_without_the_cell_fails(built_gds, capsys):
    status, printed = check(capsys, built_gds, cell="odometer")
    assert status == 1
    assert "no cell odometer in" in printed and "top cells: pass_pair" in printed


def test_missing_klayout_fails(built_gds, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, printed = check(capsys, built_gds)
    assert status == 1
    assert "klayout is not on PATH" in printed
