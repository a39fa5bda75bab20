bias start-up from the supply ramp with seven ota loads

* SUPPLY RAMP AND ENABLE TIED HIGH
vdd vdd 0 pwl(0 0 10u {vdd})
ren vdd en 1k

* BIAS
xbias en nt pb pc nc vdd 0 bias

* MID-RAIL INPUTS
bcm cmsrc 0 v = v(vdd)/2
rcm cmsrc cm 1k

* SEVEN OTA LOADS AS FOLLOWERS, THE LAST THE OUTPUT OTA
x1 cm out1 out1 f11 f21 nt pb pc nc vdd 0 ota
x2 cm out2 out2 f12 f22 nt pb pc nc vdd 0 ota
x3 cm out3 out3 f13 f23 nt pb pc nc vdd 0 ota
x4 cm out4 out4 f14 f24 nt pb pc nc vdd 0 ota
x5 cm out5 out5 f15 f25 nt pb pc nc vdd 0 ota
x6 cm out6 out6 f16 f26 nt pb pc nc vdd 0 ota
x7 cm out7 out7 f17 f27 dref nt pb pc nc vdd 0 ota_trim
xmdload dref dref vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ stands for the DAC's reference diode
c1 out1 0 2p
c2 out2 0 2p
c3 out3 0 2p
c4 out4 0 2p
c5 out5 0 2p
c6 out6 0 2p
c7 out7 0 2p

* ESTIMATED WIRE LOADS OF THE BIAS LINES
cwnt nt 0 0.3p
cwpb pb 0 0.3p
cwpc pc 0 0.3p
cwnc nc 0 0.3p

.control
set num_threads=1
save vdd vdd#branch @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.x7.xmtail1.msky130_fd_pr__nfet_01v8[id]
tran 0.2u 200u

* REFERENCE CURRENT SETTLING
let iref = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let n = length(iref)
let ifinal = iref[n-1]
let outside = abs(iref - ifinal) gt 0.05*abs(ifinal)
let tlast = vecmax(outside*time)
let time_us = (tlast - 10u)*1e6
if time_us < 0
  let time_us = 0
end
* A reference that never started reads as unsettled for the whole run.
if ifinal < 10n
  let time_us = 190
end
let iref_ua = ifinal*1e6

* ONE TAIL FOR INFORMATION
let itail = @m.x7.xmtail1.msky130_fd_pr__nfet_01v8[id]
let tfinal = itail[n-1]
let tout = abs(itail - tfinal) gt 0.05*abs(tfinal)
let tail_us = (vecmax(tout*time) - 10u)*1e6
if tail_us < 0
  let tail_us = 0
end

* Trapezoidal integration rings on the capacitive supply current, so it is averaged over the last 20 us.
let late = time ge 180u
let idd_ua = -1e6*mean(i(vdd)*late)/mean(late)
echo "time_us = $&time_us"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
echo "tail_us = $&tail_us"
.endc
.end
