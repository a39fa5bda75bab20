trim DAC gain path: input-referred level of the output OTA as a follower at each trim code

* SUPPLY, ENABLE AND BIAS
* en is high from the start, so the operating point finds the bias running and no start-up
* falls inside the transient, where the long DAC stacks stopped some runs.
vdd vdd 0 {vdd}
venp enp 0 {vdd}
ren enp en 1k
xbias en nt pb pc nc vdd 0 bias

* TRIM DAC ON THE FOLLOWER'S FOLDING NODES
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xdac t0 t1 t2 t3 t4 dref fa fb nc en vdd 0 trimdac

* OUTPUT OTA AS A FOLLOWER AT MID-RAIL
rhalf1 vdd cm 100meg
rhalf2 cm 0 100meg
ccm cm 0 10p
x1 cm out out fa fb dref nt pb pc nc vdd 0 ota_trim
c1 out 0 2p

.option method=gear rshunt=1e12 $ the 1 Tohm shunt lets mismatch draws through the operating point, as in the trim procedure

* Each code is read at the end of a transient that starts from that code's own operating
* point, so no settling from the previous code enters the reading.
.control
set num_threads=1
save v(out) v(cm) v(vdd) v(dref) v(x1.tail) v(xdac.sb) v(xdac.cb) vdd#branch
op
let supply = v(vdd)
set supply = "$&supply"
foreach code 0 1 2 3 4 7 8 15 16 23 24 31
  let rest = $code
  foreach source vt0 vt1 vt2 vt3 vt4
    let level = (rest - 2*floor(rest/2))*$supply
    alter @$source[dc] = $&level
    let rest = floor(rest/2)
  end
  tran 1u 300u
  let n = length(v(out))
  let offset_uv = (v(out)[n-1] - v(cm)[n-1])*1e6
  echo "off_uv_c$code = $&offset_uv"
end
let dref_v = v(dref)[n-1]
let tail_v = v(x1.tail)[n-1]
let sb_v = v(xdac.sb)[n-1]
let cb_v = v(xdac.cb)[n-1]
let idd_ua = -vdd#branch[n-1]*1e6
print dref_v tail_v sb_v cb_v idd_ua
.endc
.end
