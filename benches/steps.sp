* odometer load and line steps

.param iload=0 cload=0

* Two copies of the regulator share one transient. The first takes a 0 to 5 mA
* load step at {vdd}, the second a 3.0 V to 3.6 V supply step at {iload}. Both
* steps start at 2 us and rise in 1 us. Each output carries the load's own capacitance {cload}, a
* bench element beside the cell's output capacitor.

* share the reference
vref vref 0 0.9

* step the load
vvdd vdd 0 {vdd}
ibias 0 ibias 2u
xload vdd 0 vout sense vref ibias 0 count3 count2 count1 count0 odometer
rcount3 count3 0 1meg
rcount2 count2 0 1meg
rcount1 count1 0 1meg
rcount0 count0 0 1meg
vsense vout sense 0
istep vout 0 pwl(0 0 2u 0 3u 5m)
cl vout 0 {cload}

* step the supply
vline line 0 pwl(0 3.0 2u 3.0 3u 3.6)
ibias_line 0 ibias_line 2u
xline line 0 vout_line sense_line vref ibias_line 0 lcount3 lcount2 lcount1 lcount0 odometer
rlcount3 lcount3 0 1meg
rlcount2 lcount2 0 1meg
rlcount1 lcount1 0 1meg
rlcount0 lcount0 0 1meg
vsense_line vout_line sense_line 0
iload_line vout_line 0 {iload}
cl_line vout_line 0 {cload}

* Start the solution near regulation, because the first iteration of the divider
* is singular from all nodes at 0 V, and with IBIAS near the bias diode's level, so
* that the always-on feed of the sink reference does not send ngspice to gmin stepping.
.nodeset v(vout)=1.2 v(sense)=1.2 v(vout_line)=1.2 v(sense_line)=1.2 v(ibias)=0.75 v(ibias_line)=0.75
.include $ROOT/build/odometer/odometer.xload.nodeset
.include $ROOT/build/odometer/odometer.xline.nodeset

.control
tran 10n 12u
meas tran load_before find v(vout) at=2u
meas tran load_low min v(vout) from=2u to=12u
meas tran line_before find v(vout_line) at=2u
let line_shift = abs(v(vout_line) - line_before)
meas tran line_worst max line_shift from=2u to=12u
let undershoot = (load_before - load_low) * 1000
let deviation = line_worst * 1000
echo load_undershoot_mv = $&undershoot
echo line_deviation_mv = $&deviation
.endc

.end
