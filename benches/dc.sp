* odometer dc operating point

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

* load, sensed at the load
vsense vout sense 0
vload vout load 0
iload load 0 {iload}

* start the solution near regulation to avoid a singular first iteration in the divider
.nodeset v(vout)=1.2 v(sense)=1.2

.control
op
let vout = v(vout)
let iq_ua = (-i(vvdd) - i(vload)) * 1e6
echo vout = $&vout
echo iq_ua = $&iq_ua
.endc

.end
