"""gm/ID table tests"""

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hatchmeter import ngspice, tables
from hatchmeter.cli import main

ROOT = Path(__file__).resolve().parents[1]
BUILD_TABLES = ROOT / "build" / "tables"
NAMES = ("sg13_hv_nmos", "sg13_hv_pmos")
CORNER = "tt"
TEMP = 27
PARAMETERS = {"id": "ids", "gm": "gm", "gds": "gds"}

# between grid nodes on every axis: L 0.6/0.8 um, VSB 0/0.4 V, VDS 1.1/1.15 V, VGS 1.2/1.225 V
BETWEEN = {"l": 0.7, "vsb": 0.2, "vds": 1.125, "vgs": 1.2125}

# on grid nodes on every axis
NODE = {"l": 0.45, "vsb": 0.0, "vds": 1.1, "vgs": 1.2}

def operating_point(name, folder, *, l, vgs, vds, vsb, width_um=5.0, fingers=1):
    """ID, gm and gds magnitudes of one kit device from its own ngspice run"""
    sign = tables.device(name).polarity
    instance = f"@n.xm.n{name}"
    lines = [
        f"* operating point of {name} at {CORNER}, {TEMP} C",
        ngspice.corner_lib(CORNER),
        f".temp {TEMP}",
        f"xm d g 0 b {name} w={width_um:g}u l={l:g}u ng={fingers}",
        f"vd d 0 {sign * vds:g}",
        f"vg g 0 {sign * vgs:g}",
        f"vb b 0 {-sign * vsb:g}",
        ".control",
        "op",
    ]
    for figure, parameter in PARAMETERS.items():
        lines += [f"let {figure}_op = {instance}[{parameter}]", f"echo {figure} = $&{figure}_op"]
    lines += [".endc", ".end", ""]
    figures = ngspice.run("\n".join(lines), folder)
    return {figure: abs(figures[figure]) for figure in PARAMETERS}


def node_value(table, quantity, point):
    index = tuple(int(np.flatnonzero(np.isclose(table.axes[axis], point[axis]))[0]) for axis in ("l", "vsb", "vds", "vgs"))
    return table.data[quantity][index]


@pytest.fixture(scope="module")
def folder():
    # Take the build's tables, which 'make tables' sweeps with this same build_all, and
    # sweep again only those that are missing or stale, to avoid a second sweep of each.
    print(f"\ntables of {', '.join(NAMES)} at {CORNER}, {TEMP} C in {BUILD_TABLES}, built where missing or stale")
    tables.build_all(NAMES, [CORNER], [TEMP], BUILD_TABLES, jobs=2)
    return BUILD_TABLES


@pytest.fixture(scope="module")
def table(folder):
    return {name: tables.Table(tables.table_path(folder, name, CORNER, TEMP)) for name in NAMES}


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("operating_points")
    return {name: operating_point(name, folder / name, **BETWEEN) for name in NAMES}


@pytest.fixture(scope="module")
def raw_file(tmp_path_factory):
    """One real sweep of the NMOS at its shortest length, as build reads it"""
    folder = tmp_path_factory.mktemp("raw")
    deck = tables.sweep_deck("sg13_hv_nmos", CORNER, TEMP, lengths=[0.45], vsb=[0.0])
    ngspice.execute(deck, folder)
    return folder / "sweep.raw"


# lookups against ngspice

@pytest.mark.parametrize("name, quantity", [(name, quantity) for name in NAMES for quantity in ("ID", "GM", "GDS", "GM_ID")])
def test_lookup_between_nodes_matches_ngspice(table, direct, name, quantity):
    looked_up = table[name].lookup(quantity, **BETWEEN)
    figures = direct[name]
    simulated = figures["gm"] / figures["id"] if quantity == "GM_ID" else figures[quantity.lower()]
    print(f"{name} {quantity} at {BETWEEN}: table {looked_up:.5g}, ngspice {simulated:.5g} "
          f"({100 * (looked_up / simulated - 1):+.2f} %)")
    assert looked_up == pytest.approx(simulated, rel=0.01)


@pytest.mark.parametrize("name", NAMES)
def test_current_scales_with_width(table, name, tmp_path):
    # Take a grid node, so that interpolation plays no part. A width scaled by
    # a factor of 2 either way is off by 50 % or more, far outside the 2 % allowed.
    per_width = table[name].lookup("ID_W", **NODE)
    one_finger = operating_point(name, tmp_path / "w5", **NODE)["id"] / 5.0
    two_fingers = operating_point(name, tmp_path / "w10", width_um=10.0, fingers=2, **NODE)["id"] / 10.0
    print(f"{name} ID/W at {NODE}: table {per_width:.5g} A/um, ngspice W 5 um {one_finger:.5g} A/um, "
          f"W 10 um in 2 fingers {two_fingers:.5g} A/um")
    assert table[name].width_um == 5.0
    assert per_width == pytest.approx(one_finger, rel=0.02)
    assert per_width == pytest.approx(two_fingers, rel=0.02)


# grid limits

@pytest.mark.parametrize("axis", ("l", "vsb", "vds", "vgs"))
@pytest.mark.parametrize("name", NAMES)
def test_point_past_the_grid_fails(table, name, axis):
    # one step of 1 nm or 1 mV past each end
    values = table[name].axes[axis]
    for edge, beyond in ((values[0], values[0] - 0.001), (values[-1], values[-1] + 0.001)):
        point = dict(NODE, **{axis: float(edge)})
        assert table[name].lookup("ID", **point) == pytest.approx(node_value(table[name], "id", point), rel=1e-9)
        point[axis] = float(beyond)
        message = f"{axis} = {beyond:g} is outside the table's grid, {axis} from {values[0]:g} to {values[-1]:g}"
        print(f"{name}: {message}")
        with pytest.raises(tables.TableError, match=re.escape(message)):
            table[name].lookup("ID", **point)


# inverse lookup

@pytest.mark.parametrize("name", NAMES)
def test_inverse_lookup_gives_the_gm_id_back(table, name):
    bias = {axis: BETWEEN[axis] for axis in ("l", "vds", "vsb")}
    for target in (5.0, 10.0, 15.0, 20.0):
        vgs = table[name].vgs_for_gm_id(target, **bias)
        found = table[name].lookup("GM_ID", gm_id=target, **bias)
        print(f"{name}: gm/ID {target:g} /V at VGS {vgs:.4f} V gives {found:.5g} /V")
        assert found == pytest.approx(target, rel=1e-3)
        assert table[name].lookup("ID", gm_id=target, **bias) == pytest.approx(table[name].lookup("ID", vgs=vgs, **bias))


@pytest.mark.parametrize("name", NAMES)
def test_gm_id_off_the_curve_fails(table, name):
    bias = {axis: BETWEEN[axis] for axis in ("l", "vds", "vsb")}
    curve = np.array([table[name].lookup("GM_ID", vgs=float(vgs), **bias) for vgs in table[name].axes["vgs"]])
    falling = curve[int(np.argmax(curve)):]
    peak, lowest = float(falling[0]), float(falling.min())
    print(f"{name}: gm/ID from {lowest:.4g} to {peak:.4g} /V")

    # both ends are found, a step past either fails
    assert table[name].lookup("GM_ID", gm_id=peak, **bias) == pytest.approx(peak, rel=1e-3)
    assert table[name].lookup("GM_ID", gm_id=lowest, **bias) == pytest.approx(lowest, rel=1e-3)
    for target in (peak * 1.001, lowest * 0.999):
        with pytest.raises(tables.TableError, match=r"outside the table's range, gm/ID from"):
            table[name].vgs_for_gm_id(target, **bias)


# missing or garbled ngspice output

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="ngspice not found"):
        tables.build("sg13_hv_nmos", CORNER, TEMP, tmp_path / "out")
    with pytest.raises(ngspice.NgspiceError, match="ngspice not found"):
        tables.build_all(["sg13_hv_nmos"], [CORNER], [TEMP], tmp_path / "out", jobs=1, report=print)
    assert not tables.table_path(tmp_path / "out", "sg13_hv_nmos", CORNER, TEMP).exists()


def test_whole_raw_file_is_read(raw_file):
    vectors = tables.read_raw(raw_file)
    for parameter in ("ids", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd"):
        assert vectors[f"@n.xm0_0.nsg13_hv_nmos[{parameter}]"].size == 72 * 145


def test_cut_off_raw_file_fails(raw_file, tmp_path):
    data = raw_file.read_bytes()
    marker = data.index(b"Binary:\n")
    cases = {
        "in the data": (data[:len(data) // 2], "cut off"),
        "by one value": (data[:-8], "cut off"),
        "in the header": (data[:marker // 2], "not an ngspice binary raw file"),
        "empty": (b"", "not an ngspice binary raw file"),
    }
    for case, (content, message) in cases.items():
        path = tmp_path / "cut.raw"
        path.write_bytes(content)
        print(f"raw file cut off {case}: expect '{message}'")
        with pytest.raises(tables.TableError, match=message):
            tables.read_raw(path)
    with pytest.raises(tables.TableError, match="cannot read"):
        tables.read_raw(tmp_path / "missing.raw")


def test_garbled_raw_header_fails(raw_file, tmp_path):
    data = raw_file.read_bytes()
    variables = re.search(rb"No\. Variables: *(\d+)", data)
    first_vector = re.search(rb"\n\t1\t[^\n]*\n", data)
    cases = {
        "count not a number": data.replace(variables.group(0), b"No. Variables: nine"),
        "count one more": data.replace(variables.group(0), b"No. Variables: %d" % (int(variables.group(1)) + 1)),
        "a vector missing": data.replace(first_vector.group(0), b"\n"),
        "a vector without name": data.replace(first_vector.group(0), b"\n\t1\n"),
    }
    for case, content in cases.items():
        assert content != data, case
        path = tmp_path / "garbled.raw"
        path.write_bytes(content)
        print(f"raw header garbled, {case}")
        with pytest.raises(tables.TableError, match="garbled raw header"):
            tables.read_raw(path)


def test_build_fails_on_a_cut_off_sweep(raw_file, tmp_path, monkeypatch):
    def execute(deck, folder, timeout_s=120.0, name="deck.sp"):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "sweep.raw").write_bytes(raw_file.read_bytes()[:-1000])
        return ""

    monkeypatch.setattr(ngspice, "execute", execute)
    with pytest.raises(tables.TableError, match="sweep.raw: cut off"):
        tables.build("sg13_hv_nmos", CORNER, TEMP, tmp_path / "out")
    assert not tables.table_path(tmp_path / "out", "sg13_hv_nmos", CORNER, TEMP).exists()


def test_build_fails_on_an_ngspice_error_line(tmp_path, monkeypatch):
    # ngspice prints this error, goes on and exits 0 with every raw file written
    sweep_deck = tables.sweep_deck

    def broken_deck(name, corner, temp):
        deck = sweep_deck(name, corner, temp, lengths=[tables.DEVICES[name].lengths_um[0]], vsb=[0.0])
        return deck.replace("write sweep.raw", "let wrong = nosuchvector\nwrite sweep.raw")

    monkeypatch.setattr(tables, "sweep_deck", broken_deck)
    with pytest.raises(ngspice.NgspiceError, match="nosuchvector"):
        tables.build("sg13_hv_nmos", CORNER, TEMP, tmp_path / "out")
    assert (tmp_path / "out" / "runs" / f"sg13_hv_nmos_{CORNER}_{TEMP}" / "sweep.raw").exists()
    assert not tables.table_path(tmp_path / "out", "sg13_hv_nmos", CORNER, TEMP).exists()


# unknown names

def test_unknown_device_fails(tmp_path):
    message = "unknown device 'nokit_device'; allowed: sg13_hv_nmos, sg13_hv_pmos"
    with pytest.raises(tables.TableError, match=re.escape(message)):
        tables.build("nokit_device", CORNER, TEMP, tmp_path)
    with pytest.raises(tables.TableError, match=re.escape(message)):
        tables.build_all(["sg13_hv_nmos", "nokit_device"], [CORNER], [TEMP], tmp_path)
    with pytest.raises(tables.TableError, match=re.escape(message)):
        tables.Table.open("nokit_device", CORNER, TEMP, tmp_path)


def test_unknown_kit_fails():
    for query in (tables.model_files, tables.model_hash, tables.kit_version):
        with pytest.raises(ValueError, match="unknown kit 'nokit'; allowed: ihp-sg13g2"):
            query("nokit")


def test_kit_without_models_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tables.TableError, match="cannot read the model file"):
        tables.model_hash()
    with pytest.raises(tables.TableError, match="cannot read the model file"):
        tables.build_all(["sg13_hv_nmos"], [CORNER], [TEMP], tmp_path / "out", report=print)


def test_unknown_corner_fails(tmp_path):
    message = "unknown corner 'xx'; allowed: tt, ss, ff"
    with pytest.raises(tables.TableError, match=re.escape(message)):
        tables.build("sg13_hv_nmos", "xx", TEMP, tmp_path)
    with pytest.raises(tables.TableError, match=re.escape(message)):
        tables.build_all(["sg13_hv_nmos"], ["tt", "xx"], [TEMP], tmp_path)
    assert not any(tmp_path.iterdir())


# stale, missing and garbled tables

def test_table_runs_use_one_thread(folder):
    for name in NAMES:
        run = folder / "runs" / f"{name}_{CORNER}_{TEMP}"
        print(f"{run}: .spiceinit and the deck's log")
        assert "set num_threads=1" in (run / ".spiceinit").read_text()
        assert (run / "ngspice.out").exists() and (run / "deck.sp").exists()


def test_stale_table_is_rebuilt(folder, tmp_path):
    current = tables.table_path(folder, "sg13_hv_pmos", CORNER, TEMP)
    original = tables.table_path(folder, "sg13_hv_nmos", CORNER, TEMP)
    stale = tables.table_path(tmp_path, "sg13_hv_nmos", CORNER, TEMP)
    kept = tables.table_path(tmp_path, "sg13_hv_pmos", CORNER, TEMP)

    # copy the NMOS table with another model hash, the PMOS one unchanged
    with np.load(original) as data:
        arrays = {key: data[key] for key in data.files}
    stored = json.loads(str(arrays.pop("header")))
    assert stored == tables.header("sg13_hv_nmos", CORNER, TEMP)
    stored["model_hash"] = "0" * 64
    np.savez(stale, header=json.dumps(stored), **arrays)
    kept.write_bytes(current.read_bytes())
    kept_time = kept.stat().st_mtime_ns

    assert not tables.is_current(stale, "sg13_hv_nmos", CORNER, TEMP)
    assert tables.is_current(kept, "sg13_hv_pmos", CORNER, TEMP)

    # rebuild what is stale
    lines = []
    tables.build_all(NAMES, [CORNER], [TEMP], tmp_path, jobs=1, report=lambda line: (print(line), lines.append(line)))
    assert f"tables: start sg13_hv_nmos {CORNER} {TEMP} C" in lines
    assert f"tables: sg13_hv_pmos {CORNER} {TEMP} C is current" in lines
    assert not any(line.startswith("tables: start sg13_hv_pmos") for line in lines)
    assert tables.is_current(stale, "sg13_hv_nmos", CORNER, TEMP)
    assert kept.stat().st_mtime_ns == kept_time
    with np.load(stale) as data:
        for quantity in tables.QUANTITIES:
            assert np.array_equal(data[quantity], arrays[quantity]), quantity


def test_missing_table_fails(tmp_path):
    path = tables.table_path(tmp_path, "sg13_hv_nmos", CORNER, TEMP)
    with pytest.raises(tables.TableError, match=re.escape(f"no table at {path}; run 'hatchmeter tables'")):
        tables.Table(path)
    assert not tables.is_current(path, "sg13_hv_nmos", CORNER, TEMP)
    with pytest.raises(tables.TableError, match="no current table for sg13_hv_nmos"):
        tables.Table.open("sg13_hv_nmos", CORNER, TEMP, tmp_path, build_missing=False)


def test_garbled_table_fails(folder, tmp_path):
    source = tables.table_path(folder, "sg13_hv_nmos", CORNER, TEMP)
    data = source.read_bytes()
    with np.load(source) as table:
        arrays = {key: table[key] for key in table.files}
    stored = json.loads(str(arrays.pop("header")))

    # unreadable files and headers, which are never current
    (tmp_path / "not_a_zip_file.npz").write_bytes(b"garbage\n" * 100)
    (tmp_path / "empty.npz").write_bytes(b"")
    (tmp_path / "cut_in_half.npz").write_bytes(data[:len(data) // 2])
    (tmp_path / "cut_by_one_byte.npz").write_bytes(data[:-1])
    (tmp_path / "overwritten_header.npz").write_bytes(data[:2048] + bytes(2048) + data[4096:])
    np.save(tmp_path / "array_only.npy", arrays["id"])
    (tmp_path / "array_only.npy").rename(tmp_path / "array_only.npz")
    np.savez(tmp_path / "header_not_json.npz", header='{"grid": ', **arrays)
    np.savez(tmp_path / "header_without_grid.npz", header=json.dumps({key: value for key, value in stored.items() if key != "grid"}),
             **arrays)
    np.savez(tmp_path / "without_gds.npz", header=json.dumps(stored), **{key: value for key, value in arrays.items() if key != "gds"})
    for path in sorted(tmp_path.glob("*.npz")):
        print(f"garbled table {path.name}")
        with pytest.raises(tables.TableError, match="not a readable table"):
            tables.Table(path)
        assert not tables.is_current(path, "sg13_hv_nmos", CORNER, TEMP)

    # Zeros in the middle of the file land in a quantity, whose checksum only a
    # full read tests, so the header alone still looks current.
    middle = tmp_path / "middle" / source.name
    middle.parent.mkdir()
    middle.write_bytes(data[:len(data) // 2] + bytes(4096) + data[len(data) // 2 + 4096:])
    print(f"garbled table {middle.name}, zeros in the middle")
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.Table(middle)


# command line

def test_cli_unknown_device_fails(tmp_path, capsys):
    assert main(["tables", "--devices", "nokit_device", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "unknown device 'nokit_device'; allowed: sg13_hv_nmos, sg13_hv_pmos" in error
    assert not any(tmp_path.iterdir())

    # the same from a process of its own, for the exit status
    result = subprocess.run([sys.executable, "-m", "hatchmeter", "tables", "--devices", "nokit_device", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "unknown device 'nokit_device'" in result.stderr


def test_cli_unknown_corner_fails(tmp_path, capsys):
    assert main(["tables", "--corners", "xx", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "unknown corner 'xx'; allowed: tt, ss, ff" in error
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("name", NAMES)
def test_vgs_for_density_gives_the_density_back(table, name):
    for vds in (None, 1.0):
        vgs = table[name].vgs_for_density(2e-6, l=1.0, vds=vds)
        looked_up = table[name].lookup("ID_W", l=1.0, vgs=vgs, vds=vgs if vds is None else vds)
        print(f"{name}: 2 uA/um at vgs {vgs:.4f} V ({'diode' if vds is None else 'vds 1 V'})")
        assert looked_up == pytest.approx(2e-6, rel=1e-4)


@pytest.mark.parametrize("density", [1e-15, 1.0, float("nan")])
def test_density_outside_the_vgs_range_fails(table, density):
    with pytest.raises(tables.TableError, match="lies outside VGS"):
        table["sg13_hv_pmos"].vgs_for_density(density, l=1.0)


@pytest.mark.parametrize("vds", [None, 1.0])
def test_vgs_for_density_at_and_just_past_each_end(table, vds):
    """The densities at VGS 2.5 V and at the lowest VGS are found; a hair past either end fails"""
    pmos = table["sg13_hv_pmos"]
    low = pmos.axes["vds"][0] if vds is None else 0.0
    for vgs, past in ((2.5, 1 + 1e-6), (low, 1 - 1e-6)):
        density = pmos.lookup("ID_W", l=1.0, vgs=vgs, vds=vgs if vds is None else vds)
        assert pmos.vgs_for_density(density, l=1.0, vds=vds) == pytest.approx(vgs, abs=1e-6)
        with pytest.raises(tables.TableError, match="lies outside VGS"):
            pmos.vgs_for_density(density * past, l=1.0, vds=vds)
