"""Pass-pair sizing tests"""

import dataclasses
from pathlib import Path

import pytest

from hatchmeter import OdometerSpec, size
from hatchmeter import netlist, ngspice
from hatchmeter.sizing.pass_pair import GATE_LOW_V, dropout_width_um

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "odometer_3v3.toml"


@pytest.fixture(scope="module")
def design(sized):
    return sized


def test_width_by_hand():
    # 6.25 mA, Vsg 1.114 V, Vsd 0.3 V, k' 45.8 uA/V2, |Vth| 0.7825 V, L 0.45 um
    drive = (1.114 - 0.7825) * 0.3 - 0.045
    expected = 6.25e-3 * 0.45 / (45.8e-6 * drive)
    assert dropout_width_um(6.25e-3, 1.114, 0.3, 0.45) == pytest.approx(expected, rel=1e-9)
    assert 1000 < expected < 1500


def test_width_scales_with_current_and_length():
    base = dropout_width_um(5e-3, 1.114, 0.3, 0.45)
    assert dropout_width_um(10e-3, 1.114, 0.3, 0.45) == pytest.approx(2 * base)
    assert dropout_width_um(5e-3, 1.114, 0.3, 0.9) == pytest.approx(2 * base)


def test_saturated_device_is_refused():
    with pytest.raises(ValueError, match="not in triode"):
        dropout_width_um(5e-3, 1.0, 0.3, 0.45)


def test_units_cover_width(design):
    pair = design.pass_pair
    assert pair.main_units == pair.rows * pair.units_per_row
    assert pair.width_um == pytest.approx(pair.main_units * pair.unit_width_um + pair.sense_units * pair.sense_unit_width_um)
    assert pair.width_um >= pair.width_required_um
    assert pair.width_um < pair.width_required_um + (pair.rows + 1) * pair.unit_width_um
    assert pair.finger_width_um * pair.unit_fingers == pytest.approx(pair.unit_width_um)
    assert pair.finger_width_um * pair.sense_unit_fingers == pytest.approx(pair.sense_unit_width_um)


def test_sense_segment_as_wide_as_the_device_is_refused(tables):
    spec = OdometerSpec.load(SPEC)
    geometry = dataclasses.replace(spec.pass_pair, sense_units=32, sense_unit_fingers=8)
    with pytest.raises(ValueError, match="as wide as the whole pass device"):
        size(dataclasses.replace(spec, pass_pair=geometry), tables)


def test_reasoning_for_every_device(design):
    text = "\n".join(design.reasoning)
    for word in ("dropout", "table sg13_hv_pmos ss -40 C", "cross-check W = I L", "main part", "sense segment", "zero-temperature"):
        assert word in text


def test_netlist_matches_design(design, tmp_path):
    data = design.to_dict()
    text = netlist.pass_pair(data)
    pair = data["pass_pair"]
    widths = {"VOUT": 0.0, "SDRAIN": 0.0, "RSDRAIN": 0.0, "RDRAIN": 0.0}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            assert fields[5] == "sg13_hv_pmos"
            assert not any(field.startswith("m=") for field in fields)
            width = float(fields[6].removeprefix("w=").removesuffix("u"))
            widths[fields[1]] += width
    assert widths["VOUT"] == pytest.approx(pair["main_width_um"])
    assert widths["RDRAIN"] == pytest.approx(pair["main_width_um"])
    assert widths["SDRAIN"] == pytest.approx(pair["sense_width_um"])
    assert widths["RSDRAIN"] == pytest.approx(pair["sense_width_um"])


def test_width_against_ngspice(design, tmp_path):
    """The equation's width passes the design current at the dropout point at ss, -40 C"""
    pair = design.pass_pair
    spec = design.spec
    vdd = spec.regulator.vout * 0.97 + spec.regulator.dropout_v
    target = spec.output_load.iload_max_ma * 1e-3 * spec.pass_pair.dropout_margin
    deck = "\n".join([
        "* pass device at dropout, ss, -40 C",
        ngspice.corner_lib("ss"),
        ".temp -40",
        f"vs s 0 {vdd}",
        f"vg g 0 {GATE_LOW_V}",
        f"vd d 0 {vdd - spec.regulator.dropout_v}",
        f"xm d g s s sg13_hv_pmos w={pair.width_required_um:.2f}u l={pair.length_um}u ng=100",
        ".control",
        "set num_threads=1",
        "op",
        "let id_src = -i(vd)*1000",
        "echo id_src_ma = $&id_src",
        ".endc",
        ".end",
        "",
    ])
    figures = ngspice.run(deck, tmp_path / "dropout_op")
    current_ma = abs(figures["id_src_ma"])
    print(f"ngspice: {current_ma:.3f} mA at W = {pair.width_required_um:.0f} um against {target * 1e3:.3f} mA")
    assert current_ma == pytest.approx(target * 1e3, rel=0.15)


def test_table_width_agrees_with_the_equation(design):
    pair = design.pass_pair
    print(f"table {pair.width_required_um:.1f} um, equation {pair.width_equation_um:.1f} um")
    assert pair.width_equation_um == pytest.approx(pair.width_required_um, rel=0.05)


def test_zero_tc_point_against_ngspice(design, tmp_path):
    """Diode-connected at the point that size() prints, the device carries the same current at -40 C and 125 C"""
    pair = design.pass_pair
    currents = {}
    for temp in (-40, 125):
        deck = "\n".join([
            f"* diode-connected {pair.sense_unit_width_um:g} um unit at {temp} C",
            ngspice.corner_lib("tt"),
            f".temp {temp}",
            f"vs s 0 {pair.ztc_vsg_v}",
            f"xm 0 0 s s sg13_hv_pmos w={pair.sense_unit_width_um}u l={pair.length_um}u ng={pair.sense_unit_fingers}",
            ".control",
            "op",
            "let id_ua = -i(vs)*1e6",
            "echo id_ua = $&id_ua",
            ".endc",
            ".end",
            "",
        ])
        currents[temp] = ngspice.run(deck, tmp_path / f"ztc_{temp}")["id_ua"]
    print(f"at Vsg {pair.ztc_vsg_v} V: {currents[-40]:.2f} uA at -40 C, {currents[125]:.2f} uA at 125 C")
    assert currents[-40] == pytest.approx(currents[125], rel=0.01)
    assert currents[-40] / pair.sense_unit_width_um == pytest.approx(pair.ztc_density_ua_per_um, rel=0.05)
