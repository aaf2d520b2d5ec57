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


def _loop(**changes):
    """An integrator of 1 MHz through 1 pF and nothing else, unless changed"""
    values = dict(beta_gm1=2 * math.pi * 1e6 * 1e-12, gm2=FAR, c_gate=0.0, c_out=1e-18, c_direct=1e-12,
                  c_series=0.0, r_zero=0.0, mirror_hz=math.inf)
    return ldo.Loop(**(values | changes))


def test_integrator_alone_crosses_at_its_ugf_with_90_degrees():
    ugf, margin = ldo.crossing(_loop())
    print(f"integrator: {ugf:.1f} Hz, {margin:.2f} deg")
    assert ugf == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx(90.0, abs=1e-3)


def test_second_pole_at_the_ugf_by_hand():
    # With no gate capacitance the output pole is gm2 / (2 pi Co); gm2 = 1 S and Co = 1 / (2 pi 1 MHz)
    # put it at 1 MHz, and the right-half-plane zero gm2 / Cc far above.
    # (u/f) / sqrt(1 + (f/u)^2) = 1 gives (f/u)^2 = (sqrt(5) - 1) / 2
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    loop = _loop(gm2=1.0, c_out=1 / (2 * math.pi * 1e6))
    assert ldo.output_pole_hz(loop) == pytest.approx(1e6, rel=1e-6)
    ugf, margin = ldo.crossing(loop)
    print(f"second pole at the UGF: {ugf:.1f} Hz, {margin:.2f} deg")
    assert ugf == pytest.approx(ratio * 1e6, rel=1e-6)
    assert margin == pytest.approx(90.0 - math.degrees(math.atan(ratio)), abs=1e-3)


def test_plain_miller_loop_by_the_textbook_form():
    # beta gm1 (1 - s Cc / gm2) / (s Cc (1 + s / p2)), p2 = gm2 Cc / (Cg Co + Cc (Cg + Co))
    loop = _loop(beta_gm1=35e-6, gm2=1e-3, c_gate=1e-12, c_out=40e-12, c_direct=4e-12)
    p2 = 2 * math.pi * ldo.output_pole_hz(loop)
    assert p2 == pytest.approx(1e-3 * 4e-12 / (1e-12 * 40e-12 + 4e-12 * 41e-12))
    for frequency in (1e4, 1e6, 3e6, 1e8):
        s = 2j * math.pi * frequency
        textbook = 35e-6 * (1 - s * 4e-12 / 1e-3) / (s * 4e-12 * (1 + s / p2))
        # the textbook form drops a term in s^2 Cc Cg Co / gm2 of the denominator, small below gm2 / Cg
        assert ldo.loop_gain(frequency, loop) == pytest.approx(textbook, rel=0.02 if frequency < 1e7 else 0.3)


def test_series_branch_zero_and_gain_floor_by_hand():
    # the series branch alone with an ideal second stage: beta gm1 (1 + s Rz Cb) / (s Cb)
    loop = _loop(beta_gm1=40e-6, c_direct=0.0, c_series=3e-12, r_zero=40e3)
    zero = 1 / (2 * math.pi * 40e3 * 3e-12)
    gain = ldo.loop_gain(zero, loop)
    assert math.degrees(math.atan2(gain.imag, gain.real)) == pytest.approx(-45.0, abs=1e-3)
    assert abs(ldo.loop_gain(1e10, loop)) == pytest.approx(40e-6 * 40e3, rel=1e-4)


@pytest.mark.parametrize("second, zero", [(2e6, FAR), (FAR, 2e6)])
def test_pole_and_right_half_plane_zero_both_take_phase(second, zero):
    # a pole at 2 MHz from the output capacitance, or a right-half-plane zero at 2 MHz from Cc / gm2
    gm2 = 1.0 if zero == FAR else 2 * math.pi * 2e6 * 1e-12
    c_out = gm2 / (2 * math.pi * second) if second != FAR else 1e-18
    _, margin = ldo.crossing(_loop(gm2=gm2, c_out=c_out))
    assert margin < 90.0 - 20.0


def test_a_loop_that_never_falls_through_one_fails():
    with pytest.raises(ValueError, match="does not fall through 1"):
        ldo.crossing(_loop(beta_gm1=1e-20))
    with pytest.raises(ValueError, match="does not fall through 1"):
        ldo.crossing(_loop(beta_gm1=1.0))


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_is_the_least_margin_in_either_order(order):
    figures = list({("tt", "no load", 0.0): (2e6, 77.0, 3e6), ("ff", "no load", 100.0): (1e6, 55.7, 1e6)}.items())[::order]
    point, (_, margin, _) = ldo.worst_point(dict(figures))
    assert point == ("ff", "no load", 100.0) and margin == 55.7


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
    for words in ("bias diode", "input pair", "mirror load", "Miller capacitor", "zero resistor", "output capacitor", "divider",
                  "minimum load", "gate pull-up", "phase margin", "offset sigma"):
        assert f"ldo: {words}" in text or words in text, words


def test_predictions_at_both_load_capacitances(sized):
    core = sized.ldo
    assert core["cload_max_pf"] == sized.spec.output_load.cload_max_pf
    # more capacitance on VOUT lowers the output pole, the crossing and the margin
    assert core["output_pole_predicted_cload_max_hz"] < core["output_pole_predicted_hz"] / 2
    assert core["ugf_predicted_cload_max_hz"] < core["ugf_predicted_hz"]
    assert core["pm_predicted_cload_max_deg"] < core["pm_predicted_deg"]
    assert core["pm_predicted_hot_cload_max_deg"] >= ldo.MIN_PHASE_MARGIN_DEG
    text = "\n".join(sized.reasoning)
    assert f"and {core['cload_max_pf']:g} pF on VOUT" in text and "and 0 pF on VOUT" in text


def _sized_core(tables, sized, spec):
    return ldo.size(spec, [], tables, sized.pass_pair)


def test_phase_margin_just_above_50_degrees_passes_and_just_below_fails(tables, sized):
    # At 150 pF the predicted margin at ff 125 C is about 50.3 deg, at 155 pF about 49.8 deg.
    spec = OdometerSpec.load(SPEC)
    margins = {}
    for cload, passes in ((150.0, True), (155.0, False)):
        changed = dataclasses.replace(spec, output_load=dataclasses.replace(spec.output_load, cload_max_pf=cload))
        if passes:
            margins[cload] = _sized_core(tables, sized, changed)["pm_predicted_hot_cload_max_deg"]
            assert 50.0 <= margins[cload] < 51.0
        else:
            with pytest.raises(ValueError, match=r"phase margin is 49\.\d deg at no load, ff 125 C and 155 pF on VOUT, below 50 deg"):
                _sized_core(tables, sized, changed)


def test_miller_share_below_the_smallest_mim_fails(tables, sized):
    # With about 3.98 pF in all, a share of 5.2e-4 draws a 1.2 um side and 4.6e-4 a 1.1 um side,
    # just below the PCell's 1.14 um. The first passes the MIM check and is refused later, for the
    # phase margin at full load that a zero resistor almost alone leaves.
    with pytest.raises(ValueError, match=r"phase margin is .* at full load"):
        _sized_core(tables, sized, _spec(miller_direct_share=5.2e-4))
    for share in (4.6e-4, 1e-4):
        with pytest.raises(ValueError, match="below the smallest MIM device"):
            _sized_core(tables, sized, _spec(miller_direct_share=share))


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
