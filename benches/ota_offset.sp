ota input offset of seven followers, for its drift with temperature

* SUPPLY, ENABLE AND BIAS
vdd vdd 0 {vdd}
ren vdd en 1k
xbias en nt pb pc nc vdd 0 bias

* MID-RAIL INPUT
rhalf1 vdd cm 100meg
rhalf2 cm 0 100meg
ccm cm 0 10p

* FOLLOWERS
x1 cm o1 o1 f11 f21 nt pb pc nc vdd 0 ota
x2 cm o2 o2 f12 f22 nt pb pc nc vdd 0 ota
x3 cm o3 o3 f13 f23 nt pb pc nc vdd 0 ota
x4 cm o4 o4 f14 f24 nt pb pc nc vdd 0 ota
x5 cm o5 o5 f15 f25 nt pb pc nc vdd 0 ota
x6 cm o6 o6 f16 f26 nt pb pc nc vdd 0 ota
x7 cm o7 o7 f17 f27 nt pb pc nc vdd 0 ota
c1 o1 0 2p
c2 o2 0 2p
c3 o3 0 2p
c4 o4 0 2p
c5 o5 0 2p
c6 o6 0 2p
c7 o7 0 2p

.option method=gear
.control
set num_threads=1
save v(cm) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)
tran 1u 200u
let n = length(v(cm))
let vos1_mv = (v(o1)[n-1] - v(cm)[n-1])*1e3
let vos2_mv = (v(o2)[n-1] - v(cm)[n-1])*1e3
let vos3_mv = (v(o3)[n-1] - v(cm)[n-1])*1e3
let vos4_mv = (v(o4)[n-1] - v(cm)[n-1])*1e3
let vos5_mv = (v(o5)[n-1] - v(cm)[n-1])*1e3
let vos6_mv = (v(o6)[n-1] - v(cm)[n-1])*1e3
let vos7_mv = (v(o7)[n-1] - v(cm)[n-1])*1e3
print vos1_mv vos2_mv vos3_mv vos4_mv vos5_mv vos6_mv vos7_mv
.endc
.end
