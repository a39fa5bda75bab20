ota open-loop gain, unity-gain frequency and phase margin

* SUPPLY, ENABLE AND BIAS
vdd vdd 0 {vdd}
ven enp 0 {vdd}
ren enp en 1k
xbias en nt pb pc nc vdd 0 bias

* INPUT AT MID-RAIL
vin inp 0 dc {vdd/2} ac 1

* ONE OTA PER OUTPUT LEVEL
* Each inverting input is held by a servo that puts the output at its level, through an inductor
* that opens the loop above a few microhertz, so AC sees the open-loop gain.
.param swing=0.4
xlo inp innlo outlo f1lo f2lo nt pb pc nc vdd 0 ota
xmid inp innmid outmid f1mid f2mid nt pb pc nc vddmid 0 ota
xhi inp innhi outhi f1hi f2hi nt pb pc nc vdd 0 ota
vmid vdd vddmid 0
clo outlo 0 5p
cmid outmid 0 5p
chi outhi 0 5p
bsrvlo srvlo 0 v = v(outlo) + {swing}
bsrvmid srvmid 0 v = v(outmid)
bsrvhi srvhi 0 v = v(outhi) - {swing}
llo srvlo innlo 1g
lmid srvmid innmid 1g
lhi srvhi innhi 1g
cacl innlo 0 1
cacm innmid 0 1
cach innhi 0 1

.control
set num_threads=1
op
let iota_ua = i(vmid)*1e6
let vos_mv = (v(outmid) - v(inp))*1e3
let vlo = v(outlo)
let vhi = v(outhi)
echo "iota_ua = $&iota_ua"
echo "vos_mv = $&vos_mv"
echo "vout_lo = $&vlo"
echo "vout_hi = $&vhi"

ac dec 40 0.01 100meg
meas ac gain_lo_db find vdb(outlo) at=0.01
meas ac gain_mid_db find vdb(outmid) at=0.01
set gain_mid = $&gain_mid_db
meas ac gain_hi_db find vdb(outhi) at=0.01
meas ac ugf_hz when vdb(outmid)=0 fall=1
let phmid = 180/pi*cph(outmid)
meas ac ph_deg find phmid at=ugf_hz
let ugf_khz = ugf_hz/1e3
let pm_deg = 180 + ph_deg
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"

alter vin acmag=0
alter vdd acmag=1
ac dec 10 0.01 1
meas ac gsup_db find vdb(outmid) at=0.01
let psrr_db = $gain_mid - gsup_db
echo "psrr_db = $&psrr_db"
.endc
.end
