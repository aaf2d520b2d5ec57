# hatchmeter

hatchmeter sizes the odometer, a 3.3 V to 1.2 V LDO on IHP SG13G2 thick-oxide devices that also tells a fresh die from a used one, and writes its SPICE, GDS and LEF views from a typed specification. The regulating pass device has an identical idle twin. When EN is asserted, a sense segment of each is biased alone at the same current, and the aged one settles lower. The two drains supply two delay chains, and a counter reads out the difference in their arrival as a 4-bit count.

Today the tool builds the cell `pass_pair` in layout, with both pass devices, their interleaved sense segments, tap strips and a guard ring with room for the delay chains, and the schematic of the top cell `odometer`: the regulation loop, the sensor front end, the back end that counts and ends the measurement on chip, and the measurement control (power good, power-on reset, regulation window and settling timer) with its mode-change sequences. VOUT may carry up to 100 pF of load capacitance of the product's own. Every row of the specification is met on the schematic. Still open, each under its key in `signoff/pending`:

| Key in `signoff/pending` | What is open |
|---|---|
| `build:cell:odometer`, and each `odometer:spec` and `build:spec` row | the layout of the top cell, so every row is held on the schematic only, and the area row |
| `build:budget:ci`, `build:budget:sequences` | CI's CPU over its 100 core-minutes, and the sequences' over their 10 |
| `build:check:guard_ring_chains` | the guard ring around the chains and the top cell |
| `odometer:faults:pair_halved`, `build:test:sigma_ff_hot` | a fault that survives a sound design, and size()'s sigma at ff_hot, both listed misses |
| `build:tool:drc_m3e`, `build:goal:tables_vs_per_length` | a rule that signoff's deck did not report, and an unmet speed goal of the tables |
| `build:next:*` | the items of the next release |

## On a fresh machine

You build every view of the default specification with

```
make odometer
```

and run the tests with

```
make test
```

Both create a Python environment in `build/venv` on first use and install the package and pytest into it. The views are written to `build/odometer`. The small ones (`design.json`, the netlist and the LEF) are also committed in `views/`, and signoff's rebuilt check holds them equal to the ones built. After you change the spec or the generator, run `make refresh-views` and commit the result.

## Tools you need

| Tool | Used for |
|---|---|
| Python 3.11 | hatchmeter itself (tomllib, dataclasses) |
| ngspice with the kit's OSDI models | the sizing cross-check and, later, every bench |
| KLayout | the layout, drawn with klayout.db and the kit's SG13_dev PCells through `klayout -zz -r` |
| IHP SG13G2 under `$PDK_ROOT` | device models, PCells and rule decks |
| `signoff`, with Magic and Netgen | the project's sign-off: DRC, LVS, extraction, LEF and the specification |

`signoff run signoff/odometer.toml` judges the built views against the locked specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of the project today.

## Commands

| Command | What it does |
|---|---|
| `hatchmeter tables --devices sg13_hv_nmos,sg13_hv_pmos` | Sweeps each device in ngspice into gm/ID tables under `build/tables`, at every corner and temperature, and keeps current tables |
| `hatchmeter size SPEC --out DIR` | Sizes the blocks, prints the reasoning for every device and writes `DIR/design.json` |
| `hatchmeter emit DIR --views spice,gds,lef` | Writes the schematic netlist, the layout and the LEF abstract from `DIR/design.json` |
| `hatchmeter check-ring GDS --cell NAME` | Proves that the guard ring of cell NAME is one closed loop of p+ tap, contacts and Metal1 around its MOS gates, and exits 1 if not |
| `make guard-ring` | Runs `hatchmeter check-ring` on the built `build/odometer/pass_pair.gds` |
| `make bench-tables` | Times the gm/ID table sweep against one ngspice process for each length and for each sweep point, and writes `doc/benchmarks.rst` |
| `make signoff` | Builds the views and runs `signoff run signoff/odometer.toml` |
| `make lock` | Copies the locked limits from `../shared/lock` after they change; CI never runs it |

From Python you write `spec = OdometerSpec.load(path)`, `design = size(spec)` and `design.write(out)`.

## Source layout

The device list of each block is kept apart from its sizing, so that the netlist and, later, the layout read the same lists.

| Module | Contains |
|---|---|
| `hatchmeter/devices.py` | The device constructors that every block uses: MOS, rppd, MIM and inverter, and the conversion between the side of a MIM and its capacitance |
| `hatchmeter/circuits/` | The device list of each block (`ldo.py`, `front.py`) as a function of its sizes, in the order of the netlist |
| `hatchmeter/sizing/` | The sizing of each block and its reasoning. `characterisation.py` holds the front end's replica decks and their runner |

## Specification

`specs/odometer_3v3.toml` holds the supply and load ranges, VOUT, VREF, IBIAS, the sense current, the pass-pair geometry and the kit. A missing or unknown key, a wrong type, a value out of range or an unknown kit stops the tool with a message that names the key and what is allowed.

| Table | Keys |
|---|---|
| `[supply]` | `vdd_min`, `vdd_max` (V) |
| `[output_load]` | `iload_min_ma`, `iload_max_ma`, `cload_max_pf` (the largest load capacitance on VOUT) |
| `[regulator]` | `vout`, `vref`, `dropout_v` (V), `ibias_ua` |
| `[sense]` | `current_ua`, the sense current I_m of one segment |
| `[pass_pair]` | `unit_width_um`, `unit_fingers`, `length_um`, `sense_units`, `sense_unit_fingers` (fingers of one sense unit, of the main unit's finger width), `dropout_margin` |
| `[ldo]` | `tail_ratio`, `pair_gm_id`, `pair_length_um`, `mirror_gm_id`, `mirror_length_um`, `ugf_mhz` (beta gm1 / (2 pi Cc) of the whole Miller capacitance), `miller_direct_share` (the share of it straight from GATE to VOUT), `zero_mhz` (the zero of the rest with its resistor), `cout_pf`, `min_load_ua_per_pf`, `divider_current_ua` |
| `[control]` | `good_trip_v`, `good_unit_kohm` and `good_tail_ua` of the power good, `regulation_share` (the regulation window's widest edge as a share of VREF), `comparator_tail_ua`, `timer_ua`, `timer_ns` (the timer's aimed delay at 3.0 V), `timer_margin` (the least ratio of TIMER's delay from EN to the chain supplies' settling) |
| `[floorplan]` | `chain_height_um`, the room kept inside the guard ring for the delay chains |

The limits that the block is signed off against are the locked `signoff/odometer.limits.toml`, an exact copy of the lock.

## gm/ID tables

Every device that `size()` sizes is taken from gm/ID tables of the kit's thick-oxide devices, in the manner of the gm/ID starter kit. `hatchmeter tables --devices sg13_hv_nmos,sg13_hv_pmos` sweeps each device in ngspice at tt, ss and ff (the sections of `cornerMOShv.lib`) and at -40, 27 and 125 C. One ngspice process loads the models once for each device, corner and temperature and sweeps, at W = 5 um with one finger:

| Axis | Grid |
|---|---|
| VGS | 0 V to 3.6 V in 25 mV |
| VDS | 50 mV to 3.6 V in 50 mV |
| VSB | 0, 0.4, 0.8 and 1.2 V |
| L | sg13_hv_nmos 0.45 um to 10 um, sg13_hv_pmos 0.4 um to 10 um, 13 and 14 lengths |

The voltages are magnitudes for both polarities. Each point holds ID, gm, gds, gmb, Vth, Cgg, Cgs and Cgd, and fT follows from gm and Cgg. The runs go in parallel, one process each, up to `--jobs` (the number of cores by default), each in its own folder under `build/tables/runs` with one ngspice thread. A table is a file `build/tables/DEVICE_CORNER_TEMP.npz` whose header names the kit's version, the model file and a hash of the model files and of the PSP model, so that a stale table is found and rebuilt. `make tables` builds every missing or stale one, and `hatchmeter size` builds those it needs.

From Python you look up a quantity or a ratio at a bias and length, and the bias for a gm/ID:

```
from hatchmeter.tables import TableSet
table = TableSet().get("sg13_hv_pmos", "ss", -40)
table.lookup("ID_W", l=0.45, vgs=1.114, vds=0.3)
table.lookup("GM_GDS", l=1.0, vds=1.0, gm_id=12)
```

The names are ID, GM, GDS, GMB, VTH, CGG, CGS, CGD and the ratios GM_ID, ID_W (A/um), GM_GDS, GM_CGG, FT, GDS_ID, GMB_GM and CGG_W. Every axis is interpolated, the positive quantities in log. A point outside the grid fails with a message that names the axis and its range, and nothing is extrapolated. doc/benchmarks.rst compares the sweep with one ngspice process for each length and for each point.

## Pass-pair sizing

The pass device is sized for dropout at ss and -40 C. At 5 mA the output may fall to 1.164 V with 0.3 V across the device, so VDD is 1.464 V, and the error amplifier pulls the gate down to about 0.35 V. The device must carry the load current times `dropout_margin` in triode there, and its width is that current over ID/W from the ss, -40 C table of sg13_hv_pmos at L = 0.45 um. For the default design the table gives 5.539 uA/um and a gm/ID of 4.71 /V, so W = 1,128 um (`hatchmeter size` at commit 68ea4e6).

The square-law triode equation stays as a cross-check, and `size()` prints its difference from the table:

W = I L / (k' ((Vsg - |Vth|) Vsd - Vsd^2 / 2))

k' and |Vth| of sg13_hv_pmos at ss and -40 C were fitted to two ngspice operating points, and the equation agrees with the table within 0.1 %. The test `tests/test_sizing.py::test_width_against_ngspice` simulates the sized width at the dropout point and holds its current within 15 % of the design current.

`size()` also finds the zero-temperature-coefficient point of a diode-connected sense unit at tt, where its current is the same at -40 C and 125 C. The tables put it at a Vsg of 1.322 V and 18.6 uA/um at 27 C (`hatchmeter size` at commit 68ea4e6), and the sense current of 1.44 mA over 80 um is 18.0 uA/um. `tests/test_sizing.py::test_zero_tc_point_against_ngspice` holds the two currents at that bias within 1 % of each other in a direct simulation.

## Pass-pair layout

The cell is drawn from one floorplan, `hatchmeter/layout/floorplan.py`, which reads every size from `design.json`. The KLayout script places the kit's pmosHV PCells where the floorplan says and checks each one's active area against it, and `hatchmeter/lef.py` writes the LEF from the same floorplan. The floorplan refuses a design it cannot draw, such as a finger width off the 10 nm grid, a model other than sg13_hv_pmos or fewer than three rows of the main part, where the Metal4 VDD straps would cross the sense exits.

Design rules, connectivity and the LEF are judged by `signoff run` alone, and the tests of the project do not repeat them. While you change the layout, run `signoff run signoff/odometer.toml --only drc,lvs,lef` for an early answer.

The stressed device is on the left and the reference device is its mirror image on the right, each drawn as one PCell a row. n+ tap strips run between the rows on VDD, so that rule LU.a holds. The 32 sense units (16 a side, each one 5 um finger) sit in one row at the centre in an interleaved common-centroid order, S R S R S R S R R S R S R S R S R S R S R S R S S R S R S R S R for the default design. The reference segment and its wiring are the stressed ones turned by 180 degrees. Their sources take VDDS, a strap from a pin of its own that meets VDD nowhere in the cell. One p+ guard ring on VSS, a closed loop of tap, contacts and Metal1, surrounds both devices and keeps an empty area of `chain_height_um` below them for the two delay chains.

| Port | Layer and edge | Function |
|---|---|---|
| VDD | Metal3, top (two pins) | Sources of both main parts, and the well |
| VDDS | Metal3, top | Sources of both sense segments |
| VOUT | Metal3, top | Drain of the stressed main part |
| RDRAIN | Metal3, top | Drain of the reference main part |
| GATE, RGATE | Metal2, left and right | Gates of the main parts |
| SGATE, SDRAIN | Metal4, left | Gate and drain of the stressed sense segment |
| RSGATE, RSDRAIN | Metal4, right | Gate and drain of the reference sense segment |
| VSS | Metal1, the whole ring | Guard ring |

You check the guard ring with `make guard-ring` after `make odometer`, or with `hatchmeter check-ring GDS --cell NAME` on any GDS. The check is a KLayout script (`hatchmeter/checks/guard_ring.py`) that reads the cell flattened through its PCells and judges topology only, not widths or spacings, which signoff's DRC judges. It passes when the p+ tap (Activ and pSD outside NWell) forms a closed loop whose hole holds every MOS gate (GatPoly over Activ), when the Metal1 on that tap forms a closed loop too, and when contacts join the two all around the loop with no gap over 1 um between neighbours. Only cuts of the kit's contact size (0.16 x 0.16 um) count as contacts. Any other Cont piece on the ring, such as a sliver left by a cut, is reported by its place and left out, because the kit's DRC deck files a non-square cut as a contact bar and would not flag it. The gap is measured edge to edge, so across a corner it is the distance between the nearest corners of the two contacts. The ring is contacted at the 360 nm minimum pitch, so the limit allows one or two missing contacts but not three in a row (1.28 um, or 1.06 um across a corner) or a side without contacts. A ring that is cut on any layer fails with a message that names the layer, such as `guard ring is open on Metal1`. A missing or unreadable GDS, a missing cell and a cell without MOS gates fail with their own messages. CI runs the check after it builds the views, and the fault `ring_segment` in `signoff/odometer.toml` drops one side of the ring to show that the check catches it.

`studies/ring_draw.py` scores the check outside CI. It cuts copies of the built `pass_pair.gds` across the ring at random places, on Activ, Metal1 or Cont, 5 nm to 2 um wide, judges each cut from the floorplan alone (a cut through Activ or Metal1 opens the ring, and a Cont cut opens it where the whole contacts left have a gap over 1 um), and compares that with `hatchmeter check-ring`. With seed 20261223 and 60 cuts (`build/venv/bin/python studies/ring_draw.py --cuts 60` at commit e6f2bbe) the check caught all 41 cuts that open the ring and passed the 19 that leave it whole. `tests/test_ring_draw.py` holds the study's own judgement to a Cont cut just inside and just past a third contact, to a gap where its loop order wraps, and to an unknown layer or a garbled box. Only two of the 41 were Cont cuts, so the tests in `tests/test_guard_ring.py` carry the contact cases, together with a square cut 5 nm smaller or larger than the kit's contact, which is not counted: a cut that leaves slivers or clipped pieces of contacts, on a side and at two corners, and gaps just inside and just past 1 um along a side and across a corner.

## Sense pair

The count of a fresh die depends on how well the two sense segments match. `benches/sense.sp` diode-connects both segments of `pass_pair`, sinks I_m from each through an ideal bench source and prints both drain voltages and their difference `dv_mv`. The row `sense_sigma` holds the sigma of `dv_mv` over 30 mismatch samples at tt to at most 2 mV (design review R12), and the stretch row `sense_drain` prints the stressed drain at every corner. The sense current sits at 18 uA/um, near the zero-temperature-coefficient density of the HV PMOS, so it grows with the segment width. The kit draws its length mismatch once per device instance, so the segment is split into many separate units. doc/sense_pair.rst gives the attempts and their figures.

You can run the bench alone with `signoff sim signoff/odometer.toml sense`.

signoff extracts pass_pair with wire resistance (`parasitics = "rc"`), because the 5 mA buses and the sense straps must show their drop.

## Aging source

Aging is a stated model that lives in the benches, never in the block. `hatchmeter/aging.py` copies a netlist that holds `pass_pair` and puts a DC source in series with the gate of every finger of the stressed pass device. The source raises the gate inside the device above its net by the shift, so the source-gate voltage of the PMOS falls by the same amount, as a threshold shift would make it. You can age the schematic `pass_pair.spice`, that file followed by `odometer.spice`, or the flat netlist that `signoff extract signoff/odometer.toml pass_pair` writes to `build/extracted/pass_pair.spice`. The extracted netlist is made in the run and never committed.

You make an aged copy with

```
python -m hatchmeter.aging build/extracted/pass_pair.spice build/odometer/design.json 0.04 --out build/aged/pass_pair.spice
```

which prints how many devices and fingers it moved. You then pass the copy to `hatchmeter.benches.run` as its netlists. The fingers are looked for inside the `pass_pair` subcircuit by model, by the finger width and length of `design.json` and by their nets, or the extracted pieces of those nets (such as `GATE__label4xt0`).

| Part | Drain | Gate | Source |
|---|---|---|---|
| Main part | VOUT | GATE | VDD |
| Sense segment | SDRAIN | SGATE | VDDS |

Drain and source may be written either way around, as Magic writes them. The schematic gets one source for each device line (4 rows and 16 sense units), and the extracted netlist, where every finger is a device of its own, one for each of its 232 fingers. The command exits 1 with a message, and writes nothing, in these cases:

- no finger of the stressed device is found
- a device on a stressed net is also on a reference net (RGATE, RDRAIN, RSGATE, RSDRAIN), or its other terminals or its finger size do not fit the stressed device
- the fingers of the main part or of the sense segment differ in number from `design.json` (rows x units_per_row x unit_fingers, and sense_units x sense_unit_fingers)
- `design.json` is missing or garbled, or the netlist is aged already

`tests/test_aging.py` runs the sense bench at tt with and without a 40 mV shift, on the schematic and on the extracted netlist. The stressed sense drain must fall by 36 mV to 44 mV and the reference drain must stay within 0.5 mV, so a source of the wrong sign would show. Both netlists give 39.5 mV and no change on the reference side. The drain falls slightly less than the shift because the lower drain also gives the diode-connected segment a larger source-drain voltage.

## LDO core

The cell `odometer` holds the regulation loop around `pass_pair`. `hatchmeter/sizing/ldo.py` sizes every device from the gm/ID tables and the `[ldo]` table of the specification, and prints its reasoning. `hatchmeter/circuits/ldo.py` draws the devices from those sizes.

| Block | Devices | How it is sized |
|---|---|---|
| Bias | diode XMB0 at IBIAS, tail XMT1 to XMT3 | One unit at gm/ID 10 /V and L = 1 um, the tail `tail_ratio` equal units (6 uA) |
| Bias decoupling | XCIB | An NMOS of W/L = 40/20 um with its gate on IBIAS. The kit's MIM puts 55 mohm in series with its plates, and on the pin's high-impedance node that made count runs stop with 'timestep too small' at the entry into measurement |
| Input pair | XM1 (FB, on the mirror's diode side), XM2 (VREF) | `pair_gm_id` at half the tail, L = `pair_length_um`, two fingers |
| Mirror load | XM3, XM4 | `mirror_gm_id` at half the tail, L = `mirror_length_um` |
| Miller network | XCC, one cap_cmim from GATE to VOUT; XCZ, one cap_cmim from GATE to CZ, and XRZ, rppd from CZ to VOUT | The whole capacitance Cc = beta gm1 / (2 pi `ugf_mhz`), gm1 at tt. `miller_direct_share` of it is XCC, the rest XCZ, and XRZ of W = 1 um puts the zero 1 / (2 pi Rz Cz) at `zero_mhz`. The series branch's left-half-plane zero holds the phase margin with the largest load capacitance on VOUT, where the output pole falls to about 1 MHz at no load; XCC keeps the loop gain falling above the zero at full load, where a zero resistor alone leaves a floor of beta gm1 Rz (doc/load_capacitance.rst) |
| Output capacitor | XCO1 to XCO5, cap_cmim of 75 um x 75 um | As many of the largest devices that rule MIM.g allows (5,625 um2) as make up `cout_pf` |
| Divider | XR1 above FB, XR2A to XR2C below | Four equal rppd units, R1/R2 = 1/3, `divider_current_ua` at 1.2 V |
| Minimum load | XML1 to XML22 | Bias units that sink, with the divider, `min_load_ua_per_pf` for each pF of output capacitance (design review R15) |
| Gate pull-up | XMPU, with XMNX, XMPW, XMPI and XMNI | Holds the pass gate at VDD until a bias unit sees IBIAS (design review R8) |

The cell's ports, as the regulator sees them:

| Port | Function |
|---|---|
| VDD, VSS | Supply, 3.0 V to 3.6 V, and ground. The start-up figures hold for VDD ramped from 0 V in 10 us or more; a faster ramp drives VOUT well above 1.32 V |
| VOUT | Output, 1.2 V, 0 mA to `iload_max_ma` (5 mA), with at most `cload_max_pf` (100 pF) of load capacitance of the product's own beside the 42 pF inside the cell; the rows with "cload" in their names hold the loop there. The load may change by 5 mA in 1 us at the fastest; a faster step takes VOUT far outside 1.2 V +- 3 % |
| SENSE | The divider's top, joined to VOUT at the load |
| VREF | 0.9 V reference |
| IBIAS | 2 uA pushed into the cell |
| EN | Starts a measurement while high |
| COUNT[3:0] | The count |

Outside a measurement the measurement switches of the front end join the stressed sense segment of `pass_pair` to the main part, so that it carries its share of the load. The reference main part is held off with gate, source and drain on VDD, and its sense segment with gate and drain on VDD. The measurement itself is described under Sensor front end and Sensor back end.

`size()` predicts the loop at no load, where the pass device carries only the minimum load and the phase margin is lowest, and at full load, each at tt 27 C and ff 125 C, with no load capacitance and with `cload_max_pf`. The loop gain comes from a nodal analysis of the gate and output nodes: beta gm1 into the gate, gm2 from the gate into VOUT, the gate capacitance Cg with the source overlap to ground, the output capacitance Co of the cell and the load, and between the two the Miller network (XCC with the pass device's drain overlap, and XCZ in series with XRZ). The mirror adds its pole-zero pair, and the FB node a pole of the divider's Thevenin resistance (45 kohm) against the feedback gate and the body capacitance of the two divider units at FB (kit ca and cp of rppd). gm1, gm2, Cg and the mirror come from the tables. The tables' Cgg leaves out the gate overlaps, so `size()` adds eps_ox lov / toxovo of the kit's model card, 0.172 fF/um a side for the PMOS (an ngspice AC run of one 5 um finger at tt, 27 C and Vsg 0.547 V, made on 2026-12-24 outside CI, gave 5.55 fF at the gate against 3.84 fF of Cgg). It prints the output pole gm2 Cc / (Cg Co + Cc (Cg + Co)) and the phase margin at each point, and refuses a design whose least predicted phase margin is below 50 degrees. It also predicts the sigma of the output offset from the kit's mismatch coefficients (threshold and current factor over the square root of the area, 3 nm of drawn length and width, and 1.5 % um of rppd sheet resistance). `tests/test_ldo_benches.py` holds the predicted unity-gain frequency within 15 % and the phase margin within 5 degrees of the stb bench at tt, 3.3 V and no load, with no load capacitance and with `cload_max_pf`, and the predicted offset sigma within 35 % of the sigma of 30 mismatch samples of the dc bench.

## Regulator benches

The regulator is judged by six plain ngspice decks in `benches/`. Each one instantiates `odometer` with VREF at 0.9 V, 2 uA pushed into IBIAS from ground, EN on VSS and a 1 Meg resistor from each COUNT pin to VSS. VOUT and SENSE are joined in the bench, at the load. stb, ac, steps and startup put a capacitor of {cload} from VOUT to ground, a bench element beside the cell's own output capacitor; it is 0 unless a row sets it.

| Bench | Prints | Method |
|---|---|---|
| dc | vout, iq_ua | Operating point at {vdd} and {iload}. iq_ua is the supply current less the load current: the VDD current alone, without the 2 uA pushed into IBIAS |
| dropout | dropout_v | The regulated output is taken at {vdd} with 5 mA, then VDD is swept down in 5 mV steps. dropout_v is VDD - VOUT where VOUT has fallen to 97 % of that value |
| ac | psrr_10k_db | Unit AC on VDD, VOUT read at 10 kHz |
| stb | pm_deg, ugf_hz, gain_db | Middlebrook's double injection by a voltage and a current probe where VOUT meets SENSE, in two AC runs. gain_db is the loop gain at 10 Hz |
| startup | vout_end, vout_peak_v, settle_us, vout_peak_good_v | VDD ramps from 0 V in 10 us, IBIAS comes on at once or {ibias_delay_us} us after the ramp, and the run lasts 45 us with a step of at most 25 ns. The load is a resistor that draws {iload} at 1.2 V. settle_us is the last time VOUT was outside 1.2 V plus or minus 3 %, and vout_peak_good_v the highest VOUT once VDD has passed 2.7 V |
| steps | load_undershoot_mv, line_deviation_mv | Two copies of the regulator in one 12 us transient. One takes a 0 to 5 mA load step at {vdd}, the other a 3.0 V to 3.6 V supply step at {iload}, each in 1 us |

Rows of our own hold the loop with `cload_max_pf`, 100 pF, on VOUT at tt, ss_cold and ff_hot: phase_margin_cload (at least 50 degrees) and psrr_cload (at least 40 dB at 10 kHz) at 0 mA and 5 mA and at VDD 3.0 V and 3.6 V, startup_vout_cload (within 3 % of 1.2 V) and startup_peak_good_cload (at most 1.32 V) at 0 mA and 5 mA with IBIAS on at once, and the stretch rows load_step_cload and line_step_cload, which print the step figures there. The locked rows run with no load capacitance.

The stb bench takes its operating points at ngspice's default tolerance. At each of the 24 points of phase_margin and phase_margin_cload the phase margin is within 0.023 degrees of the one with reltol 1e-6 in the deck, and the worst is the same 55.059 degrees (signoff sim at 013e408, doc/load_capacitance.rst), so the deck sets no tolerance of its own.

The row startup_peak_good, one of our own, holds vout_peak_good_v to at most 1.32 V (10 % over the output) with IBIAS on at once or 20 us after the ramp. The fault pull_up_removed leaves the gate pull-up XMPU out and must fail it (design review R8).

Every figure is taken by `meas` or `let` in the run, so a measure that finds nothing voids the run. You run a bench on the schematic with `signoff sim signoff/odometer.toml stb --schematic`, and you add `--corner tt` or `--at iload=0.005` while you design.

From Python, `hatchmeter.benches.run(deck, corner, at)` prepares a deck the way signoff does and runs it in a folder of its own under `build/benches`. It adds the corner's models from `cornerMOShv.lib`, `cornerRES.lib` and `cornerCAP.lib`, the temperature, the schematic netlists from `build/odometer` and `.param` lines for vdd and the point, and it returns the figures. A missing deck or netlist, an unknown corner, a deck that prints no figure, a failed measure and any ngspice error raise an exception.

`tests/test_ldo_benches.py` checks two benches against a second method at tt, 3.3 V and no load. The phase margin of the probe must agree within 3 degrees with no load capacitance, and within 2 degrees with `cload_max_pf` on VOUT (`tests/cases/decks/stb_lc.sp` takes {cload} too), and its unity-gain frequency within 10 %, with a loop broken at DC by a 1 GH inductor from VOUT to SENSE and driven through a 1 F capacitor into SENSE. Near the crossover the current injection changes the probe's result by well under a degree, so the phase margin alone would not show Ti taken with the wrong sign. The test therefore also holds gain_db within 1 dB of the LC break's gain scaled by the divider's loading, zb / (zout + zb), where the divider's input impedance zb and the output impedance zout at VOUT come from the same deck. psrr_10k_db must agree within 1 dB with a transient that puts a 10 mV, 10 kHz ripple on VDD and compares the 10 kHz parts of VDD and VOUT over four whole periods after two. The tests print both figures of each comparison.

## Sensor front end

While the measurement enable MEAS is high, the front end turns the threshold shift of the stressed sense segment into the arrival difference of two delay chains. `hatchmeter/sizing/front.py` sizes it from the `[front]` table of the specification. Its devices are drawn by `hatchmeter/circuits/front.py`.

| Block | Devices | Function |
|---|---|---|
| Enable | XPENB, XNENB | ENB, the complement of EN |
| Measurement switches | XSWD, XSWGN, XSWGP, XSWDS, XSWGH | Join the stressed sense segment to VOUT and GATE while JOIN is high, and diode-connect it while MEAS is high and JOIN low. From the end of a measurement until JOIN its gate is held at VDD (HOLDB), so that it cannot charge its floating drain |
| | XSWRG, XSWRD, XSWRS | Hold the reference sense segment with gate and drain on VDD while MEAS is low, and diode-connect it while MEAS is high |
| Sink reference | XMSF, XMSC, XMSPD, XMSPM, XMSE, XMSND1, XMSND2, XMSOFF | A bias unit at half width (XMSF) feeds about 1 uA from IBIAS into a PMOS diode of its own (SREFP) at all times, under a cascode XMSC with its gate on VOUT, which holds the feed's drain while SREFP swings at the measurement's edges. Without it, those swings reached IBIAS through the feed's gate, and count runs stopped with 'timestep too small' at DONE. XMSPM mirrors it to 80 uA through the switch XMSE, on while MEAS is high, into the sinks' NMOS diode of two sink units. Both PMOS are at L = 0.45 um, and size() sets the mirror's width from an ngspice run of the two devices at tt, because the narrow diode's threshold is not the tables' |
| Sinks | XMKS1 to XMKS36, XMKR1 to XMKR36 | Two equal sinks of 36 units of 40 uA, one on each sense drain |
| Chain supplies | XCSS, XCSR, XCDS, XCDR | Each chain supply is joined to its sense drain while MEAS is high and held at VSS while it is low, with a 5 pF MIM decoupling capacitor. The switches' wells sit on the sense drains |
| Delay chains | XPCS1 to XNCS96, XPCR1 to XNCR96 | Two identical chains of `chain_stages` inverters on their chain supplies, each stage loaded by a MIM of `chain_load_ff`. Every even stage is held low until START, so a chain starts from its resting pattern |
| Level shifters | XLNS, XLPS, XLNR, XLPR and the output inverters | Restore both chain outputs (OS, OR) to VDD, cleared while MEAS is low |
| XOR | XXPA to XXND | A symmetric XOR of OS and OR, in which each input drives the top of one stack and the bottom of the other |
| Pulse shrinker | XPSH1 to XNSHX, XLNDA to XLPDB, XANNA to XANPB, XPPUL, XNPUL | The XOR delayed by two chain-like stages on the reference supply (LD) and ANDed with itself, so that PULSE is the XOR less t_thr |

`size()` characterises an eight-stage replica in ngspice at tt, ss_cold and ff_hot and at VDD 3.0 V, 3.3 V and 3.6 V. In each replica a diode-connected sense segment, sunk by an ideal I_m, feeds the chain supply through the cell's closed supply switch and its decoupling capacitor, as in measurement, so that the supply sags while the chain switches. The replica's last stage drives the level shifter, the output inverters and the XOR, and the XOR drives the shrinker on a second such supply; all of them are drawn by the same functions of `hatchmeter/circuits/front.py` as in the odometer cell, and `hatchmeter/sizing/characterisation.py` writes and runs the decks. A run whose figures are not all printed fails. Each run perturbs one group by 10 mV or 1 %: the threshold of the chain's sense segment (S, with the loss of the sink's output resistance), the thresholds of all chain NMOS or all chain PMOS, the MIM loads of the falling or the rising stages, and the threshold of each device of the level shifter and its output. A device that slows its own edge also slows the next stage through the slower slope, so size() takes the change of a whole pair of stages for each. It adds the sigma of the chain supplies from the kit's mismatch coefficients. The runs go in `build/characterise`; a run whose deck, models included, has not changed is read back instead of run again.

The predicted sigma is lower than the front bench's sigma over 30 samples at every point. At each of the nine points, size() therefore takes the larger of its own sigma and the bench's recorded one, which `BENCH_SIGMA_PS` in `hatchmeter/sizing/front.py` keeps with the run that made it (R1 of doc/count_design.rst at commit c648a6f), and prints which it took. `front.corners` in design.json holds both (`sigma_predicted_ps`, `sigma_bench_ps`), the larger as `sigma_ps` and its source as `sigma_source`. Every margin uses `sigma_ps`, and so does the front bench's margin_ns. `tests/test_front.py` holds the predicted sigma within 0.79 to 1.21 times the bench's at 3.0 V, the 90 % interval of a 30-sample estimate. A point without a recorded figure, or with one that is not a positive number, fails.

| Corner at 3.0 V | Predicted sigma | Bench sigma | Ratio |
|---|---|---|---|
| tt | 667 ps | 832 ps | 0.80 |
| ss_cold | 1,046 ps | 1,132 ps | 0.92 |
| ff_hot | 458 ps | 651 ps | 0.70, a listed miss of the test |

The predicted figures are those of `make odometer` at commit 88879b0.

The command bench `benches/front.py` runs the odometer schematic from EN, a fresh run and one with a shift at each point, and prints S from the two and the margin. CI no longer runs it: the rows front_margin and front_s take S and the margin from the count bench's runs at 40 mV, which give S from the aged run alone, since a fresh die's arrival difference is below 0.01 of t_thr. The tests and studies outside CI still run it. It ages the stressed device with the aging source and takes t_first for its margin from `back.corners` of design.json. It stops once DONE has risen past 0.9 VDD, because the back end then ends the measurement and clears OS and OR, and every figure is taken before that. It prints its CPU time. `tests/test_front.py` holds the count model's arrival difference at 40 mV at tt (40 S of size()) and size()'s t_thr within 10 % of the bench, and size()'s chain and shifter sigma within 35 % of 20 mismatch seeds of its own replica. It also runs the bench's own arithmetic on faked ngspice runs. It holds S and the margin against a hand calculation in both senses of the shift, and the systematic share with either chain first. A corner missing from either end in design.json, a run without one of its figures and a garbled supply each fail.

### Ring and counter replica

The ring oscillator, its enable and the 4-bit counter are drawn by `hatchmeter/circuits/back.py`. `size()` characterises them at the same nine points in a second replica, which `hatchmeter/sizing/ring.py` writes from the same functions as the odometer cell: the NAND4 enable, the ring with its bias copy XRBP, and the whole counter with its output inverters as the load. A diode-connected reference sense segment, sunk by an ideal I_m and joined to its chain supply, holds RSGATE where it sits in measurement. START and DONEB are high and MEASB is low. CLR holds the counter clear at the operating point and falls at 1 ns, and PULSE rises at 2 ns.

| Figure | Measured |
|---|---|
| t_first | From RE rising to the first rising edge of CK, both at VDD/2 |
| T_RO | The mean period of CK's rising edges over the two periods after the first edge |

The run takes a step of at most 20 ps and stops once the counter has reached 4. A run without every figure fails, as does a counter that never reaches 4. Unchanged runs are read back as the front end's are. With the nine ring runs removed from `build/characterise`, `make size` at commit 88879b0 took 26 s more CPU than with every run read back, three runs at a time. size() prints both figures and the ring's bias at every point and writes them to `back.corners` in design.json, under the keys of `front.corners` (such as `tt_3` and `ss_cold_3.3`).

| Corner | VDD | t_first | T_RO |
|---|---|---|---|
| tt | 3.0 V | 194 ps | 4.67 ns |
| tt | 3.3 V | 178 ps | 5.16 ns |
| tt | 3.6 V | 165 ps | 5.69 ns |
| ss_cold | 3.0 V | 190 ps | 4.40 ns |
| ss_cold | 3.3 V | 175 ps | 4.87 ns |
| ss_cold | 3.6 V | 165 ps | 5.38 ns |
| ff_hot | 3.0 V | 218 ps | 5.06 ns |
| ff_hot | 3.3 V | 198 ps | 5.57 ns |
| ff_hot | 3.6 V | 183 ps | 6.12 ns |

These are the figures of `make odometer` at commit 88879b0. t_first is the delay of the NAND and the CK inverter, which are not starved, so the starving widths do not change it. The reference segment runs near the zero-temperature-coefficient density, so XRBP carries about 28 uA at every corner, and T_RO grows with VDD as the swing grows. `tests/test_back.py` runs the count bench on the whole odometer schematic at tt, 3.0 V and 40 mV, and holds the replica's T_RO within 10 % and its t_first within 20 % of that run. At commit 9ca7114 the odometer gave 4.630 ns and 211 ps against the replica's 4.667 ns and 194 ps.

## Sensor back end

The back end turns the shrunk pulse into a count and ends the measurement on chip. Its devices are drawn by `hatchmeter/circuits/back.py` from the `[back]` table of the specification (`ring_stages`, `ring_starve_wn_um`, `ring_starve_wp_um`, `join_load_ff`), and all of them are thick-oxide devices at L = 0.45 um.

| Block | Devices | Function |
|---|---|---|
| DONE latch | XPDSNA to XNDSND, XPDSET, XNDSET, the NOR latch of DN and DNB | Set through a NAND4 of START, OS, OR and PULSEB, so only while START is high, once both chains have arrived and the shrunk pulse has ended. EN low or RESET clears it |
| Measurement enable | XNMEA to XPMEC, XPMSB, XNMSB | MEAS = EN and GOOD and not DONE, and its complement MEASB from a 4/8 um inverter. They drive every switch, the sink reference and the chain supplies |
| Join delay | XPJD1 to XNJD2, XCJD1, XCJD2, the NOR gates JN and HLD, the NAND DIO and their inverters | JOIN rises two loaded inverters (`join_load_ff` each) after MEAS falls and falls with MEAS. DIODEB closes the stressed segment's diode switch only once JOIN is low, and HOLDB holds its gate at VDD between MEAS falling and JOIN |
| START | XPSTNA to XNSTNC, XPSTB, XNSTB | STARTB = NAND3(TIMER, DONEB, EN) and START its inverse, a 4/8 um driver for both chain inputs. START falls at once when EN falls, the timer is discharged or DONE is set |
| Counter clear | the NOR CLO, the inverter CLI and the NAND CLR | CLR = NOR(START, DONE) or RESET: the counter is clear while START is low and DONE is not set, and while VDD is not good |
| Ring enable | XPFULA to XNFULD, XPRENA to XNREND, XPRE, XNRE | RE = START and PULSE and NFULL and DONEB, where NFULL = NAND4(Q0 to Q3), so the count stops at 15 |
| Ring oscillator | XPRNGA to XNRNGB, XRSP1 to XRSN4, XRIP1 to XRIN4, XRBP, XRBN, XRBOFF, XPCK, XNCK | A NAND2 of RE and the last stage, then `ring_stages` inverters starved by a PMOS on RSGATE and an NMOS on RNB. RNB is a diode fed by XRBP, a PMOS copy of a reference sense unit on RSGATE, so the ring runs on a current mirrored off the reference sense path. CK is the NAND output inverted |
| Counter | per bit: CB, T*A to T*D, Y, XF, Q, QB and the output inverter CO | Four master-slave toggle flip-flops of transmission gates, each counting rising edges of its clock. CK clocks bit 0 and QB of each bit clocks the next. A NOR in each latch loop clears the bit to Q = 0 while CLR is high, whatever the clock. COUNT[3:0] are QB inverted by a 2/4 um inverter |

| Signal | Asserted when | Cleared when |
|---|---|---|
| MEAS | EN high, VDD good and DONE not set | EN low, RESET or DONE |
| START | TIMER high, EN high and DONE not set | EN low, TIMER low (RESET, or VOUT out of regulation) or DONE, at once |
| Ring enable RE | START, PULSE, a count below 15 and DONE not set | any of these false |
| DONE | OS and OR high and PULSE low, while START is high | EN low or RESET |
| CLR | RESET, or START low and DONE not set | START high or DONE, while VDD is good |
| JOIN | MEAS low for two loaded inverter delays | MEAS high, at once |

After DONE the sinks turn off, the chain supplies are disconnected and pulled to VSS, the diode connections open and the reference segment returns to zero gate-source voltage, since all of them follow MEAS. The stressed sense drain rejoins VOUT at JOIN. At full load VOUT falls below 1.164 V for a short time after DONE, so the 3 % holds in DC and not through this step. The count stays on COUNT[3:0] for as long as EN is high. The measurement control below adds RESET and the settling timer.

## Measurement control

The measurement control decides when a measurement may start and clears every latch of the path while VDD is not good. Its devices are drawn by `hatchmeter/circuits/control.py` from the `[control]` table of the specification and sized by `hatchmeter/sizing/control.py`. All of them are thick-oxide devices, and none draws current while EN is low.

| Block | Devices | Function |
|---|---|---|
| Comparator bias | XCBP, XCBE, XCBN, XCBO | A PMOS copy of SREFP feeds the NMOS diode CBN through a switch that EN closes. Every comparator's tail and second-stage load copies CBN |
| Power good | XGDS, XGR1 to XGR28, the comparator PG, the inverters RST and GOOD | A divider of 28 equal rppd units, switched onto VDD by EN, puts its tap GD 9 units above VSS. PG compares GD with VREF, so VDD trips at 0.9 V x 28/9 = 2.8 V. GOOD is high above the trip and RESET is its complement |
| Regulation window | the comparators VL and VH, the inverter VLI, the NAND VOKN and the inverter VOK | FB against VREF. Each comparator has one narrower input device, which moves its trip by at most 2.5 % of VREF by the tables (ff_hot) and less at the other corners, inside the 3 % of VOUT in regulation, because the simulated edge at ff_hot came out about 0.4 % wider than the tables give. VOK is high while FB is inside the window |
| Settling timer | the NAND TRN, the inverters TRI and TMR, XTDS, XTI, XCT | TRUN = EN and GOOD and VOK. While TRUN is low, XTDS shorts the MIM XCT from VDD to TCAP. Once it is high, XTI, a copy of the sinks' diode current, charges XCT until TCAP falls through the inverter TMR, whose output is TIMER |

Each comparator is an NMOS pair with a PMOS mirror load and a PMOS second stage that matches the mirror's diode at twice its current, so it trips where the pair balances. While EN is low, its first stage is pulled up and its output pulled low. The power-good comparator has four tail units, because on a 2 us ramp of VDD its delay moves the trip. FB sits on the diode side of both window comparators, where the drain barely moves when the tail starts, so that they kick the regulator's feedback node as little as possible.

| Signal | Asserted when | Cleared when |
|---|---|---|
| RESET | VDD below the power-good trip, or EN low | VDD above the trip with EN high |
| GOOD | VDD above the power-good trip, with EN high | VDD below it, or EN low |
| VOK | FB inside the regulation window, with EN high | FB outside it, or EN low |
| TIMER | EN, GOOD and VOK have held for the timer's delay | EN, GOOD or VOK low, at once |

RESET is also the power-on reset. From 0 V the comparator's output stays low, because below the trip the divided VDD is below VREF, and RESET then holds DONE, MEAS and the counter clear. MEAS needs GOOD, so the sense segments stay in normal operation while VDD is not good, and the sinks start only once it is. The timer's current flows only once the sinks' diode carries current, so it cannot run before IBIAS and MEAS are both there. The comparators take their bias from SREFP, whose feed conducts once IBIAS flows and VOUT has passed about 0.6 V (the feed's cascode), so with IBIAS late GOOD also waits for the regulator.

`size()` picks the fewest divider units whose trip lies within 5 mV of `good_trip_v`, and the narrow window device from the gm/ID tables at every corner, the widest that any corner needs, so that the window is nowhere wider than `regulation_share` of VREF. It sizes the timer's MIM by hand from `timer_ua` and `timer_ns` and then runs a replica: the whole odometer cell at each signed-off corner and 3.0 V from EN rising, with START held low so that no chain switches. It prints when GOOD, VOK and TIMER rise and when both chain supplies have settled, each within 2 mV of its final value and their difference within 0.2 mV, and refuses a design whose TIMER rises less than `timer_margin` times that settling after EN, at its own corner or at ss_cold. A figure is taken from the rise that lasts, since the timer restarts whenever one of its conditions drops. The runs go in `build/characterise/control_*`. `design.json` keeps the sizes under `control` and the replica's figures under `control.corners`. `tests/test_control.py` holds the timer's delay at tt against a hand calculation from its MIM, the copied current and the inverter's switching point, within 20 %, and the power-good trip from a DC sweep against 0.9 V x 28/9, within 50 mV.

## Count model

`hatchmeter/count_model.py` predicts what COUNT[3:0] reads from the two chain arrivals, and judges a count design at every corner. The pulse is the difference of the two arrivals in either order, because the XOR is symmetric, so a fresh die whose reference chain arrives late by more than t_thr + t_first counts as well, and arrivals together give no pulse. The shrinker takes t_thr off the pulse, and a pulse of t_thr or less never enables the ring. The ring's first counted edge comes t_first after enable and the next ones every T_RO (every T_RO / 2 when both edges are counted). Every edge up to the end of the shrunk pulse is counted, including one that falls exactly at its end, and the counter saturates at 15. A pulse of exactly t_thr + t_first therefore reads 1. On the chip an edge that close to the end of the enable gives a runt, so the bench and the model may differ by one count there.

```
from hatchmeter import count_model
count_model.count(t_stressed_ns, t_reference_ns, t_thr_ns, t_first_ns, t_ro_ns, edges=1)
result = count_model.margins(corners, required=count_model.REQUIRED, edges=1)
count_model.check(result)
```

`margins()` takes a mapping from a corner, either a name or a (name, VDD) pair such as `("ff_hot", 3.6)`, to six figures in ps that you take from simulation with the counter as the load:

| Figure | Meaning |
|---|---|
| `s_ps_per_mv` | S, the arrival difference per mV of threshold shift, including the sink loss |
| `sigma_ps` | sigma, the standard deviation of the arrival difference of a fresh die |
| `t_thr_ps` | t_thr, the shrinker delay |
| `t_first_ps` | t_first, from ring enable to the first counted edge |
| `t_ro_ps` | T_RO, the ring period |
| `systematic_ps` | the systematic difference between the two paths (wiring, strap drop), of either sign |

For every corner it returns three margins and the counts at 40 mV and 80 mV, and for each of the five it names the worst corner, which is the one with the least value.

| Result | Value | Meets when |
|---|---|---|
| `fresh_ps` | t_thr - 3 sigma | at least 0, so a fresh die reads 0 |
| `aged_ps` | 40 S - 1.645 sigma - (t_thr + t_first) | at least 0, so 95 % of dies with a 40 mV shift read at least 1 |
| `systematic_ps` | 0.2 t_thr - \|systematic\| | at least 0 |
| `count_40` | the count of a pulse of 40 S - 1.645 sigma without further mismatch | at least 1 |
| `count_80` | the count of a pulse of 80 S without mismatch | 2 or more for the stretch row, not refused |

`check()` refuses a design with a ValueError that names every corner with a margin below zero or a count_40 below 1, and the figure that fails there. count_40 falls below 1 exactly where the aged margin falls below zero, since a count of 1 needs the shrunk pulse to reach t_first, so the two refusals come together. count_40 also shows how many edges such a die counts. By default `margins()` requires tt, ss_cold and ff_hot at VDD 3.0 V, 3.3 V and 3.6 V, because the count rows run at 3.0 V and the design must also hold at the higher supplies. You can pass `required` to judge fewer corners while you design.

`size()` judges the count design once both ends are sized (`count_design()` in `hatchmeter/sizing/back.py`). At each of the nine points it takes S, sigma and t_thr from `front.corners`, t_first and T_RO from `back.corners`, and no systematic difference, since the schematic has none. It prints every margin and both counts at each point and the worst of each, and refuses the design as `check()` does. A point or figure missing from either end fails with its name. At commit 88879b0 the least margins are 1,326 ps fresh (ss_cold, 3.0 V), 628 ps aged (ff_hot, 3.6 V) and 481 ps systematic (ss_cold, 3.6 V). count_40 is 1 or more at every point, and count_80 is 4 to 10 at 3.0 V and falls to 1 at ff_hot, 3.6 V.

For the example of S = 53 ps/mV, sigma = 300 ps, t_thr = 900 ps, t_first = 500 ps, T_RO = 950 ps and 100 ps of systematic difference, the fresh margin is exactly 0 ps, the aged margin 226.5 ps and the systematic margin 80 ps. The count at 40 mV is 1, and the count at 80 mV is 3, or 6 with both edges, where the continuous estimate (80 S - t_thr - t_first) / T_RO + 1 gives 3.99.

Each figure may be a number or a string from a bench's output. A missing or unknown figure, a missing corner, a string that is not a number, NaN or infinity, S, sigma, t_thr or T_RO at or below zero and t_first below zero each fail with a message that names the corner and the figure. Times are taken at their shortest decimal form, so a boundary that you write in decimal (2.35 ns) is met exactly.

## Count bench

The command bench `benches/count.py` runs one measurement of the odometer schematic from EN low. It drives VDD, VREF at 0.9 V, and IBIAS from an ideal 2 uA source with 1 pF to VSS, which stands for the chip's bias line. EN rises at 5 ns. A fresh run has no aging source, and a run with a shift ages the stressed device as the front bench does. A run stops 11 ns after DONE is set, once the counter has settled, and the count is read 10 ns after DONE. A run at a point with a load current (`iload`) goes on: EN falls 20 ns after DONE, and the run lasts 400 ns more. A bench-only latch, charged from the moment DONE is first set, times both, so that EN stays low once it has fallen. DONE must be set by 1,500 ns of simulated time, or the run fails.

| Figure | Meaning |
|---|---|
| count | COUNT[3:0] 10 ns after DONE. A bit between 20 % and 80 % of VDD fails the run |
| is_zero, is_nonzero | 1 when the count is 0, or at least 1 |
| model_count, model_error | The count model's count from this run's arrivals of OS and OR, t_thr, t_first and T_RO, and its difference from count |
| dt_ns, dt_share | The stressed arrival less the reference one, and that over size()'s t_thr at the corner and supply |
| systematic_share | \|dt_share\| of a fresh run |
| s_ps_per_mv, margin_ns | dt_ns over the shift, and 40 S - 1.645 sigma - t_thr - t_first with size()'s sigma and t_first, of a run with a shift |
| t_thr_ns, t_first_ns, t_ro_ns | From XOR to LD rising, from RE to the first rising edge of CK, and the mean period of CK's rising edges while RE is high. Where the run shows none (no shrunk pulse, one edge), size()'s figure is taken, and the bench says which on its error output |
| chain_ns | START to OR |
| en_to_count_us | EN rising to DONE or the last change of a count bit before the count is read, whichever is later |
| ibias_kick_mv | The largest excursion of IBIAS from its value 1 ns before EN, within 50 ns after each edge of EN, START and DONE, and of EN falling in a run that goes on |
| recovery_us | EN falling to the last return of VOUT into 1.2 V +- 3 %, interpolated between time points; 0 when it stays inside. A VOUT outside the band at the end fails the run |
| vout_step_mv | The largest excursion of VOUT from its value when EN rose, over the whole run |
| vout_low_v, vout_high_v | The lowest and the highest VOUT over the whole run |
| cpu_s | The CPU time of the ngspice run |

recovery_us, vout_step_mv, vout_low_v and vout_high_v are printed only by the runs that go on, and systematic_share only by fresh runs. A run that cannot print a figure exits 1 and names it, and so does a run that stops in ngspice. A run that stops with 'timestep too small' is run once more at a relative tolerance of 2.5e-4, and the bench says so on its error output; a second stop fails the run. No other run is repeated. In CI at 77903cf one sequence run of 91 ngspice runs of these benches stopped so, after the circuit mends and the tighter tolerance below.

The step is at most 0.3 ns, with Gear integration, KLU and a relative tolerance of 5e-4, from EN until the settling timer starts (TRUN), and again from 40 ns before START is due by size()'s replica (`start_ns` in `control.corners` of design.json, at 3.0 V, where it is shortest) until 50 ns after EN falls. While the timer runs and through the recovery it is left to ngspice's truncation-error control, bounded by breakpoints every 20 ns. The return to the fine step is at that fixed time, because a return at a stop on TCAP made a run stop with 'timestep too small'. A design.json without the replica's delay for the corner stops the bench. With the measurement control and ngspice's default tolerance of 1e-3, about one run in forty stopped with 'timestep too small' and trouble at IBIAS at an edge of the measurement, in mismatch samples and corner runs alike; with 5e-4 every such run that was kept finishes, at about 5 % more CPU. doc/count_design.rst, section Time step of the count bench, gives the settings tried. With these, S moves by at most 1.1 % against a step of 0.1 ns, and no count moves. The front bench takes the same fine step and integration throughout.

The rows that the count bench holds are the locked count rows and these of our own:

| Row | Figure | Limit | Runs |
|---|---|---|---|
| front_sigma | sigma of dt_share | at most 0.3333 | the 30 fresh samples of fresh_zero |
| front_systematic | systematic_share | at most 0.2 | the fresh corner runs at 0 mA and 5 mA |
| count_model_fresh, count_model_aged | model_error | at most 1 on every sample | the 30 fresh and 30 aged samples |
| count_model_corners_fresh, count_model_corners_aged | model_error | at most 1 | the corner runs at 0, 40 and 80 mV |
| ibias_kick | ibias_kick_mv | at most 2 mV, where every mirror of IBIAS, at a gm/ID of about 10 /V, moves by 2 % | the fresh corner runs at 0 mA and 5 mA |
| count_vdd_fresh | count | 0 | ss_cold at 3.3 V and 3.6 V, the corner of least fresh margin in size() |
| count_vdd_aged | count | at least 1 | ff_hot at 3.3 V and 3.6 V with 40 mV, the corner of least aged margin in size() |
| front_margin | margin_ns, 40 S - 1.645 sigma - t_thr - t_first with S from the run, sigma and t_first from size() and t_thr from the run | at least 0 | the corner runs at 40 mV |
| front_s (stretch) | s_ps_per_mv, dt_ns over the shift | printed | the corner runs at 40 mV |
| en_falling_vout_low, en_falling_vout_high | vout_low_v, vout_high_v | 1.164 V to 1.236 V | every corner at 3.6 V and 0 mA (design review R4, R9) |

`tests/test_count_bench.py` runs the bench's arithmetic on faked runs: a count worked by hand from the arrivals of a run at tt, 3.0 V and 80 mV, cases just past each count boundary, both orders of arrival, the logic levels of the count, the sources of t_thr, t_first and T_RO, the IBIAS and VOUT figures, and missing or garbled waveforms, which fail. It also runs `main()` against an ngspice stub on PATH and checks its printed figures by hand.

### Mode-change sequences

The command bench `benches/sequence.py` runs the mode changes that the design reviews named on the odometer schematic, each at tt, ss_cold and ff_hot and 3.0 V, as the benches `ramp` and `ibias_late` of `signoff/odometer.toml`. It drives VDD, VREF and IBIAS as the count bench does and reads the count 10 ns after DONE.

| Run | Stimulus | Figures |
|---|---|---|
| ramp, fresh | VDD from 0 V to 3.0 V in 2 us with EN tied to it. DONE and Q0 to Q3 are pushed high by a bench current source of 100 uA each while VDD is below 1.5 V | count, trip_rising_v (VDD where GOOD rises), start_after_good_ns (negative if any START came first) |
| ramp, 40 mV | The same power-up, then EN held 2 us past DONE, then VDD down to 0.5 V in 2 us, 200 ns there and back in 1 us, with the same push | as fresh, and count_held_change (the count 2 us after DONE against the count at DONE), rest_after_done_us (until the reference segment's gate-source voltage stays below 0.1 V), trip_falling_v, count_after_brownout and cleared_before_restart (1 when the counter reads 0 as GOOD returns) |
| ibias_late, fresh | IBIAS switched on 3 us after EN rises and up to 2 uA over 1 us, and EN low for 20 ns from 100 ns after the first START, while the chains run | start_after_ibias_ns, vout_at_start_v, css_at_start_v and csr_at_start_v, and css_start_mv and csr_start_mv against the settled chain supplies of size()'s replica at the same corner, all at the first START; count, restart_ns and restart_share (START after EN returns over size()'s delay from EN to TIMER) of the measurement after the pulse |
| ibias_late, 40 mV | IBIAS switched on 3 us after EN rises and up to 2 uA over 1 us | the same at the first START, and its count |

The push stands in for latches that power up in either state. A .ic at t = 0 would hold nothing, since every node starts at 0 V with VDD. Before it is switched on IBIAS carries 1 nA, a leakage that gives the bias nodes an operating point, and it rises over 1 us as a bias block's output does. With a 10 ns edge, runs stopped with 'timestep too small' where the regulator started. The step is at most 0.3 ns from 2.75 V on the way up (2.85 V on the way down) until 60 ns after GOOD rises (RESET rises), from TCAP within 0.5 V of VDD/2 until the count is read, and through the EN pulse until 80 ns after EN returns. Elsewhere it is coarse, bounded by breakpoints every 20 ns in the power-up and every 10 ns after a late IBIAS. A coarse step across the rise of GOOD, the entry into measurement or the timer's edge made runs stop with 'timestep too small', and so did a fine step of 0.5 ns in every IBIAS-late run.

| Row | Figure | Limit | Runs |
|---|---|---|---|
| power_good_rising | trip_rising_v | 2.7 V to 2.9 V | ramp, fresh and 40 mV |
| power_good_falling | trip_falling_v | 2.7 V to 2.9 V | ramp, 40 mV |
| ramp_fresh, ramp_aged | count | 0, at least 1 | ramp (R7, F3) |
| ramp_start_after_good | start_after_good_ns | at least 0 | ramp (R7) |
| en_held_count, en_held_rest | count_held_change, rest_after_done_us | 0, at most 1 us | ramp, 40 mV (case en_held_high) |
| brownout_count, brownout_new_measurement | count_after_brownout, cleared_before_restart | at least 1, 1 | ramp, 40 mV (F3) |
| ibias_late_start, ibias_late_vout | start_after_ibias_ns, vout_at_start_v | at least 0, 1.164 V to 1.236 V | ibias_late (F2) |
| ibias_late_reference_supply | csr_start_mv | -5 mV to 5 mV | ibias_late (F2) |
| ibias_late_stressed_supply | css_start_mv | -5 mV to 5 mV | ibias_late, fresh, because the replica is a fresh die (F2) |
| ibias_late_fresh, ibias_late_aged | count | 0, at least 1 | ibias_late (case start_before_ibias, R1, R7) |
| enpulse_restart | restart_share | at least 0.9 | ibias_late, fresh (R1, R7) |

`tests/test_sequence_bench.py` runs the bench's arithmetic on faked waveforms against hand figures, with the phases and stimuli of each deck and `main()` with ngspice replaced.

## Continuous integration

`.ci/run` installs what it needs, builds the gm/ID tables, runs `make test`, builds every view from source and checks its guard ring, runs `signoff run signoff/odometer.toml` whole and fails when it fails, and prints `signoff/pending`. It prints the wall and CPU time of each stage.

CI is budgeted at 100 core-minutes, so that it ends within 60 minutes on two cores, and it is over that today (`build:budget:ci`). In CI at 7024323 on eight cores it took 172.0 core-minutes and 39 minutes of wall time, while other simulations of up to four runs shared the machine for part of it.

| Stage | CPU |
|---|---|
| tables | 154 s |
| tests | 782 s |
| build | 12 s |
| signoff | 9,362 s: 79 count runs 3,740 s, power-up and brown-out 727 s (6 runs), IBIAS late 559 s (6 runs), the regulator benches and the faults about 4,340 s |

The rows with 100 pF on VOUT add 33 runs (12 of stb, 12 of ac, 3 of steps and 6 of startup). Alone, two at a time, they took 852 s of CPU (stb and ac 389 s, steps 234 s, startup 229 s). One count run alone takes about 30 s of CPU, and about 45 s among eight.
