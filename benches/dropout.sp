* odometer dropout at 5 mA

.param iload=5m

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
iload vout 0 {iload}

* Start the solution near regulation, because the first iteration of the divider
* is singular from all nodes at 0 V, and with IBIAS near the bias diode's level, so
* that the always-on feed of the sink reference does not send ngspice to gmin stepping.
.nodeset v(vout)=1.2 v(sense)=1.2 v(ibias)=0.75
.include $ROOT/build/odometer/odometer.xdut.nodeset

* Take the regulated output at the corner's supply, then sweep the supply down
* from there in 5 mV steps. Dropout is VDD - VOUT at the first point where VOUT
* has fallen to 97 % of the regulated value.
.control
op
let vlimit = 0.97 * v(vout)
set vtop = $&v(vdd)
set vlimit = $&vlimit
dc vvdd $vtop 1.0 -5m
let headroom = v(vdd) - v(vout)
meas dc dropout find headroom when v(vout)=$vlimit fall=1
echo dropout_v = $&dropout
.endc

.end
