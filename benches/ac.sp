* odometer supply rejection

.param iload=0

* supplies and reference, unit ripple on VDD
vvdd vdd 0 dc {vdd} ac 1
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
iload vout 0 {iload}

* start the solution near regulation to avoid a singular first iteration in the divider
.nodeset v(vout)=1.2 v(sense)=1.2

.control
op
ac dec 10 1k 100k
let rejection = -db(v(vout))
meas ac psrr find rejection at=10k
echo psrr_10k_db = $&psrr
.endc

.end
