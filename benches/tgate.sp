tgate on-resistance over the signal range

* SUPPLIES AND GATES
vdd vdd 0 {vdd}
vss vss 0 0
von on 0 {vdd}
vonb onb 0 0

* SWITCH UNDER TEST
* b sits 1 mV above a, so the current in vprobe gives the resistance.
vcm cm 0 {vdd/2}
vsig a cm 0
vdelta b2 a 1m
vprobe b2 b 0
xsw a b on onb vdd vss tgate

.control
set num_threads=1
dc vsig -0.4 0.4 0.01
let ron = 1e-3/abs(i(vprobe))/1e3
meas dc ron_max_kohm max ron
meas dc ron_mid_kohm find ron at=0
.endc
.end
