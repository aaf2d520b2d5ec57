"""LEF tests"""


import pytest

from hatchmeter import lef
from hatchmeter.layout import floorplan as fp

@pytest.fixture(scope="module")
def design(design_dict):
    return design_dict


@pytest.fixture(scope="module")
def parsed(design, tmp_path_factory):
    (path,) = lef.write(design, tmp_path_factory.mktemp("lef"))
    return _parse(path.read_text())


def _nm(text):
    return round(float(text) * 1000)


def _parse(text):
    """MACRO name, SIZE, PIN -> [(layer, box)], OBS [(layer, box)] of a one-macro LEF."""
    result = {"pins": {}, "obs": []}
    layer = None
    target = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "#":
            continue
        if words[0] == "MACRO":
            result["macro"] = words[1]
        elif words[0] == "CLASS":
            result["class"] = words[1]
        elif words[0] == "SIZE":
            result["size"] = (_nm(words[1]), _nm(words[3]))
        elif words[0] == "PIN":
            target = result["pins"].setdefault(words[1], [])
        elif words[0] == "OBS":
            target = result["obs"]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            target.append((layer, tuple(_nm(w) for w in words[1:5])))
    return result


def _inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def test_macro_and_size(design, parsed):
    plan = fp.pass_pair(design)
    assert parsed["macro"] == "pass_pair" and parsed["class"] == "BLOCK"
    assert parsed["size"] == (plan.width, plan.height)


def test_one_pin_per_port_on_its_drawn_pin(design, parsed):
    plan = fp.pass_pair(design)
    assert list(parsed["pins"]) == design["pass_pair"]["ports"]
    for port, shapes in parsed["pins"].items():
        drawn = sorted((p.rect.layer, p.rect.box) for p in plan.pins if p.port == port)
        assert sorted(shapes) == drawn
        for layer, box in shapes:
            assert box[0] == 0 or box[1] == 0 or box[2] == plan.width or box[3] == plan.height


def test_obs_covers_all_other_metal(design, parsed):
    plan = fp.pass_pair(design)
    pins = {p.rect for p in plan.pins}
    for rect in plan.rects:
        if rect.layer in fp.METALS and rect not in pins:
            assert any(layer == rect.layer and _inside(rect.box, box) for layer, box in parsed["obs"]), rect
    for layer, box in parsed["obs"]:
        for pin in plan.pins:
            assert not (pin.rect.layer == layer and _overlap(pin.rect.box, box)), (pin.port, box)

