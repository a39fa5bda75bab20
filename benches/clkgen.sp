clock generator: non-overlap and early-phase lead under the array's switch load

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclock clkin 0 pulse(0 {vdd} 18.75u 10n 10n 12.49u 25u)
rclock clkin clk 1k

* GENERATOR
* The gated-clock input is tied to the receiver output, as the clock gate passes it once enabled.
xclk clk ckr ckr ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd 0 clkgen

* HALF-SUPPLY LEVEL FOR THE CROSSINGS
rhalf1 vdd half 100meg
rhalf2 half 0 100meg

* PHASE LOADS
* Switch gates of the four sections and the phase lines across the array, estimates.
cph1 ph1 0 0.65p
cph1b ph1b 0 0.65p
cph2 ph2 0 0.65p
cph2b ph2b 0 0.65p
cph1e ph1e 0 0.2p
cph1eb ph1eb 0 0.2p
cph2e ph2e 0 0.2p
cph2eb ph2eb 0 0.2p

.control
set num_threads=1
save v(half) v(ph1) v(ph2) v(ph1e) v(ph2e) v(ph1b) v(ph2b) i(vdd)
tran 1n 110u 50u

* NON-OVERLAP
meas tran ph1_fall when v(ph1)=v(half) fall=1
meas tran ph2_rise when v(ph2)=v(half) rise=1 from=ph1_fall
meas tran ph2_fall when v(ph2)=v(half) fall=1 from=ph2_rise
meas tran ph1_rise when v(ph1)=v(half) rise=1 from=ph2_fall
let gap12_ns = (ph2_rise - ph1_fall)*1e9
let gap21_ns = (ph1_rise - ph2_fall)*1e9

* EARLY-PHASE LEAD
meas tran ph1e_fall when v(ph1e)=v(half) fall=1 from=50u
meas tran ph1_fall2 when v(ph1)=v(half) fall=1 from=50u
meas tran ph2e_fall when v(ph2e)=v(half) fall=1 from=50u
meas tran ph2_fall2 when v(ph2)=v(half) fall=1 from=50u
let lead1_ns = (ph1_fall2 - ph1e_fall)*1e9
let lead2_ns = (ph2_fall2 - ph2e_fall)*1e9

* SUPPLY CURRENT
meas tran isup avg i(vdd) from=60u to=110u
let idd_ua = -isup*1e6

print gap12_ns gap21_ns lead1_ns lead2_ns idd_ua
.endc
.end
