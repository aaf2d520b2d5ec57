"""Sensor back end sizing: ring oscillator, counter, DONE latch and measurement control"""

from __future__ import annotations

from pathlib import Path

from .. import count_model, kit
from ..circuits import back as circuit
from ..circuits.front import SWITCH_L_UM
from ..spec import OdometerSpec
from . import ring


def point_key(name: str, vdd: float) -> str:
    return f"{name}_{vdd:g}"


def _copy_current(tables, corner: kit.Corner, vdd: float, bias: dict, width_um: float) -> float:
    """Current of the PMOS copy XRBP at the replica's RSGATE and RNB, from the tables, in A"""
    table = tables.get(kit.HV_PMOS, corner.process, corner.temp)
    density = table.lookup("ID_W", l=SWITCH_L_UM, vgs=vdd - bias["rsgate_v"], vds=vdd - bias["rnb_v"])
    return density * width_um


def _figure(figures, name: str, side: str, where: str):
    if not isinstance(figures, dict) or name not in figures:
        raise count_model.CountModelError(f"corner {where}: the {side} end gives no {name}")
    return figures[name]


def count_design(front_corners: dict, back_corners: dict, reasoning: list) -> count_model.Margins:
    """Margins and counts of the count model at every required point from the figures of both ends;
    a design that fails one is refused"""
    corners = {}
    for name, vdd in count_model.REQUIRED:
        key, where = point_key(name, vdd), f"{name} at {vdd:.1f} V"
        front, back = front_corners.get(key), back_corners.get(key)
        corners[name, vdd] = {
            **{figure: _figure(front, figure, "front", where) for figure in ("s_ps_per_mv", "sigma_ps", "t_thr_ps")},
            **{figure: _figure(back, figure, "back", where) for figure in ("t_first_ps", "t_ro_ps")},
            # the schematic has no wiring or strap difference between the two paths
            "systematic_ps": 0.0,
        }
    result = count_model.margins(corners)

    # one line a point, then the worst of each
    for point in result.corners.values():
        reasoning.append(
            f"count design: {point.corner}: fresh margin {point.fresh_ps:.0f} ps, aged margin {point.aged_ps:.0f} ps, "
            f"systematic margin {point.systematic_ps:.0f} ps (no systematic difference on the schematic), "
            f"count_40 {point.count_40}, count_80 {point.count_80}")
    worst = result.worst
    reasoning.append(
        "count design: worst " + ", ".join(
            f"{name} {worst[name].value:.0f}{' ps' if name in count_model.MARGINS else ''} at {worst[name].corner}"
            for name in (*count_model.MARGINS, *count_model.COUNTS)))
    count_model.check(result)
    return result


def size(spec: OdometerSpec, reasoning: list, tables, pass_pair, front_corners: dict,
         runs: Path = Path("build/characterise")) -> dict:
    back = spec.back
    if back.ring_stages % 2:
        raise ValueError(f"back.ring_stages must be even, so that the NAND and the stages invert an odd number of "
                         f"times and the ring oscillates; got {back.ring_stages}")

    # t_first and T_RO with the counter as load, at every corner and supply
    points = ring.characterise(spec, tables, pass_pair, runs)
    corners = {}
    for (name, vdd), figures in points.items():
        copy = _copy_current(tables, kit.CORNERS[name], vdd, figures, back.ring_starve_wp_um)
        corners[point_key(name, vdd)] = {"t_first_ps": round(figures["t_first_ps"], 1),
                                         "t_ro_ps": round(figures["t_ro_ps"], 1)}
        reasoning.append(
            f"back: {name} at {vdd:g} V: RSGATE rests at {figures['rsgate_v']:.3f} V, so the copy XRBP and each "
            f"starver carry about {copy * 1e6:.1f} uA (tables) and T_RO is {figures['t_ro_ps'] / 1000:.2f} ns "
            f"({figures['first_period_ps'] / 1000:.2f} ns and {figures['second_period_ps'] / 1000:.2f} ns over the first "
            f"two periods); t_first is {figures['t_first_ps']:.0f} ps, the unstarved NAND and CK inverter from RE; "
            f"the counter reached 4 after {figures['count_4_ps'] / 1000:.1f} ns")

    count_design(front_corners, corners, reasoning)
    return {"devices": circuit.devices(back), "corners": corners}
