* odometer loop gain through an LC break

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

* close the loop at DC through lbreak, and drive SENSE through cdrive
lbreak vout sense 1g
cdrive drive fed 1
vfed fed sense 0
vdrive drive 0 dc 0 ac 1
itest 0 vout dc 0 ac 0
iload vout 0 {iload}

* the load's own capacitance, a bench element beside the cell's output capacitor
cl vout 0 {cload}

* Start the solution near regulation, because the first iteration of the divider
* is singular from all nodes at 0 V, and with IBIAS near the bias diode's level, so
* that the always-on feed of the sink reference does not send ngspice to gmin stepping.
.nodeset v(vout)=1.2 v(sense)=1.2 v(ibias)=0.75
.include $ROOT/build/odometer/odometer.xdut.nodeset

* The first run gives the gain from SENSE to VOUT with VOUT unloaded, and the
* divider's input impedance. The second gives the output impedance at VOUT with
* SENSE held. The loaded loop gain is the gain times zb / (zout + zb).
.control
op
ac dec 40 10 100meg
let gain = -v(vout) / v(sense)
let zb = v(sense) / i(vfed)
alter @vdrive[acmag] = 0
alter @itest[acmag] = 1
ac dec 40 10 100meg
let zout = v(vout)
let loaded = ac1.gain * ac1.zb / (zout + ac1.zb)
let open_db = db(ac1.gain)
let open_deg = 180 / pi * cph(ac1.gain)
let loaded_db = db(loaded)
meas ac ugf when open_db=0 fall=1
meas ac phase find open_deg when open_db=0 fall=1
meas ac gain_open find open_db at=10
meas ac gain_loaded find loaded_db at=10
let pm = 180 + phase
echo pm_deg = $&pm
echo ugf_hz = $&ugf
echo gain_db = $&gain_open
echo loaded_gain_db = $&gain_loaded
.endc

.end
