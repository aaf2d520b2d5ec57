* odometer dc operating point

.param iload=0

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

* join SENSE to VOUT at the load
vsense vout sense 0
vload vout load 0
iload load 0 {iload}

* Start the solution near regulation, because the first iteration of the divider
* is singular from all nodes at 0 V, and with IBIAS near the bias diode's level, so
* that the always-on feed of the sink reference does not send ngspice to gmin stepping.
.nodeset v(vout)=1.2 v(sense)=1.2 v(ibias)=0.75
.include $ROOT/build/odometer/odometer.xdut.nodeset

.control
op
let vout = v(vout)
let iq_ua = (-i(vvdd) - i(vload)) * 1e6
echo vout = $&vout
echo iq_ua = $&iq_ua
.endc

.end
