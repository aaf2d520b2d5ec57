"""Pass pair sizing"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from .. import kit
from ..spec import OdometerSpec

PORTS = (
    "VDD", "VDDS", "VSS", "VOUT", "GATE", "SGATE", "SDRAIN",
    "RGATE", "RDRAIN", "RSGATE", "RSDRAIN",
)

# lowest pass gate level that the NMOS-input OTA reaches at dropout
GATE_LOW_V = 0.35


@dataclass(frozen=True)
class PassPair:
    cell: str
    model: str
    length_um: float
    unit_width_um: float
    unit_fingers: int
    finger_width_um: float
    width_required_um: float
    width_equation_um: float
    dropout_gm_id: float
    dropout_density_ua_per_um: float
    sense_units: int
    sense_unit_fingers: int
    sense_unit_width_um: float
    main_units: int
    rows: int
    units_per_row: int
    sense_current_ua: float
    sense_density_ua_per_um: float
    ztc_vsg_v: float
    ztc_density_ua_per_um: float
    ports: tuple = field(default=PORTS)

    @property
    def width_um(self) -> float:
        return self.main_width_um + self.sense_width_um

    @property
    def sense_width_um(self) -> float:
        return self.sense_units * self.sense_unit_width_um

    @property
    def main_width_um(self) -> float:
        return self.main_units * self.unit_width_um

    def to_dict(self) -> dict:
        data = {name: getattr(self, name) for name in self.__dataclass_fields__}
        data["ports"] = list(self.ports)
        data["width_um"] = self.width_um
        data["sense_width_um"] = self.sense_width_um
        data["main_width_um"] = self.main_width_um
        return data


def dropout_width_um(current_a: float, vsg: float, vsd: float, length_um: float,
                     kp_ua_v2: float = kit.HV_PMOS_SS_COLD_KP_UA_V2,
                     vth: float = kit.HV_PMOS_SS_COLD_VTH_V) -> float:
    """W = I L / (k' ((Vsg - |Vth|) Vsd - Vsd^2 / 2)), square-law triode"""
    overdrive = vsg - vth
    if overdrive <= vsd:
        raise ValueError(f"the pass device is not in triode at dropout (Vsg - |Vth| = {overdrive:.3f} V, Vsd = {vsd:.3f} V)")
    drive = overdrive * vsd - vsd * vsd / 2
    return current_a * length_um / (kp_ua_v2 * 1e-6 * drive)


def zero_tc_point(tables, length_um: float) -> tuple[float, float]:
    """Vsg and current density of a diode-connected device whose current is equal at -40 C and 125 C, at tt"""
    cold = tables.get(kit.HV_PMOS, "tt", -40.0)
    hot = tables.get(kit.HV_PMOS, "tt", 125.0)

    def excess(vsg):
        return cold.lookup("ID_W", l=length_um, vgs=vsg, vds=vsg) - hot.lookup("ID_W", l=length_um, vgs=vsg, vds=vsg)

    # Below the point the hot device carries more, above it the cold one.
    low, high = 0.9, 2.5
    if excess(low) >= 0 or excess(high) <= 0:
        raise ValueError(f"no zero-temperature-coefficient point of {kit.HV_PMOS} between Vsg {low} and {high} V")
    for _ in range(50):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    vsg = (low + high) / 2
    density = tables.get(kit.HV_PMOS, "tt", 27.0).lookup("ID_W", l=length_um, vgs=vsg, vds=vsg)
    return vsg, density * 1e6


def size(spec: OdometerSpec, reasoning: list, tables) -> PassPair:
    geometry = spec.pass_pair
    regulator = spec.regulator

    # dropout condition at ss, -40 C
    vout_low = regulator.vout * 0.97
    vdd_dropout = vout_low + regulator.dropout_v
    vsg = vdd_dropout - GATE_LOW_V
    vsd = regulator.dropout_v
    current = spec.output_load.iload_max_ma * 1e-3 * geometry.dropout_margin
    reasoning.append(
        f"pass_pair: dropout at ss, -40 C: VDD = {vout_low:.3f} + {vsd:.2f} = {vdd_dropout:.3f} V, "
        f"gate at {GATE_LOW_V:.2f} V, so Vsg = {vsg:.3f} V and Vsd = {vsd:.2f} V, "
        f"I = {spec.output_load.iload_max_ma} mA x {geometry.dropout_margin} margin = {current * 1e3:.2f} mA")

    # width from the gm/ID table at ss, -40 C
    table = tables.get(kit.HV_PMOS, "ss", -40.0)
    density = table.lookup("ID_W", l=geometry.length_um, vgs=vsg, vds=vsd)
    gm_id = table.lookup("GM_ID", l=geometry.length_um, vgs=vsg, vds=vsd)
    width = current / density
    reasoning.append(
        f"pass_pair: table {kit.HV_PMOS} ss -40 C, L = {geometry.length_um} um, Vsg = {vsg:.3f} V, Vsd = {vsd:.2f} V: "
        f"ID/W = {density * 1e6:.3f} uA/um, gm/ID = {gm_id:.2f} /V, so W = {current * 1e3:.2f} mA / ID/W = {width:.0f} um")

    # square-law triode equation as a cross-check
    equation = dropout_width_um(current, vsg, vsd, geometry.length_um)
    reasoning.append(
        f"pass_pair: cross-check W = I L / (k' ((Vsg - |Vth|) Vsd - Vsd^2/2)) with k' = {kit.HV_PMOS_SS_COLD_KP_UA_V2} uA/V2, "
        f"|Vth| = {kit.HV_PMOS_SS_COLD_VTH_V} V: W = {equation:.0f} um, {100 * (equation - width) / width:+.1f} % against the table")

    # sense segment of separate units, each a few fingers of the main unit
    finger_width = geometry.unit_width_um / geometry.unit_fingers
    sense = geometry.sense_units
    sense_unit_width = finger_width * geometry.sense_unit_fingers
    sense_width = sense * sense_unit_width
    if sense_width >= width:
        raise ValueError(f"the sense segment ({sense_width:g} um) is as wide as the whole pass device ({width:.0f} um)")

    # rows of the main part, near-square block
    main_needed = math.ceil((width - sense_width) / geometry.unit_width_um)
    unit_pitch = geometry.unit_fingers * kit.HV_PMOS_FINGER_PITCH_UM
    row_pitch = finger_width + kit.ROW_OVERHEAD_UM
    rows = max(1, round(math.sqrt(main_needed * unit_pitch / row_pitch)))
    per_row = math.ceil(main_needed / rows)
    main = rows * per_row
    total = main * geometry.unit_width_um + sense_width
    reasoning.append(
        f"pass_pair: ({width:.0f} - {sense_width:g}) um / {geometry.unit_width_um} um units = {main_needed} units; "
        f"main part {rows} rows x {per_row} units = {main} units, sense segment {sense} units of {sense_unit_width:g} um, "
        f"{total:.0f} um for each device")
    reasoning.append(
        f"pass_pair: each main unit is {geometry.unit_fingers} fingers of {finger_width:g} um and each sense unit "
        f"{geometry.sense_unit_fingers}, at L = {geometry.length_um} um; the reference device is drawn the same and mirrored")

    # sense current against the zero-temperature-coefficient density
    ztc_vsg, ztc_density = zero_tc_point(tables, geometry.length_um)
    sense_density = spec.sense.current_ua / sense_width
    reasoning.append(
        f"pass_pair: zero-temperature-coefficient point at tt, diode-connected, from the tables at -40 and 125 C: "
        f"Vsg = {ztc_vsg:.3f} V, {ztc_density:.1f} uA/um at 27 C")
    reasoning.append(
        f"pass_pair: sense segment {sense_width:g} um at I_m = {spec.sense.current_ua:g} uA, "
        f"{sense_density:.1f} uA/um, {100 * (sense_density - ztc_density) / ztc_density:+.0f} % against that point")

    return PassPair(
        cell="pass_pair",
        model=kit.HV_PMOS,
        length_um=geometry.length_um,
        unit_width_um=geometry.unit_width_um,
        unit_fingers=geometry.unit_fingers,
        finger_width_um=finger_width,
        width_required_um=round(width, 3),
        width_equation_um=round(equation, 3),
        dropout_gm_id=round(gm_id, 4),
        dropout_density_ua_per_um=round(density * 1e6, 4),
        sense_units=sense,
        sense_unit_fingers=geometry.sense_unit_fingers,
        sense_unit_width_um=sense_unit_width,
        main_units=main,
        rows=rows,
        units_per_row=per_row,
        sense_current_ua=spec.sense.current_ua,
        sense_density_ua_per_um=round(sense_density, 3),
        ztc_vsg_v=round(ztc_vsg, 4),
        ztc_density_ua_per_um=round(ztc_density, 3),
    )
