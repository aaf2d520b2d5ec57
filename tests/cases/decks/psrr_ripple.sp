* odometer supply rejection from a 10 kHz ripple

.param iload=0 ripple=10m

* feed the regulator, with the ripple from the operating point on
vvdd vdd 0 dc {vdd} sin({vdd} {ripple} 10k)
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

* compare the ripple on VOUT with the one on VDD over two whole periods after two
.control
tran 0.5u 400u 0 0.5u
meas tran vdd_mean avg v(vdd) from=200u to=400u
meas tran vout_mean avg v(vout) from=200u to=400u
let wt = 2 * pi * 10k * time
let vdd_sin = (v(vdd) - vdd_mean) * sin(wt)
let vdd_cos = (v(vdd) - vdd_mean) * cos(wt)
let vout_sin = (v(vout) - vout_mean) * sin(wt)
let vout_cos = (v(vout) - vout_mean) * cos(wt)
meas tran vdd_s integ vdd_sin from=200u to=400u
meas tran vdd_c integ vdd_cos from=200u to=400u
meas tran vout_s integ vout_sin from=200u to=400u
meas tran vout_c integ vout_cos from=200u to=400u
let vdd_amplitude = sqrt(vdd_s^2 + vdd_c^2) * 2 / 200u
let vout_amplitude = sqrt(vout_s^2 + vout_c^2) * 2 / 200u
let psrr = 20 * log10(vdd_amplitude / vout_amplitude)
let ripple_in = vdd_amplitude * 1000
echo ripple_in_mv = $&ripple_in
echo psrr_10k_db = $&psrr
.endc

.end
