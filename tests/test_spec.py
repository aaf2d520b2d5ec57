"""Spec loader tests"""

import tomllib
from pathlib import Path

import pytest

from hatchmeter.spec import RANGES, OdometerSpec, SpecError

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "specs" / "odometer_3v3.toml"
CASES = Path(__file__).parent / "cases"


def _data():
    return tomllib.loads(DEFAULT.read_text())


def test_default_spec_loads():
    spec = OdometerSpec.load(DEFAULT)
    assert spec.kit == "ihp-sg13g2"
    assert spec.regulator.vout == 1.2
    assert spec.pass_pair.unit_fingers == 2
    assert isinstance(spec.pass_pair.length_um, float)


def test_spec_is_frozen():
    spec = OdometerSpec.load(DEFAULT)
    with pytest.raises(Exception):
        spec.regulator.vout = 1.8


def test_missing_key_names_it():
    data = _data()
    del data["pass_pair"]["sense_units"]
    with pytest.raises(SpecError, match=r"missing key 'pass_pair.sense_units'.*allowed: an integer from 1 to 32"):
        OdometerSpec.from_dict(data)


@pytest.mark.parametrize("table, key, garbled", [("output_load", "cload_max_pf", "100p"),
                                                 ("ldo", "zero_mhz", "1.2 MHz"),
                                                 ("ldo", "miller_direct_share", [0.167])])
def test_load_capacitance_and_miller_network_keys_missing_or_garbled_fail(table, key, garbled):
    data = _data()
    del data[table][key]
    with pytest.raises(SpecError, match=rf"missing key '{table}.{key}'"):
        OdometerSpec.from_dict(data)
    data = _data()
    data[table][key] = garbled
    with pytest.raises(SpecError, match=rf"'{table}.{key}' must be a number"):
        OdometerSpec.from_dict(data)


def test_missing_table_names_it():
    data = _data()
    del data["sense"]
    with pytest.raises(SpecError, match=r"missing table '\[sense\]'"):
        OdometerSpec.from_dict(data)


def test_wrong_type_names_key():
    data = _data()
    data["pass_pair"]["unit_fingers"] = 2.5
    with pytest.raises(SpecError, match=r"'pass_pair.unit_fingers' must be an integer, got float"):
        OdometerSpec.from_dict(data)
    data["pass_pair"]["unit_fingers"] = 2
    data["regulator"]["vout"] = "1.2"
    with pytest.raises(SpecError, match=r"'regulator.vout' must be a number, got str"):
        OdometerSpec.from_dict(data)


def test_bool_is_not_a_number():
    data = _data()
    data["pass_pair"]["sense_units"] = True
    with pytest.raises(SpecError, match="must be an integer"):
        OdometerSpec.from_dict(data)


@pytest.mark.parametrize("key", sorted(RANGES))
def test_just_past_each_limit_fails(key):
    section, name = key.split(".")
    low, high = RANGES[key]
    is_int = isinstance(_data()[section][name], int) and not isinstance(_data()[section][name], float)
    step = 1 if is_int else 1e-6
    for value, inside in ((low, True), (high, True), (low - step, False), (high + step, False)):
        data = _data()
        data[section][name] = value
        # keep the relations between keys valid at the edges being probed
        if section == "supply":
            data["supply"] = {"vdd_min": 2.7, "vdd_max": 3.96} | {name: value}
        if section == "output_load":
            data["output_load"] = {"iload_min_ma": 0.0, "iload_max_ma": 20.0, "cload_max_pf": 100.0} | {name: value}
        if section == "regulator":
            data["regulator"]["vout"] = 1.5 if name != "vout" else value
            data["regulator"]["vref"] = 0.5 if name != "vref" else value
        if inside:
            try:
                OdometerSpec.from_dict(data)
            except SpecError as error:
                assert "out of range" not in str(error), error
        else:
            with pytest.raises(SpecError, match=rf"'{key}' = .* is out of range"):
                OdometerSpec.from_dict(data)


def test_unknown_key_fails():
    data = _data()
    data["pass_pair"]["finger_count"] = 4
    with pytest.raises(SpecError, match=r"unknown key 'pass_pair.finger_count'; allowed in \[pass_pair\]"):
        OdometerSpec.from_dict(data)
    data = _data()
    data["extra"] = {}
    with pytest.raises(SpecError, match=r"unknown key 'extra'"):
        OdometerSpec.from_dict(data)


def test_unknown_kit_fails():
    with pytest.raises(SpecError, match=r"unknown kit 'nokit' for key 'kit'; allowed: ihp-sg13g2"):
        OdometerSpec.load(CASES / "spec_nokit.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="cannot read"):
        OdometerSpec.load(tmp_path / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(SpecError, match="not valid TOML"):
        OdometerSpec.load(CASES / "spec_garbled.toml")


def test_relations_between_keys():
    data = _data()
    data["supply"]["vdd_min"] = 3.6
    data["supply"]["vdd_max"] = 3.6
    with pytest.raises(SpecError, match="vdd_min .* must be below"):
        OdometerSpec.from_dict(data)
    data = _data()
    data["regulator"]["vref"] = 1.2
    with pytest.raises(SpecError, match="vref .* must be below"):
        OdometerSpec.from_dict(data)
    data = _data()
    data["output_load"]["iload_min_ma"] = 5.0
    data["output_load"]["iload_max_ma"] = 4.9
    with pytest.raises(SpecError, match="must not exceed"):
        OdometerSpec.from_dict(data)


def test_signoff_rows_use_the_largest_load_capacitance_of_the_spec():
    spec = OdometerSpec.load(DEFAULT)
    rows = tomllib.loads((ROOT / "signoff" / "odometer.toml").read_text())["spec"]
    held = {row["name"]: row["at"]["cload"] for row in rows if "cload" in row.get("at", {})}
    print(f"\n  rows with a load capacitance: {', '.join(sorted(held))}")
    assert {"phase_margin_cload", "psrr_cload", "startup_vout_cload"} <= set(held)
    for name, value in held.items():
        assert value.endswith("p"), name
        assert float(value[:-1]) == spec.output_load.cload_max_pf, name
