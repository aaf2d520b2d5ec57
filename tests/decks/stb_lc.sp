* odometer loop gain through an LC break

.param iload=0

* supplies and reference
vvdd vdd 0 {vdd}
vref vref 0 0.9
ibias 0 ibias 2u

* regulator, sensor path idle
xdut vdd 0 vout sense vref ibias 0 count3 count2 count1 count0 odometer
rcount3 count3 0 1meg
rcount2 count2 0 1meg
rcount1 count1 0 1meg
rcount0 count0 0 1meg

* loop closed at DC through lbreak and opened above a few mHz, SENSE driven through cdrive
lbreak vout sense 1g
cdrive drive sense 1
vdrive drive 0 dc 0 ac 1
iload vout 0 {iload}

* start the solution near regulation to avoid a singular first iteration in the divider
.nodeset v(vout)=1.2 v(sense)=1.2

.control
op
ac dec 40 10 100meg
let loop = -v(vout) / v(sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase find loop_deg when loop_db=0 fall=1
meas ac gain find loop_db at=10
let pm = 180 + phase
echo pm_deg = $&pm
echo ugf_hz = $&ugf
echo gain_db = $&gain
.endc

.end
