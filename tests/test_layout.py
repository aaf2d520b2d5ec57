"""Layout tests"""

import copy
import json
import threading

import pytest

from hatchmeter import layout
from hatchmeter.layout import floorplan as fp

@pytest.fixture(scope="module")
def design(design_dict):
    return design_dict


@pytest.fixture(scope="module")
def plan(design):
    return fp.pass_pair(design)


def _boxes(plan, net, layers=fp.METALS):
    return sorted(r.box for r in plan.rects if r.net == net and r.layer in layers)


def test_devices_follow_the_design(design, plan):
    pair = design["pass_pair"]
    rows = [d for d in plan.devices if d.name.startswith("XM")]
    units = [d for d in plan.devices if d.name.startswith(("XSS", "XRS"))]
    assert len(rows) == 2 * pair["rows"] and len(units) == 2 * pair["sense_units"]
    assert rows[0].params == {"model": "sg13_hv_pmos", "w": "270u", "l": "0.45u", "ng": "54"}
    assert units[0].params == {"model": "sg13_hv_pmos", "w": "5u", "l": "0.45u", "ng": "1"}


def test_sizes_are_read_from_the_design(design):
    changed = copy.deepcopy(design)
    changed["pass_pair"].update(units_per_row=20, rows=3, sense_units=2)
    plan = fp.pass_pair(changed)
    rows = [d for d in plan.devices if d.name.startswith("XM")]
    assert len(rows) == 6 and rows[0].params["w"] == "200u" and rows[0].params["ng"] == "40"
    assert plan.width < fp.pass_pair(design).width


def test_bad_finger_width_fails(design):
    changed = copy.deepcopy(design)
    changed["pass_pair"].update(unit_width_um=10.01, finger_width_um=5.005)
    with pytest.raises(ValueError, match="multiple of 10 nm"):
        fp.pass_pair(changed)


@pytest.mark.parametrize("change, message", [
    ({"model": "sg13_lv_pmos"}, "has no PCell here"),
    ({"rows": 0}, "at least one row"),
    ({"rows": 2}, "needs at least 3"),
    ({"unit_fingers": 3}, "not unit_fingers x finger_width_um"),
    ({"sense_unit_fingers": 2}, "not sense_unit_fingers x finger_width_um"),
])
def test_floorplan_refuses_bad_input(design, change, message):
    changed = copy.deepcopy(design)
    changed["pass_pair"].update(change)
    with pytest.raises(ValueError, match=message):
        fp.pass_pair(changed)


def test_floorplan_takes_three_rows(design):
    changed = copy.deepcopy(design)
    changed["pass_pair"]["rows"] = 3
    assert len([d for d in fp.pass_pair(changed).devices if d.name.startswith("XM")]) == 6


@pytest.mark.parametrize("units, expected", [(4, "SRRSRSSR"), (16, "SRSRSRSRRSRSRSRSRSRSRSRSSRSRSRSR")])
def test_sense_order_is_common_centroid_and_turns_into_itself(units, expected):
    order = fp.sense_order(units)
    assert order == expected
    swapped = "".join("R" if c == "S" else "S" for c in reversed(order))
    assert swapped == order
    assert sum(i for i, c in enumerate(order) if c == "S") / units == units - 0.5
    assert "SSS" not in order and "RRR" not in order


def test_reference_is_the_mirror_image(plan):
    axis = plan.width
    mirrored = sorted((axis - x1, y0, axis - x0, y1) for x0, y0, x1, y1 in _boxes(plan, "VOUT"))
    assert mirrored == _boxes(plan, "RDRAIN")
    mirrored = sorted((axis - x1, y0, axis - x0, y1) for x0, y0, x1, y1 in _boxes(plan, "GATE"))
    assert mirrored == _boxes(plan, "RGATE")


def test_sense_drains_are_images_of_equal_length(plan):
    sense = [d for d in plan.devices if d.name.startswith("XSS")]
    yc2 = sense[0].activ[1] + sense[0].activ[3]  # twice the middle line
    for a, b in (("SDRAIN", "RSDRAIN"), ("SGATE", "RSGATE")):
        turned = sorted((plan.width - x1, yc2 - y1, plan.width - x0, yc2 - y0) for x0, y0, x1, y1 in _boxes(plan, a))
        assert turned == _boxes(plan, b)


def test_chain_area_is_empty_and_as_wide_as_the_ring_inside(design, plan):
    x0, y0, x1, y1 = plan.chain_area
    assert y1 - y0 == round(design["floorplan"]["chain_height_um"] * 1000)
    assert x0 == fp.RING_M1 + fp.RING_PSD and x1 == plan.width - x0
    devices_bottom = min(d.activ[1] for d in plan.devices)
    assert devices_bottom > y1
    for r in plan.rects:
        if r.layer == "prBoundary":
            continue
        inner = (r.x0 < x1 and r.x1 > x0 and r.y0 < y1 and r.y1 > y0)
        assert not inner, r


def test_every_pin_is_at_the_edge(plan):
    for pin in plan.pins:
        x0, y0, x1, y1 = pin.rect.box
        assert x0 == 0 or y0 == 0 or x1 == plan.width or y1 == plan.height, pin
        assert pin.rect in plan.rects


def test_missing_klayout_fails(design, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="klayout is not on PATH"):
        layout.write_gds(design, tmp_path)


INSPECT = """
import json
import klayout.db as kdb
layout = kdb.Layout()
layout.read(gds)
top = layout.top_cells()
found = {"tops": [c.name for c in top], "bbox": None, "instances": []}
cell = layout.cell("pass_pair")
if cell is not None:
    box = cell.bbox()
    found["bbox"] = [box.left, box.bottom, box.right, box.top]
    found["instances"] = [inst.cell.name for inst in cell.each_inst()]
with open(report, "w") as handle:
    json.dump(found, handle)
"""


def test_gds_has_the_floorplan_devices_and_extent(design, plan, built_gds, tmp_path):
    script = tmp_path / "inspect.py"
    script.write_text(INSPECT)
    report = tmp_path / "inspect.json"
    result = layout.run_klayout(["-r", str(script), "-rd", f"gds={built_gds}", "-rd", f"report={report}"])
    assert result.returncode == 0, result.stderr
    found = json.loads(report.read_text())
    assert found["tops"] == ["pass_pair"]
    assert found["bbox"] == [0, 0, plan.width, plan.height]
    assert len(found["instances"]) == len(plan.devices) == 2 * (design["pass_pair"]["rows"] + design["pass_pair"]["sense_units"])
    assert all(name.startswith("pmosHV") for name in found["instances"])


def test_klayout_runs_in_a_temporary_folder_of_its_own(tmp_path):
    script = tmp_path / "where.py"
    script.write_text("import tempfile\nprint('tmp=' + tempfile.gettempdir())\n")
    folders = [layout.run_klayout(["-r", str(script)]).stdout.split("tmp=")[-1].strip() for _ in range(2)]
    assert all("hatchmeter-klayout-" in folder for folder in folders)
    assert folders[0] != folders[1]


def test_parallel_draws_do_not_collide(design, tmp_path):
    errors = []

    def draw(folder):
        try:
            layout.write_gds(design, folder)
        except RuntimeError as error:
            errors.append(str(error))

    threads = [threading.Thread(target=draw, args=(tmp_path / f"run{index}",)) for index in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert errors == []
    assert all((tmp_path / f"run{index}" / "pass_pair.gds").exists() for index in range(3))
