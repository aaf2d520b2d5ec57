"""Random-cut score tests: the judgement from the floorplan"""

import importlib.util
from pathlib import Path

import pytest

from hatchmeter.layout import floorplan as fp

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def draw():
    loaded = importlib.util.spec_from_file_location("ring_draw", ROOT / "studies" / "ring_draw.py")
    module = importlib.util.module_from_spec(loaded)
    loaded.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def plan(design_dict):
    return fp.pass_pair(design_dict)


def bottom_contacts(plan):
    return sorted(r.box for r in plan.rects if r.layer == "Cont" and r.net == "VSS" and r.box[3] <= fp.RING_M1)


@pytest.mark.parametrize("into_third, opens, widest", [(0, False, 920), (fp.GRID, True, 1280)])
def test_cont_cut_just_inside_and_just_past_a_third_contact(draw, plan, into_third, opens, widest):
    # a cut from the space before contact k to the edge of contact k + 2 removes two, or three 5 nm later
    contacts = bottom_contacts(plan)
    k = len(contacts) // 2
    box = (contacts[k][0] - 10, 0, contacts[k + 2][0] + into_third, fp.RING_M1 + fp.RING_PSD)
    assert draw.truth(plan, "Cont", box) == (opens, widest)


def test_widest_gap_found_where_the_loop_order_wraps(draw, plan):
    # the contacts are ordered by angle from the centre, which wraps on the left side
    left = sorted((r.box for r in plan.rects if r.layer == "Cont" and r.net == "VSS" and r.box[2] <= fp.RING_M1
                   and r.box[1] >= fp.RING_M1), key=lambda box: box[1])
    middle = min(left, key=lambda box: abs((box[1] + box[3]) / 2 - plan.height / 2))
    index = left.index(middle)
    for first in (index - 1, index):
        box = (0, left[first][1] - 10, fp.RING_M1 + fp.RING_PSD, left[first + 2][3] + 10)
        assert draw.truth(plan, "Cont", box) == (True, 1280)


def test_activ_and_metal1_cuts_open_the_ring(draw, plan):
    box = (1000, 0, 1005, fp.RING_M1 + fp.RING_PSD)
    assert draw.truth(plan, "Activ", box) == (True, None)
    assert draw.truth(plan, "Metal1", box) == (True, None)


@pytest.mark.parametrize("layer, box, message", [
    ("GatPoly", (0, 0, 5, 960), "unknown layer 'GatPoly'"),
    ("Cont", (0, 0, 5), "is no box"),
    ("Cont", (10, 0, 5, 960), "is no box"),
])
def test_bad_cut_fails(draw, plan, layer, box, message):
    with pytest.raises(ValueError, match=message):
        draw.truth(plan, layer, box)
