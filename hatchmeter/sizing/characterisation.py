"""Front-end characterisation replica"""

from __future__ import annotations

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, netlist, ngspice
from .. import tables as tables_module
from ..circuits import front as circuit
from ..spec import OdometerSpec

# the count rows run at 3.0 V; the design must also hold at 3.3 V and 3.6 V
SUPPLIES = (3.0, 3.3, 3.6)

# characterisation: a short chain whose middle stages are timed
CHARACTERISE_STAGES = 8
PERTURB_V = 0.01


def _corner_lines(corner: kit.Corner) -> list[str]:
    models = kit.ngspice_models()
    return [f".lib {models / kit.MOS_HV_LIB} {kit.MOS_HV_SECTIONS[corner.process]}",
            f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
            f".temp {corner.temp:g}"]


# Cases of the characterisation: the nominal run, the aging shift of the chain's sense
# segment, the threshold of every chain NMOS or PMOS, the MIM loads of the falling or the
# rising stages, and the threshold of each device that switches on the timed edge between
# the chain's last stage and its VDD output.
SHIFTER_CASES = {
    "shifter_na": "XLNSA", "shifter_nb": "XLNSB", "shifter_pa": "XLPSA", "shifter_pb": "XLPSB",
    "shifter_cx": "XNCSX", "output_n": "XNOSB", "output_p": "XPOS",
}
CASES = ("nominal", "supply", "nmos", "pmos", "load_fall", "load_rise", *SHIFTER_CASES)
LOAD_STEP = 0.01


def _supply_network(front, side_name: str, pass_pair, shift: float, gate: str | None = None) -> list[str]:
    """A diode-connected sense segment into an ideal sink, with the shift in series with its gate,
    feeding the chain supply through the cell's own switches and decoupling capacitor"""
    drain = circuit.SENSE_DRAINS[side_name]
    gate = gate or f"{drain}_G"
    return [f"VSH{side_name} {gate} {drain} {shift:.6f}",
            f"XSEG{side_name} {drain} {gate} vdd vdd {kit.HV_PMOS} w={pass_pair.sense_width_um:g}u "
            f"l={pass_pair.length_um:g}u ng={pass_pair.sense_units}",
            f"ISINK{side_name} {drain} 0 {pass_pair.sense_current_ua * 1e-6:.6g}",
            *(netlist.device_line(device) for device in circuit.chain_supply(front, side_name, drain))]


def characterise_deck(spec: OdometerSpec, corner: kit.Corner, vdd: float, supply: float, case: str,
                      pass_pair=None) -> str:
    """Eight stages of chain S with its output, the XOR and the shrinker, drawn by the same code as
    the odometer cell; each chain supply is fed by a sense segment as in measurement, and case
    perturbs one group of devices"""
    front = spec.front
    if case not in CASES:
        raise ValueError(f"unknown characterisation case '{case}'")
    if pass_pair is None:
        raise ValueError("characterise_deck needs the pass pair, whose sense segment feeds the chain supply")
    last = f"CS{CHARACTERISE_STAGES}"
    stages = circuit.chain(front, "S", "IN", CHARACTERISE_STAGES)
    found = stages + circuit.chain_output(front, "S", last) + circuit.xor() + circuit.shrinker(front)

    # the devices whose gate moves by the perturbation, which raises their threshold
    if case in ("nmos", "pmos"):
        model = kit.HV_NMOS if case == "nmos" else kit.HV_PMOS
        moved = {device["name"] for device in stages if device["model"] == model and device["name"][:2] in ("XN", "XP")}
    else:
        moved = {SHIFTER_CASES[case]} if case in SHIFTER_CASES else set()
    # the MIM loads of the falling (odd) or the rising (even) stages, 1 % larger in area
    parity = {"load_fall": 1, "load_rise": 0}.get(case)

    lines = [f"* front-end stage at {corner.process} {corner.temp:g} C, VDD {vdd:g} V, chain supply {supply:.4f} V, {case}",
             *_corner_lines(corner),
             f"vvdd vdd 0 {vdd:g}",
             "vvss vss 0 0",
             f"vin in 0 pwl(0 0 1n 0 1.05n {vdd:g})",
             # after START and in measurement: the resets and the shifters' clears are off, and
             # chain R has not arrived, so its outputs rest low and high
             "vstartb startb 0 0", "vmeasb measb 0 0", "vor or 0 0", f"vorb orb 0 {vdd:g}",
             *_supply_network(front, "S", pass_pair, PERTURB_V if case == "supply" else 0.0),
             *_supply_network(front, "R", pass_pair, 0.0),
             f".nodeset v(sdrain)={supply:.4f} v(css)={supply:.4f} v(rsdrain)={supply:.4f} v(csr)={supply:.4f}"]
    for device in found:
        device = dict(device, nodes=list(device["nodes"]))
        if device["name"] in moved:
            gate = f"g_{device['name'].lower()}"
            offset = PERTURB_V if device["model"] == kit.HV_PMOS else -PERTURB_V
            lines.append(f"v{gate} {gate} {device['nodes'][1]} {offset:g}")
            device["nodes"][1] = gate
        if parity is not None and device["name"].startswith("XCLS") and int(device["name"][4:]) % 2 == parity:
            side = round(device["w"] * math.sqrt(1 + LOAD_STEP), 4)
            device.update(w=side, l=side)
        lines.append(netlist.device_line(device))

    # time the middle stages (CS4 and CS6 rising, CS5 falling) at half the chain supply, the
    # way from the last stage to the VDD output, and the shrinker from the XOR to its shifter
    half = supply / 2
    # A large shunt on every node keeps the first operating point of the chain from going singular.
    lines += [".option rshunt=1e12", ".control",
              f"stop when v(pulse) > {0.9 * vdd:g}",
              "tran 10p 100n",
              f"meas tran t4 when v(cs4)={half:.6f} rise=1",
              f"meas tran t5 when v(cs5)={half:.6f} fall=1",
              f"meas tran t6 when v(cs6)={half:.6f} rise=1",
              f"meas tran t8 when v({last.lower()})={half:.6f} rise=1",
              f"meas tran tout when v(os)={vdd / 2:g} rise=1",
              f"meas tran txor when v(xor)={vdd / 2:g} rise=1",
              f"meas tran tld when v(ld)={vdd / 2:g} rise=1",
              "meas tran cs_rest find v(css) at=0.9n",
              "meas tran cs_min min v(css) from=1n to=t8",
              "let fall_ps = (t5 - t4) * 1e12", "let rise_ps = (t6 - t5) * 1e12",
              "let shifter_ps = (tout - t8) * 1e12", "let shrink_ps = (tld - txor) * 1e12",
              "let sag_mv = (cs_rest - cs_min) * 1e3", "let supply_v = cs_rest",
              "echo fall_ps = $&fall_ps", "echo rise_ps = $&rise_ps", "echo shifter_ps = $&shifter_ps",
              "echo shrink_ps = $&shrink_ps", "echo sag_mv = $&sag_mv", "echo supply_v = $&supply_v",
              ".endc", ".end", ""]
    return "\n".join(lines)


def chain_supply(tables, corner: kit.Corner, vdd: float, pass_pair) -> tuple[float, float]:
    """Sense drain and gm/ID of a diode-connected sense segment at I_m, from the tables"""
    table = tables.get(kit.HV_PMOS, corner.process, corner.temp)
    density = pass_pair.sense_current_ua * 1e-6 / pass_pair.sense_width_um
    vsg = table.vgs_for_density(density, l=pass_pair.length_um)
    return vdd - vsg, table.lookup("GM_ID", l=pass_pair.length_um, vgs=vsg, vds=vsg)


FIGURES = ("fall_ps", "rise_ps", "shifter_ps", "shrink_ps", "sag_mv", "supply_v")


def _figures(figures: dict, folder: Path, names=FIGURES) -> dict:
    """The figures of one characterisation run, all of them or an error"""
    missing = [name for name in names if name not in figures]
    if missing:
        raise ngspice.NgspiceError(f"ngspice printed no {', '.join(missing)} in {folder}")
    return figures


def run_or_read(deck: str, folder: Path, names=FIGURES) -> dict:
    """Every figure of a deck; a folder that holds this very deck and its figures is read back"""
    try:
        if (folder / "deck.sp").read_text() == deck:
            return _figures(ngspice.parse((folder / "ngspice.out").read_text(), 0, folder), folder, names)
    except (OSError, ngspice.NgspiceError):
        pass
    return _figures(ngspice.run(deck, folder), folder, names)


def pool_size(jobs: int | None) -> int:
    return jobs or len(os.sched_getaffinity(0))


def characterise(spec: OdometerSpec, tables, pass_pair, runs: Path, jobs: int | None = None) -> dict:
    """Stage delays, their sensitivities, the shifter and the shrinker at every corner and supply"""
    points = {}
    for name, corner in kit.CORNERS.items():
        for vdd in SUPPLIES:
            supply, gm_id = chain_supply(tables, corner, vdd, pass_pair)
            points[name, vdd] = {"chain_supply": supply, "gm_id": gm_id}
    cases = [(key, case) for key in points for case in CASES]

    # A run whose deck is unchanged, models included, is read back rather than run again.
    models = f"* models {tables_module.model_hash()}"

    def one(item):
        (name, vdd), case = item
        deck = models + "\n" + characterise_deck(spec, kit.CORNERS[name], vdd, points[name, vdd]["chain_supply"], case, pass_pair)
        return item, run_or_read(deck, Path(runs) / f"{name}_{vdd:g}_{case}")

    with ThreadPoolExecutor(max_workers=pool_size(jobs)) as pool:
        for (key, case), figures in pool.map(one, cases):
            points[key][case] = figures
    return points
