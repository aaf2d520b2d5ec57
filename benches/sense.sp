* sense pair of pass_pair, both segments diode-connected at the sense current

.param im = 1440u

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* main parts off, drains held at the output level
vvout vout 0 1.2
vrdrain rdrain 0 1.2

* both sense segments diode-connected, each sunk by I_m
xdut vdd vdd vss vout vdd sdrain sdrain vdd rdrain rsdrain rsdrain pass_pair
isense sdrain 0 {im}
iref rsdrain 0 {im}

.control
op
let vd_stressed = v(sdrain)
let vd_reference = v(rsdrain)
let dv = (v(sdrain) - v(rsdrain)) * 1000
let vsg = v(vdd) - v(sdrain)
echo vd_stressed_v = $&vd_stressed
echo vd_reference_v = $&vd_reference
echo dv_mv = $&dv
echo vsg_v = $&vsg
.endc

.end
