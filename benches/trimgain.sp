trim DAC gain path: input-referred shift of one OTA follower from code 0 to code 31

* SUPPLY, ENABLE AND BIAS
vdd vdd 0 {vdd}
venp enp 0 pwl(0 0 20u 0 20.01u {vdd})
ren enp en 1k
xbias en nt pb pc nc dref vdd 0 bias

* TRIM DAC ON THE FOLLOWER'S FOLDING NODES, CODE 0 FIRST
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xdac t0 t1 t2 t3 t4 dref fa fb nc vdd 0 trimdac

* ONE OTA AS A FOLLOWER AT MID-RAIL
rhalf1 vdd cm 100meg
rhalf2 cm 0 100meg
ccm cm 0 10p
x1 cm out out fa fb nt pb pc nc vdd 0 ota
c1 out 0 2p

.option method=gear rshunt=1e12 $ the 1 Tohm shunt lets mismatch draws past the enable edge, as in the trim procedure
.control
set num_threads=1
save v(out) v(cm) v(vdd)
tran 0.5u 400u
let n = length(v(out))
let off0 = v(out)[n-1] - v(cm)[n-1]
let vv = v(vdd)[n-1]
alter @vt0[dc] = $&vv
alter @vt1[dc] = $&vv
alter @vt2[dc] = $&vv
alter @vt3[dc] = $&vv
alter @vt4[dc] = $&vv
tran 0.5u 400u
let n = length(v(out))
let off31 = v(out)[n-1] - v(cm)[n-1]
let span_uv = (off31 - tran1.off0)*1e6
let step_in_uv = span_uv/31
print span_uv step_in_uv
.endc
.end
