* odometer supply rejection

.param iload=0 cload=0

* feed the regulator, with unit AC on VDD
vvdd vdd 0 dc {vdd} ac 1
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

* the load's own capacitance, a bench element beside the cell's output capacitor
cl vout 0 {cload}

* Start the solution near regulation, because the first iteration of the divider
* is singular from all nodes at 0 V, and with IBIAS near the bias diode's level, so
* that the always-on feed of the sink reference does not send ngspice to gmin stepping.
.nodeset v(vout)=1.2 v(sense)=1.2 v(ibias)=0.75
.include $ROOT/build/odometer/odometer.xdut.nodeset

.control
op
ac dec 10 1k 100k
let rejection = -db(v(vout))
meas ac psrr find rejection at=10k
echo psrr_10k_db = $&psrr
.endc

.end
