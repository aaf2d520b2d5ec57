"""Ring and counter replica"""

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, netlist
from .. import tables as tables_module
from ..circuits import back as circuit
from ..spec import OdometerSpec
from .characterisation import SUPPLIES, _corner_lines, _supply_network, chain_supply, pool_size, run_or_read

# stimulus, in ns: the counter is cleared, then the shrunk pulse enables the ring
CLEAR_END_NS = 1.0
PULSE_AT_NS = 2.0
EDGE_NS = 0.1
LIMIT_NS = 1000.0

# A step of at most 20 ps moves t_first by 0.4 % and T_RO by 0.01 % against 5 ps (tt, 3.0 V),
# at half the CPU.
STEP_PS = 20

PRINTED = ("t_first_ps", "t_ro_ps", "first_period_ps", "second_period_ps", "count_4_ps")
FIGURES = (*PRINTED, "rsgate_v", "rnb_v")


def ring_deck(spec: OdometerSpec, corner: kit.Corner, vdd: float, supply: float, pass_pair=None) -> str:
    """The ring, its enable and the whole counter, drawn by the same code as the odometer cell, with the
    ring biased from a diode-connected reference sense segment as in measurement"""
    if pass_pair is None:
        raise ValueError("ring_deck needs the pass pair, whose reference sense segment biases the ring")
    found = circuit.ring_enable() + circuit.ring(spec.back) + circuit.counter()
    half = vdd / 2
    rest = PULSE_AT_NS - EDGE_NS
    lines = [f"* ring and counter at {corner.process} {corner.temp:g} C, VDD {vdd:g} V, reference drain {supply:.4f} V",
             *_corner_lines(corner),
             f"vvdd vdd 0 {vdd:g}",
             "vvss vss 0 0",
             # after START and in measurement, with DONE not set
             f"vstart start 0 {vdd:g}", f"vdoneb doneb 0 {vdd:g}", "vmeasb measb 0 0",
             # The counter is cleared at the operating point and released before the pulse, as START
             # releases it in the cell; with CLR low from the start its latches would have no defined state.
             f"vclr clr 0 pwl(0 {vdd:g} {CLEAR_END_NS:g}n {vdd:g} {CLEAR_END_NS + EDGE_NS:g}n 0)",
             f"vpulse pulse 0 pwl(0 0 {PULSE_AT_NS:g}n 0 {PULSE_AT_NS + EDGE_NS:g}n {vdd:g})",
             *_supply_network(spec.front, "R", pass_pair, 0.0, gate="RSGATE"),
             f".nodeset v(rsdrain)={supply:.4f} v(csr)={supply:.4f}",
             # A large shunt on every node lets the operating point of a heavily starved ring converge at ss_cold.
             ".option rshunt=1e12",
             *(netlist.device_line(device) for device in found)]

    # t_first from RE to the first rising edge of CK, T_RO over its next two periods; the run
    # stops once the counter has reached 4
    lines += [".control",
              f"stop when v(q2) > {0.9 * vdd:g}",
              f"tran {STEP_PS}p {LIMIT_NS:g}n",
              f"meas tran t_re when v(re)={half:g} rise=1",
              *(f"meas tran t_ck{edge} when v(ck)={half:g} rise={edge}" for edge in (1, 2, 3)),
              f"meas tran t_q2 when v(q2)={half:g} rise=1",
              f"meas tran rsgate_v find v(rsgate) at={rest:g}n",
              f"meas tran rnb_v find v(rnb) at={rest:g}n",
              "let t_first_ps = (t_ck1 - t_re) * 1e12",
              "let t_ro_ps = (t_ck3 - t_ck1) / 2 * 1e12",
              "let first_period_ps = (t_ck2 - t_ck1) * 1e12",
              "let second_period_ps = (t_ck3 - t_ck2) * 1e12",
              "let count_4_ps = (t_q2 - t_re) * 1e12",
              *(f"echo {name} = $&{name}" for name in PRINTED),
              ".endc", ".end", ""]
    return "\n".join(lines)


def characterise(spec: OdometerSpec, tables, pass_pair, runs: Path, jobs: int | None = None) -> dict:
    """t_first, T_RO and the ring's bias at every corner and supply"""
    models = f"* models {tables_module.model_hash()}"
    points = [(name, vdd) for name in kit.CORNERS for vdd in SUPPLIES]

    def one(point):
        name, vdd = point
        corner = kit.CORNERS[name]
        supply, _ = chain_supply(tables, corner, vdd, pass_pair)
        deck = models + "\n" + ring_deck(spec, corner, vdd, supply, pass_pair)
        return point, run_or_read(deck, Path(runs) / f"ring_{name}_{vdd:g}", FIGURES)

    with ThreadPoolExecutor(max_workers=pool_size(jobs)) as pool:
        return dict(pool.map(one, points))
