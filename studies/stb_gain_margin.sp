* odometer loop gain by double injection, with the gain margin (a study deck, not a bench of signoff)

.param iload=0 cload=0

* feed the regulator
vvdd vdd 0 {vdd}
vref vref 0 0.9
ibias 0 ibias 2u

* idle the sensor path
xdut vdd 0 vout sense vref ibias 0 count3 count2 count1 count0 odometer
rcount3 count3 0 1meg
rcount2 count2 0 1meg
rcount1 count1 0 1meg
rcount0 count0 0 1meg

* probe the loop where VOUT meets SENSE, closed at DC
vprobe vout sense dc 0 ac 1
iprobe 0 sense dc 0 ac 0
iload vout 0 {iload}

* the load's own capacitance, a bench element beside the cell's output capacitor
cl vout 0 {cload}

* Start the solution near regulation, because the first iteration of the divider
* is singular from all nodes at 0 V, and with IBIAS near the bias diode's level, so
* that the always-on feed of the sink reference does not send ngspice to gmin stepping.
.nodeset v(vout)=1.2 v(sense)=1.2 v(ibias)=0.75
.include $ROOT/build/odometer/odometer.xdut.nodeset

* Middlebrook's double injection, taken in two AC runs.
* Voltage run: vprobe drives v(vout) - v(sense), and Tv = -v(vout) / v(sense).
* Current run: iprobe pushes 1 A into SENSE. i(vprobe) is the current i_ab from
* VOUT through the probe to SENSE, the divider takes i_b = i_ab + 1, and
* Ti = -i_ab / i_b.
* T = (Tv Ti - 1) / (Tv + Ti + 2) is positive at low frequency for negative
* feedback, so the phase margin is 180 degrees plus the phase of T at |T| = 1.
.control
op
ac dec 40 10 100meg
let tv = -v(vout) / v(sense)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 100meg
let ti = -i(vprobe) / (i(vprobe) + 1)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase find loop_deg when loop_db=0 fall=1
meas ac gain find loop_db at=10
let pm = 180 + phase
* The gain margin is the loss of loop gain where its phase first falls through -180 degrees, and
* hf_peak_db the highest loop gain above 2 MHz. To run it, copy it over benches/stb.sp in a scratch
* copy of the worktree and run signoff sim there (doc/load_capacitance.rst).
meas ac f180 when loop_deg=-180 fall=1
meas ac g180 find loop_db when loop_deg=-180 fall=1
let gm = -g180
meas ac peak max loop_db from=2meg to=100meg
echo gm_db = $&gm
echo f180_hz = $&f180
echo hf_peak_db = $&peak
echo pm_deg = $&pm
echo ugf_hz = $&ugf
echo gain_db = $&gain
.endc

.end
