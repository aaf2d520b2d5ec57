* odometer start-up

.param iload=0 ibias_delay_us=0 cload=0

* Ramp VDD from 0 V in 10 us. IBIAS comes on with the ramp at a delay of 0, and
* that many us after the ramp ends otherwise.
.param ramp=10u
.param bias_on={ibias_delay_us > 0 ? ramp + ibias_delay_us * 1u : 0}
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vref vref 0 0.9
ibias 0 ibias pwl(0 0 {bias_on + 1n} 0 {bias_on + 101n} 2u)

* idle the sensor path
xdut vdd 0 vout sense vref ibias 0 count3 count2 count1 count0 odometer
rcount3 count3 0 1meg
rcount2 count2 0 1meg
rcount1 count1 0 1meg
rcount0 count0 0 1meg

* The load is a resistor that draws {iload} at 1.2 V, so that it cannot pull
* VOUT below ground while the supply is still low.
vsense vout sense 0
rload vout 0 {1.2 / max(iload, 1e-12)}

* the load's own capacitance, a bench element beside the cell's output capacitor
cl vout 0 {cload}

* Gear integration, because the trapezoidal rule stalls at IBIAS while VDD is near 0.6 V on the
* ramp. With the 96-stage front end, Gear at the default tolerance stalled there too (ss_cold,
* IBIAS at once, 5 mA, VDD near 0.77 V), and a tenth of the default reltol runs through.
* The step is held to 25 ns, because with the gate pull-up left out (fault pull_up_removed) the
* default, the 50 ns print step, stalled at IBIAS again (ss_cold, IBIAS 20 us late, no load, VDD
* near 0.75 V).
.option method=gear reltol=1e-4

.control
tran 50n 45u 0 25n uic
let deviation = abs(v(vout) - 1.2)
let outside = deviation gt 0.036
let left_at = time * outside
meas tran vend find v(vout) at=45u
meas tran vpeak max v(vout)
meas tran last_outside max left_at
let settle = last_outside * 1e6
* take the peak once VDD has passed 2.7 V
meas tran vdd_good when v(vdd)=2.7
meas tran vpeak_good max v(vout) from=$&vdd_good to=45u
echo vout_end = $&vend
echo vout_peak_v = $&vpeak
echo settle_us = $&settle
echo vout_peak_good_v = $&vpeak_good
.endc

.end
