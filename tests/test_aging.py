"""Aging source tests"""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hatchmeter import aging, benches
from hatchmeter.aging import AgingError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VIEWS = ROOT / "build" / "odometer"
EXTRACTED = ROOT / "build" / "extracted" / "pass_pair.spice"
SENSE = ROOT / "benches" / "sense.sp"
SHIFT_V = 0.04

REFERENCE = re.compile(r"^X(MR|RS)\d+ ", re.M)


def _report(capsys, line):
    with capsys.disabled():
        print(f"\n  {line}", end="")


def _expected(design):
    pair = design["pass_pair"]
    return pair["rows"] * pair["units_per_row"] * pair["unit_fingers"], pair["sense_units"] * pair["sense_unit_fingers"]


def _sources(text):
    """Aging sources as (name, plus node, minus node, value)"""
    return re.findall(r"^(Vaging_\S+) (\S+) (\S+) DC (\S+)$", text, re.M)


def _replace_line(text, name, line):
    edited, count = re.subn(rf"^{name} .*$", line, text, flags=re.M)
    assert count == 1, name
    return edited


@pytest.fixture(scope="module")
def pass_pair_text(schematic):
    return schematic[0].read_text()


def _extract(announce):
    """Extract pass_pair with signoff into build/extracted and return its text"""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH; the extracted netlist cannot be made")

    # write the views signoff extracts from when the build has none
    needed = [VIEWS / "design.json", VIEWS / "pass_pair.spice", VIEWS / "pass_pair.gds"]
    if not all(path.is_file() for path in needed):
        announce(f"building the views of the default design in {VIEWS}, as 'make odometer' does")
        for command in (["size", "specs/odometer_3v3.toml", "--out", "build/odometer", "--tables", "build/tables"],
                        ["emit", "build/odometer", "--views", "spice,gds,lef"]):
            result = subprocess.run([sys.executable, "-m", "hatchmeter", *command], cwd=ROOT,
                                    capture_output=True, text=True, timeout=600)
            assert result.returncode == 0, result.stdout + result.stderr

    # remove the last extraction, so that a stale netlist cannot stand in for this one
    EXTRACTED.unlink(missing_ok=True)
    announce("signoff extract signoff/odometer.toml pass_pair")
    result = subprocess.run(["signoff", "extract", "signoff/odometer.toml", "pass_pair"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert EXTRACTED.is_file(), f"signoff extract wrote no {EXTRACTED}"
    return EXTRACTED.read_text()


@pytest.fixture(scope="module")
def extracted(request):
    """The flat extracted pass_pair and the design that drew it"""
    capture = request.config.pluginmanager.getplugin("capturemanager")

    def announce(line):
        with capture.global_and_fixture_disabled():
            print(f"\n  {line}", end="", flush=True)

    text = _extract(announce)
    return text, aging.read_design(VIEWS / "design.json")


def test_missing_signoff_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception, match="signoff is not on PATH"):
        _extract(print)


# Schematic


def test_schematic_gets_a_source_for_every_stressed_device(pass_pair_text, design_dict, capsys):
    aged = aging.age(pass_pair_text, design_dict, SHIFT_V)
    pair = design_dict["pass_pair"]
    main, sense = _expected(design_dict)
    _report(capsys, f"schematic: {len(aged.devices)} devices, {aged.main_fingers} main and {aged.sense_fingers} sense fingers")
    assert (aged.main_fingers, aged.sense_fingers) == (main, sense)
    assert aged.fingers == 232
    assert sorted(aged.devices) == sorted([f"XMS{row + 1}" for row in range(pair["rows"])]
                                          + [f"XSS{unit + 1}" for unit in range(pair["sense_units"])])

    # check that each source raises the gate it replaces
    sources = _sources(aged.text)
    assert len(sources) == len(aged.devices)
    for name, plus, minus, value in sources:
        device = name.removeprefix("Vaging_")
        line = re.search(rf"^{device} (\S+) (\S+) (\S+) (\S+) ", aged.text, re.M)
        assert line.group(2) == plus
        assert minus == ("GATE" if device.startswith("XMS") else "SGATE")
        assert float(value) == SHIFT_V


def test_pass_pair_followed_by_odometer(schematic, design_dict):
    text = schematic[0].read_text() + schematic[1].read_text()
    aged = aging.age(text, design_dict, SHIFT_V)
    assert aged.fingers == sum(_expected(design_dict))
    assert aged.text.endswith(schematic[1].read_text())


def test_reference_device_is_never_touched(pass_pair_text, design_dict):
    aged = aging.age(pass_pair_text, design_dict, SHIFT_V)
    before = [line for line in pass_pair_text.splitlines() if REFERENCE.match(line)]
    after = [line for line in aged.text.splitlines() if REFERENCE.match(line)]
    assert len(before) == design_dict["pass_pair"]["rows"] + design_dict["pass_pair"]["sense_units"]
    assert after == before
    assert not any(name.startswith(("XMR", "XRS")) for name in aged.devices)
    for _, _, minus, _ in _sources(aged.text):
        assert minus in ("GATE", "SGATE")


def test_command_writes_the_aged_copy(schematic, design_dict, tmp_path, capsys):
    design = tmp_path / "design.json"
    design.write_text(json.dumps(design_dict))
    out = tmp_path / "aged.spice"
    assert aging.main([str(schematic[0]), str(design), "0.04", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "20 devices and 232 fingers moved (216 main, 16 sense)" in printed
    assert len(_sources(out.read_text())) == 20


def test_continued_lines_and_multipliers(capsys):
    pair = {"cell": "pass_pair", "model": "sg13_hv_pmos", "rows": 4, "units_per_row": 27, "unit_fingers": 2,
            "sense_units": 16, "sense_unit_fingers": 1, "finger_width_um": 5.0, "length_um": 0.45}
    aged = aging.age((CASES / "pass_pair_aging.spice").read_text(), {"pass_pair": pair}, SHIFT_V)
    print(aged.text)
    assert aged.devices == ["XMS1", "XMS2", "XSS1"]
    assert (aged.main_fingers, aged.sense_fingers) == (216, 16)
    assert "XMS1 VOUT aging_XMS1 VDD VDD sg13_hv_pmos W=540u L=0.45u NG=108\nVaging_XMS1 aging_XMS1 GATE DC 0.04\n" in aged.text
    assert "XMS2 VDD aging_XMS2 VOUT VDD" in aged.text


# Faults


@pytest.mark.parametrize("name, line, message", [
    ("XSS16", "", "15 fingers of the sense segment, design.json gives 16"),
    ("XMS4", "XMS4 VOUT GATE VDD VDD sg13_hv_pmos w=265u l=0.45u ng=53", "215 fingers of the main part, design.json gives 216"),
    ("XMS4", "XMS4 VOUT GATE VDD VDD sg13_hv_pmos w=275u l=0.45u ng=55", "217 fingers of the main part, design.json gives 216"),
])
def test_finger_count_off_by_one_fails(pass_pair_text, design_dict, name, line, message):
    with pytest.raises(AgingError, match=message):
        aging.age(_replace_line(pass_pair_text, name, line), design_dict, SHIFT_V)


@pytest.mark.parametrize("name, line, net", [
    ("XRS1", "XRS1 SDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1", "RSGATE"),
    ("XRS1", "XRS1 RSDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1", "RSDRAIN"),
    ("XMR1", "XMR1 RDRAIN GATE VDD VDD sg13_hv_pmos w=270u l=0.45u ng=54", "RDRAIN"),
    ("XMR2", "XMR2 VOUT RGATE VDD VDD sg13_hv_pmos w=270u l=0.45u ng=54", "RGATE"),
])
def test_reference_finger_on_a_stressed_net_fails(pass_pair_text, design_dict, name, line, net):
    with pytest.raises(AgingError, match=f"{name} is on the stressed net .* also on the reference net {net}"):
        aging.age(_replace_line(pass_pair_text, name, line), design_dict, SHIFT_V)


def test_no_stressed_finger_fails(pass_pair_text, design_dict):
    text = "\n".join(line for line in pass_pair_text.splitlines() if not line.startswith(("XMS", "XSS")))
    with pytest.raises(AgingError, match="no finger of the stressed device"):
        aging.age(text, design_dict, SHIFT_V)


def test_finger_just_off_size_fails(pass_pair_text, design_dict):
    text = _replace_line(pass_pair_text, "XSS3", "XSS3 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5.01u l=0.45u ng=1")
    with pytest.raises(AgingError, match="XSS3 has the nets of the stressed device but fingers of W/L = 5.01/0.45 um"):
        aging.age(text, design_dict, SHIFT_V)


def test_stressed_finger_with_a_stray_terminal_fails(pass_pair_text, design_dict):
    text = _replace_line(pass_pair_text, "XSS2", "XSS2 SDRAIN VSS VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1")
    with pytest.raises(AgingError, match="XSS2 is on the stressed net SDRAIN, but .* gate VSS"):
        aging.age(text, design_dict, SHIFT_V)


def test_unreadable_size_fails(pass_pair_text, design_dict):
    text = _replace_line(pass_pair_text, "XMR3", "XMR3 RDRAIN RGATE VDD VDD sg13_hv_pmos w={wrow} l=0.45u ng=54")
    with pytest.raises(AgingError, match="XMR3: cannot read the size value"):
        aging.age(text, design_dict, SHIFT_V)


def test_netlist_without_pass_pair_fails(schematic, design_dict):
    with pytest.raises(AgingError, match="no .subckt pass_pair"):
        aging.age(schematic[1].read_text(), design_dict, SHIFT_V)


def test_aged_netlist_is_refused(pass_pair_text, design_dict):
    aged = aging.age(pass_pair_text, design_dict, SHIFT_V)
    with pytest.raises(AgingError, match="aged already"):
        aging.age(aged.text, design_dict, SHIFT_V)


@pytest.mark.parametrize("shift", [float("nan"), float("inf")])
def test_shift_must_be_finite(pass_pair_text, design_dict, shift):
    with pytest.raises(AgingError, match="finite number of volts"):
        aging.age(pass_pair_text, design_dict, shift)


# design.json


def test_garbled_design_json_fails(schematic, tmp_path, capsys):
    status = aging.main([str(schematic[0]), str(CASES / "design_garbled.json"), "0.04", "--out", str(tmp_path / "aged.spice")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "design_garbled.json: not valid JSON" in error
    assert not (tmp_path / "aged.spice").exists()


def test_missing_design_json_fails(schematic, tmp_path, capsys):
    status = aging.main([str(schematic[0]), str(tmp_path / "design.json"), "0.04", "--out", str(tmp_path / "aged.spice")])
    assert status == 1
    assert "cannot read the design" in capsys.readouterr().err


@pytest.mark.parametrize("key, value, message", [
    ("sense_units", None, "pass_pair.sense_units is missing"),
    ("rows", 4.5, "pass_pair.rows must be a positive integer"),
    ("unit_fingers", 0, "pass_pair.unit_fingers must be a positive integer"),
    ("finger_width_um", "5u", "pass_pair.finger_width_um must be a positive number"),
])
def test_bad_design_value_fails(pass_pair_text, design_dict, key, value, message):
    pair = dict(design_dict["pass_pair"])
    if value is None:
        del pair[key]
    else:
        pair[key] = value
    with pytest.raises(AgingError, match=message):
        aging.age(pass_pair_text, {"pass_pair": pair}, SHIFT_V)


# Extracted netlist


def test_extracted_netlist_gets_every_finger(extracted, capsys):
    text, design = extracted
    aged = aging.age(text, design, SHIFT_V)
    main, sense = _expected(design)
    _report(capsys, f"extracted: {len(aged.devices)} devices, {aged.main_fingers} main and {aged.sense_fingers} sense fingers")
    assert (aged.main_fingers, aged.sense_fingers) == (main, sense)
    assert len(_sources(aged.text)) == len(aged.devices)

    # check that the reference fingers are kept and no reference piece feeds a source
    reference = [line for line in text.splitlines() if re.match(r"X\S+ \S+ RS?GATE__", line)]
    assert len(reference) == main + sense
    assert set(reference) <= set(aged.text.splitlines())
    for _, _, minus, _ in _sources(aged.text):
        assert aging.base_net(minus) in ("GATE", "SGATE")


def test_extracted_reference_finger_on_a_stressed_net_fails(extracted):
    text, design = extracted
    line = next(line for line in text.splitlines() if "RSGATE__" in line and line.startswith("X"))
    drain = line.split()[1] if line.split()[1].startswith("RSDRAIN") else line.split()[3]
    edited = text.replace(line, line.replace(drain, "SDRAIN__moved", 1), 1)
    with pytest.raises(AgingError, match="also on the reference net RSGATE"):
        aging.age(edited, design, SHIFT_V)


# Sense bench


def _drain_shifts(fresh_netlist, aged_text, folder, label, capsys):
    aged_netlist = folder / f"{label}_aged.spice"
    aged_netlist.write_text(aged_text)
    fresh = benches.run(SENSE, "tt", None, (fresh_netlist,), folder=folder / f"{label}_fresh")
    aged = benches.run(SENSE, "tt", None, (aged_netlist,), folder=folder / f"{label}_aged")
    stressed_mv = (fresh["vd_stressed_v"] - aged["vd_stressed_v"]) * 1e3
    reference_mv = (fresh["vd_reference_v"] - aged["vd_reference_v"]) * 1e3
    _report(capsys, f"sense bench at tt, {label}, {SHIFT_V * 1e3:g} mV: stressed drain {fresh['vd_stressed_v']:.5f} V "
                    f"to {aged['vd_stressed_v']:.5f} V ({stressed_mv:.2f} mV lower), reference drain "
                    f"{fresh['vd_reference_v']:.5f} V to {aged['vd_reference_v']:.5f} V ({reference_mv:+.2f} mV)")
    return stressed_mv, reference_mv


def _check_shifts(stressed_mv, reference_mv):
    assert 0.9 * SHIFT_V * 1e3 <= stressed_mv <= 1.1 * SHIFT_V * 1e3
    assert abs(reference_mv) <= 0.5


def test_sense_bench_sees_the_shift_on_the_schematic(schematic, design_dict, tmp_path, capsys):
    aged = aging.age(schematic[0].read_text(), design_dict, SHIFT_V)
    _check_shifts(*_drain_shifts(schematic[0], aged.text, tmp_path, "schematic", capsys))


def test_sense_bench_sees_the_shift_on_the_extracted_netlist(extracted, tmp_path, capsys):
    text, design = extracted
    fresh = tmp_path / "extracted_fresh.spice"
    fresh.write_text(text)
    aged = aging.age(text, design, SHIFT_V)
    _check_shifts(*_drain_shifts(fresh, aged.text, tmp_path, "extracted", capsys))
