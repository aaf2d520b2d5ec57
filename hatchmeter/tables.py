"""gm/ID tables of the kit's thick-oxide MOS devices"""

from __future__ import annotations

import hashlib
import json
import math
import os
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, ngspice

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd")

# interpolated in log, because they span decades and are positive
LOG_QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs")

RATIOS = {
    "GM_ID": ("gm", "id"),
    "ID_W": ("id", None),
    "GM_GDS": ("gm", "gds"),
    "GM_CGG": ("gm", "cgg"),
    "GDS_ID": ("gds", "id"),
    "GMB_GM": ("gmb", "gm"),
    "CGG_W": ("cgg", None),
}

# axes interpolated by a cubic through four nodes
CUBIC_AXES = ("l", "vsb")

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
SWEEP_WIDTH_UM = 5.0
FORMAT = 1


class TableError(ValueError):
    """A table that cannot be built, read or looked up"""


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    lengths_um: tuple


# Lmin of the thick-oxide devices are Gat.a3 (NMOS) and Gat.a4 (PMOS) of the kit's rule table.
DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", 1, (0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)),
    "sg13_hv_pmos": Device("sg13_hv_pmos", -1, (0.4, 0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)),
}

VGS_STEP = 0.025
VDS_STEP = 0.05
V_MAX = 3.6
VSB = (0.0, 0.4, 0.8, 1.2)


def grid(device: Device) -> dict:
    """Axes of one table; VGS, VDS and VSB are magnitudes for both polarities"""
    return {
        "l": list(device.lengths_um),
        "vsb": list(VSB),
        "vds": [round(VDS_STEP * (index + 1), 6) for index in range(round(V_MAX / VDS_STEP))],
        "vgs": [round(VGS_STEP * index, 6) for index in range(round(V_MAX / VGS_STEP) + 1)],
    }


def device(name: str) -> Device:
    if name not in DEVICES:
        raise TableError(f"unknown device '{name}'; allowed: {', '.join(DEVICES)}")
    return DEVICES[name]


def model_files(kit_name: str = kit.PDK_NAME) -> list[Path]:
    models = kit.ngspice_models(kit_name)
    osdi = kit.kit_dir(kit_name) / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    return [models / kit.MOS_HV_LIB, models / "sg13g2_moshv_mod.lib", models / "sg13g2_moshv_parm.lib", osdi]


def kit_version(kit_name: str = kit.PDK_NAME) -> str:
    """First release heading of the kit's change log"""
    changelog = kit.kit_dir(kit_name) / "CHANGELOG.md"
    try:
        for line in changelog.read_text().splitlines():
            if line.startswith("## "):
                return line[3:].strip()
    except OSError:
        pass
    return "unknown"


def model_hash(kit_name: str = kit.PDK_NAME) -> str:
    digest = hashlib.sha256()
    for path in model_files(kit_name):
        try:
            digest.update(path.name.encode() + b"\0" + path.read_bytes())
        except OSError as error:
            raise TableError(f"cannot read the model file {path} ({error.strerror})") from error
    return digest.hexdigest()


def table_path(folder: Path, name: str, corner: str, temp: float) -> Path:
    return Path(folder) / f"{name}_{corner}_{temp:g}.npz"


def header(name: str, corner: str, temp: float) -> dict:
    return {
        "format": FORMAT,
        "device": name,
        "corner": corner,
        "temp": temp,
        "kit": kit.PDK_NAME,
        "kit_version": kit_version(),
        "model_file": str(kit.ngspice_models() / kit.MOS_HV_LIB),
        "model_section": kit.MOS_HV_SECTIONS[corner],
        "model_hash": model_hash(),
        "width_um": SWEEP_WIDTH_UM,
        "fingers": 1,
        "grid": grid(device(name)),
    }


# sweep deck

def instance(name: str, l_index: int, b_index: int) -> str:
    return f"n.xm{l_index}_{b_index}.n{name}"


def sweep_deck(name: str, corner: str, temp: float, lengths=None, vsb=None, points=None) -> str:
    """One ngspice deck that loads the models once and sweeps every length and VSB.

    Each length and VSB is a device of its own on the shared gate and drain,
    so one DC sweep fills the whole table. points, a list of (vgs, vds),
    replaces the DC sweep by one operating point each; the benchmark uses it.
    """
    kind = device(name)
    axes = grid(kind)
    lengths = axes["l"] if lengths is None else lengths
    vsb = axes["vsb"] if vsb is None else vsb
    sign = kind.polarity
    lines = [
        f"* gm/ID sweep of {name} at {corner}, {temp:g} C",
        ngspice.corner_lib(corner),
        f".temp {temp:g}",
        "vd d 0 0",
        "vg g 0 0",
    ]
    saved = []
    for b_index, source_bulk in enumerate(vsb):
        lines.append(f"vb{b_index} b{b_index} 0 {-sign * source_bulk:g}")
    for l_index, length in enumerate(lengths):
        for b_index in range(len(vsb)):
            lines.append(f"xm{l_index}_{b_index} d g 0 b{b_index} {name} w={SWEEP_WIDTH_UM:g}u l={length}u ng=1")
            saved += [f"@{instance(name, l_index, b_index)}[{'ids' if q == 'id' else q}]" for q in QUANTITIES]
    lines += [".control", "set filetype=binary", "save " + " ".join(saved)]
    if points is None:
        vgs_stop = sign * axes["vgs"][-1]
        vds_start, vds_stop = sign * axes["vds"][0], sign * axes["vds"][-1]
        lines += [f"dc vg 0 {vgs_stop:g} {sign * VGS_STEP:g} vd {vds_start:g} {vds_stop:g} {sign * VDS_STEP:g}",
                  "write sweep.raw"]
    else:
        for number, (vgs, vds) in enumerate(points):
            lines += [f"alter vg dc = {sign * vgs:g}", f"alter vd dc = {sign * vds:g}", "op", f"write sweep_p{number}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path: Path) -> dict:
    """Vectors of an ngspice binary raw file with one real plot"""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise TableError(f"cannot read {path} ({error.strerror})") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: not an ngspice binary raw file")
    names, count, points = [], None, None
    lines = data[:marker].decode("latin-1").splitlines()
    for number, line in enumerate(lines):
        if line.startswith("Flags:") and "complex" in line:
            raise TableError(f"{path}: complex data, expected a real DC or OP plot")
        try:
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [entry.split()[1] for entry in lines[number + 1:number + 1 + (count or 0)]]
        except (ValueError, IndexError) as error:
            raise TableError(f"{path}: garbled raw header at '{line.strip()}'") from error
    if count is None or points is None or len(names) != count:
        raise TableError(f"{path}: garbled raw header")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise TableError(f"{path}: cut off, {len(body)} bytes of data for {points} points of {count} vectors")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        name = name.lower()
        # ngspice wraps saved device parameters as i(@...) or v(@...)
        if name[:3] in ("i(@", "v(@") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = values[:, index]
    return vectors


def sweep_quantities(path: Path, name: str, lengths: int, vsb: int, points: int) -> dict:
    """Every stored quantity of every device of a sweep deck's raw file, keyed by (length, VSB) index"""
    vectors = read_raw(path)
    found = {}
    for l_index in range(lengths):
        for b_index in range(vsb):
            entry = {}
            for quantity in QUANTITIES:
                key = f"@{instance(name, l_index, b_index)}[{'ids' if quantity == 'id' else quantity}]"
                if key not in vectors:
                    raise TableError(f"{path}: no vector {key}")
                if vectors[key].size != points:
                    raise TableError(f"{path}: {vectors[key].size} points, expected {points}")
                entry[quantity] = vectors[key]
            found[l_index, b_index] = entry
    return found


def build(name: str, corner: str, temp: float, folder: Path, runs: Path | None = None) -> Path:
    """Sweep one device at one corner and temperature in its own run folder and store the table"""
    kind = device(name)
    if corner not in CORNERS:
        raise TableError(f"unknown corner '{corner}'; allowed: {', '.join(CORNERS)}")
    axes = grid(kind)
    folder = Path(folder)

    # Hash the model files before the sweep, so that a kit without them fails at
    # once and the header names the models that the sweep read.
    stamp = header(name, corner, temp)
    run_folder = Path(runs or folder / "runs") / f"{name}_{corner}_{temp:g}"
    for stale in run_folder.glob("*.raw"):
        stale.unlink()
    # The largest sweep takes under a minute; the limit only stops a hung run.
    ngspice.execute(sweep_deck(name, corner, temp), run_folder, timeout_s=1800.0)

    shape = (len(axes["l"]), len(axes["vsb"]), len(axes["vds"]), len(axes["vgs"]))
    arrays = {quantity: np.empty(shape, dtype=np.float64) for quantity in QUANTITIES}
    swept = sweep_quantities(run_folder / "sweep.raw", name, shape[0], shape[1], shape[2] * shape[3])
    for (l_index, b_index), entry in swept.items():
        for quantity, values in entry.items():
            # ngspice steps the first source fastest: VGS inside VDS
            arrays[quantity][l_index, b_index] = values.reshape(shape[2], shape[3])

    # magnitudes for both polarities
    for quantity in ("id", "gm", "gds", "gmb", "vth"):
        arrays[quantity] = np.abs(arrays[quantity])
    folder.mkdir(parents=True, exist_ok=True)
    path = table_path(folder, name, corner, temp)
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, header=json.dumps(stamp), **{q: arrays[q].astype(np.float32) for q in QUANTITIES})
    os.replace(partial, path)

    # keep the deck and log, drop the raw sweeps
    for raw in run_folder.glob("*.raw"):
        raw.unlink()
    return path


# a cut-off, overwritten or foreign file raises these from numpy and zipfile
UNREADABLE = (OSError, ValueError, KeyError, TypeError, EOFError, zipfile.BadZipFile)


def is_current(path: Path, name: str, corner: str, temp: float) -> bool:
    try:
        with np.load(path) as data:
            stored = json.loads(str(data["header"]))
            members = set(data.files)
    except UNREADABLE:
        return False
    return stored == header(name, corner, temp) and members >= set(QUANTITIES)


def build_all(names, corners=CORNERS, temps=TEMPS, folder: Path = Path("build/tables"), jobs: int | None = None,
              force: bool = False, report=print) -> list[Path]:
    """Build every missing or stale table, one ngspice process each, up to jobs at once"""
    for name in names:
        device(name)
    for corner in corners:
        if corner not in CORNERS:
            raise TableError(f"unknown corner '{corner}'; allowed: {', '.join(CORNERS)}")
    jobs = jobs or len(os.sched_getaffinity(0))
    wanted = [(name, corner, temp) for name in names for corner in corners for temp in temps]
    todo = [entry for entry in wanted if force or not is_current(table_path(folder, *entry), *entry)]
    for entry in wanted:
        if entry not in todo:
            report(f"tables: {entry[0]} {entry[1]} {entry[2]:g} C is current")

    def one(entry):
        report(f"tables: start {entry[0]} {entry[1]} {entry[2]:g} C")
        start = time.monotonic()
        path = build(*entry, folder=folder)
        report(f"tables: done {entry[0]} {entry[1]} {entry[2]:g} C in {time.monotonic() - start:.1f} s, "
               f"{path.stat().st_size / 1e6:.1f} MB")
        return path

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(one, todo))
    return [table_path(folder, *entry) for entry in wanted]


# lookups

class Table:
    """One device at one corner and temperature, looked up in the manner of the gm/ID starter kit"""

    def __init__(self, path: Path):
        self.path = Path(path)
        try:
            with np.load(self.path) as data:
                self.header = json.loads(str(data["header"]))
                self.data = {quantity: data[quantity].astype(np.float64) for quantity in QUANTITIES}
            self.axes = {axis: np.array(self.header["grid"][axis], dtype=np.float64) for axis in ("l", "vsb", "vds", "vgs")}
            self.width_um = float(self.header["width_um"])
        except FileNotFoundError as error:
            raise TableError(f"no table at {self.path}; run 'hatchmeter tables'") from error
        except UNREADABLE as error:
            raise TableError(f"{self.path}: not a readable table ({error})") from error
        shape = tuple(len(self.axes[axis]) for axis in ("l", "vsb", "vds", "vgs"))
        for quantity, values in self.data.items():
            if values.shape != shape:
                raise TableError(f"{self.path}: {quantity} has shape {values.shape}, the grid {shape}")
        self._log = {q: np.log(np.maximum(self.data[q], 1e-300)) for q in LOG_QUANTITIES}

    @classmethod
    def open(cls, name: str, corner: str, temp: float, folder: Path = Path("build/tables"), build_missing: bool = True,
             report=print) -> "Table":
        path = table_path(folder, name, corner, temp)
        if not is_current(path, name, corner, temp):
            if not build_missing:
                raise TableError(f"no current table for {name} at {corner}, {temp:g} C in {folder}; run 'hatchmeter tables'")
            build_all([name], [corner], [temp], folder, jobs=1, report=report)
        return cls(path)

    def _stencil(self, axis: str, value: float) -> tuple[np.ndarray, np.ndarray]:
        """Grid indices and interpolation weights of value along one axis"""
        values = self.axes[axis]
        low, high = values[0], values[-1]
        if not (low - 1e-9 <= value <= high + 1e-9) or math.isnan(value):
            raise TableError(f"{axis} = {value:g} is outside the table's grid, {axis} from {low:g} to {high:g} "
                             f"({self.header['device']}, {self.header['corner']}, {self.header['temp']:g} C)")
        value = min(max(value, low), high)
        index = int(np.searchsorted(values, value, side="right")) - 1
        index = min(max(index, 0), len(values) - 2)

        # VGS and VDS have fine grids and are linear between nodes.
        if axis not in CUBIC_AXES:
            fraction = (value - values[index]) / (values[index + 1] - values[index])
            return np.array([index, index + 1]), np.array([1.0 - fraction, fraction])

        # L (in log L) and VSB have coarse grids, so they take a cubic through four nodes, fewer at the ends.
        indices = np.arange(max(index - 1, 0), min(index + 3, len(values)))
        coordinates = np.log(values[indices]) if axis == "l" else values[indices]
        target = math.log(value) if axis == "l" else value
        weights = np.ones(len(indices))
        for this in range(len(indices)):
            for other in range(len(indices)):
                if other != this:
                    weights[this] *= (target - coordinates[other]) / (coordinates[this] - coordinates[other])
        return indices, weights

    def quantity(self, quantity: str, l: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
        """A stored quantity, interpolated along every axis"""
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity '{quantity}'; allowed: {', '.join(QUANTITIES)}")
        stencils = [self._stencil(axis, value) for axis, value in (("l", l), ("vsb", vsb), ("vds", vds), ("vgs", vgs))]
        values = self._log[quantity] if quantity in LOG_QUANTITIES else self.data[quantity]
        block = values[np.ix_(*(indices for indices, _ in stencils))]
        for _, weights in stencils:
            block = np.tensordot(weights, block, axes=(0, 0))
        total = float(block)
        return math.exp(total) if quantity in LOG_QUANTITIES else total

    def lookup(self, name: str, *, l: float, vds: float, vsb: float = 0.0, vgs: float | None = None,
               gm_id: float | None = None) -> float:
        """A quantity (ID, GM, ...) or ratio (GM_ID, ID_W, GM_GDS, FT, ...) at a bias and length.

        Give either vgs or gm_id; with gm_id the bias is found by the inverse lookup.
        """
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        if vgs is None:
            vgs = self.vgs_for_gm_id(gm_id, l=l, vds=vds, vsb=vsb)
        key = name.upper()
        if key == "VGS":
            return vgs
        if key == "FT":
            return self.lookup("GM_CGG", l=l, vds=vds, vsb=vsb, vgs=vgs) / (2 * math.pi)
        if key in RATIOS:
            top, bottom = RATIOS[key]
            numerator = self.quantity(top, l, vgs, vds, vsb)
            if bottom is None:
                return numerator / self.width_um
            return numerator / self.quantity(bottom, l, vgs, vds, vsb)
        if key.lower() in QUANTITIES:
            return self.quantity(key.lower(), l, vgs, vds, vsb)
        raise TableError(f"unknown lookup '{name}'; allowed: VGS, FT, {', '.join(RATIOS)}, "
                         f"{', '.join(q.upper() for q in QUANTITIES)}")

    def vgs_for_density(self, density: float, *, l: float, vds: float | None = None, vsb: float = 0.0,
                        high: float = 2.5) -> float:
        """VGS at which ID/W equals density (A/um); with no vds, diode-connected (vds = vgs)"""
        low = self.axes["vds"][0] if vds is None else 0.0

        def current(vgs):
            return self.lookup("ID_W", l=l, vgs=vgs, vds=vgs if vds is None else vds, vsb=vsb)

        if not current(low) <= density <= current(high):
            raise TableError(f"ID/W = {density:g} A/um lies outside VGS {low:g} V to {high:g} V at l = {l:g}")
        for _ in range(50):
            middle = (low + high) / 2
            if current(middle) < density:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def vgs_for_gm_id(self, gm_id: float, *, l: float, vds: float, vsb: float = 0.0) -> float:
        """VGS at which gm/ID equals gm_id, on the falling side of the gm/ID curve"""
        vgs_axis = self.axes["vgs"]
        curve = np.array([self.lookup("GM_ID", l=l, vds=vds, vsb=vsb, vgs=v) for v in vgs_axis])
        peak = int(np.argmax(curve))
        falling, biases = curve[peak:], vgs_axis[peak:]
        if not (falling[-1] <= gm_id <= falling[0]):
            raise TableError(f"gm/ID = {gm_id:g} /V is outside the table's range, gm/ID from {falling[-1]:.3g} "
                             f"to {falling[0]:.3g} /V at l = {l:g}, vds = {vds:g}, vsb = {vsb:g}")
        index = int(np.nonzero(falling <= gm_id)[0][0])
        if index == 0:
            return float(biases[0])

        # refine between the two grid biases around the target
        low, high = float(biases[index - 1]), float(biases[index])
        for _ in range(40):
            middle = (low + high) / 2
            if self.lookup("GM_ID", l=l, vds=vds, vsb=vsb, vgs=middle) > gm_id:
                low = middle
            else:
                high = middle
        return (low + high) / 2


class TableSet:
    """Tables of one folder, opened once each and built where missing or stale"""

    def __init__(self, folder: Path = Path("build/tables"), build_missing: bool = True, report=print):
        self.folder = Path(folder)
        self.build_missing = build_missing
        self.report = report
        self._open = {}

    def get(self, name: str, corner: str, temp: float) -> Table:
        key = (name, corner, float(temp))
        if key not in self._open:
            self._open[key] = Table.open(name, corner, temp, self.folder, self.build_missing, self.report)
        return self._open[key]
