trim DAC gain path: input-referred shift of the output OTA as a follower from code 0 to code 31

* SUPPLY, ENABLE AND BIAS
* en is high from the start, so the operating point finds the bias running and no start-up
* falls inside the transient, where the long DAC stacks stopped some runs.
vdd vdd 0 {vdd}
venp enp 0 {vdd}
ren enp en 1k
xbias en nt pb pc nc vdd 0 bias

* TRIM DAC ON THE FOLLOWER'S FOLDING NODES, CODE 0 FIRST
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xdac t0 t1 t2 t3 t4 dref fa fb nc vdd 0 trimdac

* OUTPUT OTA AS A FOLLOWER AT MID-RAIL
rhalf1 vdd cm 100meg
rhalf2 cm 0 100meg
ccm cm 0 10p
x1 cm out out fa fb dref nt pb pc nc vdd 0 ota_trim
c1 out 0 2p

.option method=gear rshunt=1e12 $ the 1 Tohm shunt lets mismatch draws through the operating point, as in the trim procedure
.control
set num_threads=1
save v(out) v(cm) v(vdd) v(dref) v(x1.tail) v(xdac.sa) v(xdac.sb) v(xdac.ca) v(xdac.cb) vdd#branch
tran 0.5u 600u
let n = length(v(out))
let off0 = v(out)[n-1] - v(cm)[n-1]
let vv = v(vdd)[n-1]
let dref_v = v(dref)[n-1]
let tail_v = v(x1.tail)[n-1]
let sb_v = v(xdac.sb)[n-1]
let cb_v = v(xdac.cb)[n-1]
let idd_ua = -vdd#branch[n-1]*1e6
alter @vt0[dc] = $&vv
alter @vt1[dc] = $&vv
alter @vt2[dc] = $&vv
alter @vt3[dc] = $&vv
alter @vt4[dc] = $&vv
tran 0.5u 600u
let n = length(v(out))
let off31 = v(out)[n-1] - v(cm)[n-1]
let span_uv = (off31 - tran1.off0)*1e6
let step_in_uv = span_uv/31
let dref_v = tran1.dref_v
let tail_v = tran1.tail_v
let sb_v = tran1.sb_v
let cb_v = tran1.cb_v
let idd_ua = tran1.idd_ua
print span_uv step_in_uv dref_v tail_v sb_v cb_v idd_ua
.endc
.end
