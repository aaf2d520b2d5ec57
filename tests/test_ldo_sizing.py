"""LDO core sizing tests"""

import dataclasses
import math
from pathlib import Path

import pytest

from hatchmeter import OdometerSpec, netlist, size
from hatchmeter.sizing import ldo

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "odometer_3v3.toml"
FAR = 1e15


def _spec(**changes):
    spec = OdometerSpec.load(SPEC)
    return dataclasses.replace(spec, ldo=dataclasses.replace(spec.ldo, **changes))


def test_integrator_alone_crosses_at_its_ugf_with_90_degrees():
    ugf, margin = ldo.crossing(1e6, FAR, FAR, FAR)
    print(f"integrator: {ugf:.1f} Hz, {margin:.2f} deg")
    assert ugf == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx(90.0, abs=1e-3)


def test_second_pole_at_the_ugf_by_hand():
    # (u/f) / sqrt(1 + (f/u)^2) = 1 gives (f/u)^2 = (sqrt(5) - 1) / 2
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    ugf, margin = ldo.crossing(1e6, 1e6, FAR, FAR)
    print(f"second pole at the UGF: {ugf:.1f} Hz, {margin:.2f} deg")
    assert ugf == pytest.approx(ratio * 1e6, rel=1e-6)
    assert margin == pytest.approx(90.0 - math.degrees(math.atan(ratio)), abs=1e-3)


@pytest.mark.parametrize("second, zero", [(2e6, FAR), (FAR, 2e6)])
def test_pole_and_right_half_plane_zero_both_take_phase(second, zero):
    _, margin = ldo.crossing(1e6, second, zero, FAR)
    assert margin < 90.0 - 20.0


def test_devices_and_predictions(sized):
    core = sized.ldo
    names = [device["name"] for device in core["devices"]]
    assert len(names) == len(set(names))
    assert names.count("XM1") == 1 and names.count("XM2") == 1
    assert sum(1 for name in names if name.startswith("XMT")) == sized.spec.ldo.tail_ratio
    assert core["cout_pf"] == pytest.approx(sized.spec.ldo.cout_pf, rel=0.15)
    assert 0.5e6 < core["ugf_predicted_hz"] < 5e6
    assert 45 < core["pm_predicted_deg"] < 90
    for device in core["devices"]:
        if device["model"] == "cap_cmim":
            assert device["w"] * device["l"] <= 5625


def test_reasoning_names_every_block(sized):
    text = "\n".join(sized.reasoning)
    for words in ("bias diode", "input pair", "mirror load", "Miller capacitor", "output capacitor", "divider",
                  "minimum load", "gate pull-up", "phase margin", "offset sigma"):
        assert f"ldo: {words}" in text or words in text, words


def test_miller_capacitor_larger_than_one_mim_fails(tables):
    with pytest.raises(ValueError, match="more than one MIM device"):
        size(_spec(ugf_mhz=0.1), tables)


def test_divider_above_the_minimum_load_fails(tables):
    with pytest.raises(ValueError, match="already exceeds the minimum load"):
        size(_spec(divider_current_ua=60.0), tables)


def test_odometer_netlist(design_dict):
    text = netlist.odometer(design_dict)
    assert ".subckt odometer VDD VSS VOUT SENSE VREF IBIAS EN COUNT[3] COUNT[2] COUNT[1] COUNT[0]" in text
    assert "XPASS VDD VDD VSS VOUT GATE SGATE SDRAIN VDD VDD RSGATE RSDRAIN pass_pair" in text
    for line in text.splitlines():
        assert " m=" not in line
        if line.startswith("X") and not line.startswith("XPASS"):
            assert {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"} & set(line.split()), line


def test_unknown_pass_pair_port_fails(design_dict):
    changed = dict(design_dict, pass_pair=dict(design_dict["pass_pair"], ports=design_dict["pass_pair"]["ports"] + ["XTRA"]))
    with pytest.raises(ValueError, match="pass_pair port XTRA has no connection"):
        netlist.odometer(changed)
