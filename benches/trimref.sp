trim reference current over the input pair's gm, the temperature behaviour of the trim step

* SUPPLY, ENABLE AND BIAS
vdd vdd 0 {vdd}
venp enp 0 pwl(0 0 20u 0 20.01u {vdd})
ren enp en 1k
xbias en nt pb pc nc dref vdd 0 bias
vdl vdd vdl 0
xmdload dref dref vdl vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stands for the DAC's reference diode

* ONE OTA AS A FOLLOWER AT MID-RAIL
rhalf1 vdd cm 100meg
rhalf2 cm 0 100meg
ccm cm 0 10p
x1 cm out1 out1 f11 f21 nt pb pc nc vdd 0 ota
c1 out1 0 2p

.option method=gear
.control
set num_threads=1
save all @m.x1.xminp.msky130_fd_pr__nfet_01v8_lvt[gm]
tran 0.2u 300u
let idref = i(vdl)
let gm = @m.x1.xminp.msky130_fd_pr__nfet_01v8_lvt[gm]
meas tran idref_avg avg idref from=250u to=300u
meas tran gm_avg avg gm from=250u to=300u
let idref_na = idref_avg*1e9
let gm_us = gm_avg*1e6
let ratio_mv = idref_avg/gm_avg*1e3
let n = length(idref)
let vbe_v = v(xbias.ve)[n-1]
let vres_v = v(xbias.vr)[n-1]
print idref_na gm_us ratio_mv vbe_v vres_v
.endc
.end
