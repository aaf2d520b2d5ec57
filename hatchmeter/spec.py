"""Typed odometer specification"""

from __future__ import annotations

import dataclasses
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit


class SpecError(ValueError):
    """A specification that cannot be used, with the key and what is allowed"""


@dataclass(frozen=True)
class Supply:
    vdd_min: float
    vdd_max: float


@dataclass(frozen=True)
class Load:
    iload_min_ma: float
    iload_max_ma: float
    cload_max_pf: float


@dataclass(frozen=True)
class Regulator:
    vout: float
    vref: float
    ibias_ua: float
    dropout_v: float


@dataclass(frozen=True)
class Sense:
    current_ua: float


@dataclass(frozen=True)
class PassPairGeometry:
    unit_width_um: float
    unit_fingers: int
    length_um: float
    sense_units: int
    sense_unit_fingers: int
    dropout_margin: float


@dataclass(frozen=True)
class Ldo:
    tail_ratio: int
    pair_gm_id: float
    pair_length_um: float
    mirror_gm_id: float
    mirror_length_um: float
    ugf_mhz: float
    miller_direct_share: float
    zero_mhz: float
    cout_pf: float
    min_load_ua_per_pf: float
    divider_current_ua: float


@dataclass(frozen=True)
class Front:
    chain_stages: int
    chain_wn_um: float
    chain_wp_um: float
    chain_length_um: float
    chain_load_ff: float
    decap_pf: float
    sink_gm_id: float
    sink_length_um: float
    shrinker_length_um: float
    shrinker_load_ff: float


@dataclass(frozen=True)
class Back:
    ring_stages: int
    ring_starve_wn_um: float
    ring_starve_wp_um: float
    join_load_ff: float


@dataclass(frozen=True)
class Control:
    good_trip_v: float
    good_unit_kohm: float
    good_tail_ua: float
    regulation_share: float
    comparator_tail_ua: float
    timer_ua: float
    timer_ns: float
    timer_margin: float


@dataclass(frozen=True)
class Floorplan:
    chain_height_um: float


# allowed ranges, inclusive
RANGES = {
    "supply.vdd_min": (2.7, 3.6),
    "supply.vdd_max": (3.0, 3.96),
    "output_load.iload_min_ma": (0.0, 5.0),
    "output_load.iload_max_ma": (0.1, 20.0),
    "output_load.cload_max_pf": (0.0, 1000.0),
    "regulator.vout": (0.9, 1.5),
    "regulator.vref": (0.5, 1.2),
    "regulator.ibias_ua": (0.5, 20.0),
    "regulator.dropout_v": (0.1, 1.0),
    "sense.current_ua": (1.0, 5000.0),
    "pass_pair.unit_width_um": (1.0, 50.0),
    "pass_pair.unit_fingers": (1, 8),
    "pass_pair.length_um": (0.45, 2.0),
    "pass_pair.sense_units": (1, 32),
    "pass_pair.sense_unit_fingers": (1, 8),
    "pass_pair.dropout_margin": (1.0, 3.0),
    "floorplan.chain_height_um": (0.0, 200.0),
    "ldo.tail_ratio": (1, 10),
    "ldo.pair_gm_id": (5.0, 25.0),
    "ldo.pair_length_um": (0.45, 10.0),
    "ldo.mirror_gm_id": (2.0, 20.0),
    "ldo.mirror_length_um": (0.4, 10.0),
    "ldo.ugf_mhz": (0.1, 10.0),
    "ldo.miller_direct_share": (0.0, 0.9),
    "ldo.zero_mhz": (0.1, 50.0),
    "ldo.cout_pf": (0.0, 500.0),
    "ldo.min_load_ua_per_pf": (0.0, 10.0),
    "ldo.divider_current_ua": (0.5, 100.0),
    "front.chain_stages": (2, 400),
    "front.chain_wn_um": (0.3, 50.0),
    "front.chain_wp_um": (0.3, 50.0),
    "front.chain_length_um": (0.45, 10.0),
    "front.chain_load_ff": (0.0, 5000.0),
    "front.decap_pf": (0.1, 100.0),
    "front.sink_gm_id": (1.0, 25.0),
    "front.sink_length_um": (0.45, 10.0),
    "front.shrinker_length_um": (0.45, 10.0),
    "front.shrinker_load_ff": (0.0, 5000.0),
    "back.ring_stages": (2, 20),
    "back.ring_starve_wn_um": (0.3, 50.0),
    "back.ring_starve_wp_um": (0.3, 50.0),
    "back.join_load_ff": (0.0, 50000.0),
    "control.good_trip_v": (2.0, 3.5),
    "control.good_unit_kohm": (1.0, 500.0),
    "control.good_tail_ua": (0.2, 40.0),
    "control.regulation_share": (0.005, 0.2),
    "control.comparator_tail_ua": (0.2, 20.0),
    "control.timer_ua": (0.2, 40.0),
    "control.timer_ns": (5.0, 5000.0),
    "control.timer_margin": (1.0, 10.0),
}

SECTIONS = {
    "supply": Supply,
    "output_load": Load,
    "regulator": Regulator,
    "sense": Sense,
    "pass_pair": PassPairGeometry,
    "ldo": Ldo,
    "front": Front,
    "back": Back,
    "control": Control,
    "floorplan": Floorplan,
}


@dataclass(frozen=True)
class OdometerSpec:
    kit: str
    supply: Supply
    output_load: Load
    regulator: Regulator
    sense: Sense
    pass_pair: PassPairGeometry
    ldo: Ldo
    front: Front
    back: Back
    control: Control
    floorplan: Floorplan
    source: str = ""

    @classmethod
    def load(cls, path: str | Path) -> "OdometerSpec":
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise SpecError(f"{path}: cannot read the specification ({error.strerror})") from error
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise SpecError(f"{path}: not valid TOML ({error})") from error
        return cls.from_dict(data, source=str(path))

    @classmethod
    def from_dict(cls, data: dict, source: str = "") -> "OdometerSpec":
        where = f"{source}: " if source else ""
        allowed_top = {"kit", *SECTIONS}
        for key in data:
            if key not in allowed_top:
                raise SpecError(f"{where}unknown key '{key}'; allowed: {', '.join(sorted(allowed_top))}")

        if "kit" not in data:
            raise SpecError(f"{where}missing key 'kit'; allowed: {', '.join(kit.KITS)}")
        if not isinstance(data["kit"], str):
            raise SpecError(f"{where}key 'kit' must be a string; allowed: {', '.join(kit.KITS)}")
        if data["kit"] not in kit.KITS:
            raise SpecError(f"{where}unknown kit '{data['kit']}' for key 'kit'; allowed: {', '.join(kit.KITS)}")

        sections = {}
        for name, section_type in SECTIONS.items():
            table = data.get(name)
            if table is None:
                raise SpecError(f"{where}missing table '[{name}]'")
            if not isinstance(table, dict):
                raise SpecError(f"{where}key '{name}' must be a table")
            sections[name] = _section(section_type, name, table, where)

        spec = cls(kit=data["kit"], source=source, **sections)
        spec._check_relations(where)
        return spec

    def _check_relations(self, where: str) -> None:
        if self.supply.vdd_min >= self.supply.vdd_max:
            raise SpecError(f"{where}supply.vdd_min ({self.supply.vdd_min}) must be below supply.vdd_max ({self.supply.vdd_max})")
        if self.output_load.iload_min_ma > self.output_load.iload_max_ma:
            raise SpecError(f"{where}output_load.iload_min_ma must not exceed output_load.iload_max_ma")
        if self.regulator.vref >= self.regulator.vout:
            raise SpecError(f"{where}regulator.vref ({self.regulator.vref}) must be below regulator.vout ({self.regulator.vout})")

    def to_dict(self) -> dict:
        return dataclasses.asdict(self)


def _section(section_type, name: str, table: dict, where: str):
    fields = {field.name: field for field in dataclasses.fields(section_type)}
    for key in table:
        if key not in fields:
            raise SpecError(f"{where}unknown key '{name}.{key}'; allowed in [{name}]: {', '.join(fields)}")

    values = {}
    for key, field in fields.items():
        full = f"{name}.{key}"
        if key not in table:
            raise SpecError(f"{where}missing key '{full}' ({_allowed(full, field.type)})")
        value = table[key]
        if field.type == "int":
            if isinstance(value, bool) or not isinstance(value, int):
                raise SpecError(f"{where}key '{full}' must be an integer, got {type(value).__name__} ({_allowed(full, field.type)})")
        elif field.type == "float":
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpecError(f"{where}key '{full}' must be a number, got {type(value).__name__} ({_allowed(full, field.type)})")
            value = float(value)
        low, high = RANGES[full]
        if not low <= value <= high:
            raise SpecError(f"{where}key '{full}' = {value} is out of range ({_allowed(full, field.type)})")
        values[key] = value
    return section_type(**values)


def _allowed(full: str, kind: str) -> str:
    low, high = RANGES[full]
    word = "an integer" if kind == "int" else "a number"
    return f"allowed: {word} from {low} to {high}"
