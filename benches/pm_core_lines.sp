bias line currents and source impedance under seven ota loads and the trim dac

* BIAS
xbias vdd nt pb pc nc vdd 0 bias
vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* SEVEN OTAS
* lq2, hq and bl as followers, the trim DAC on the last at mid code, and lq1 as drawn in
* its schematic, held in ph1 with its input on vcm through the probe source.
x1 vcm out1 out1 fa1 fb1 nt pb pc nc vdd 0 ota
x2 vcm out2 out2 fa2 fb2 nt pb pc nc vdd 0 ota
x3 vcm out3 out3 fa3 fb3 nt pb pc nc vdd 0 ota
x4 vcm out4 out4 fa4 fb4 nt pb pc nc vdd 0 ota
x5 vcm out5 out5 fa5 fb5 dref nt pb pc nc vdd 0 ota_trim
xdac 0 0 0 0 vdd dref fa5 fb5 nc vdd vdd 0 trimdac
xlq1 in lq1out vcm vdd 0 0 vdd vdd 0 0 vdd 0 vdd nt pb pc nc vdd 0 sec_lq1
vin in vcm dc 0 ac 0

* FEED-IN CAPACITOR ALONE
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=44 mult=44
vcu cu 0 dc 0 ac 0

* LINE PROBES
int vdd nt dc 0 ac 0
ipb vdd pb dc 0 ac 0
ipc vdd pc dc 0 ac 0
inc vdd nc dc 0 ac 0

.save @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmpbd.msky130_fd_pr__pfet_01v8[id]
.save @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[id]
.save v(nt) v(pb) v(pc) v(nc) v(in) v(xlq1.vg2) i(vcu)

.control
set num_threads=1

* BRANCH CURRENTS
op
let nt_ua = 1e6*abs(@m.xbias.xmref.msky130_fd_pr__nfet_01v8[id])
let pb_ua = 1e6*abs(@m.xbias.xmpbd.msky130_fd_pr__pfet_01v8[id])
let pc_ua = 1e6*abs(@m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[id])
let nc_ua = 1e6*abs(@m.xbias.xmncd.msky130_fd_pr__nfet_01v8[id])
let vnt = v(nt)
let vpb = v(pb)
let vpc = v(pc)
let vnc = v(nc)
echo "i_nt_ua = $&nt_ua"
echo "i_pb_ua = $&pb_ua"
echo "i_pc_ua = $&pc_ua"
echo "i_nc_ua = $&nc_ua"
echo "v_nt = $&vnt"
echo "v_pb = $&vpb"
echo "v_pc = $&vpc"
echo "v_nc = $&vnc"

* SOURCE IMPEDANCE OF EACH LINE
alter @int[acmag] = 1
ac lin 1 10 10
let zk = abs(v(nt))/1e3
let phase = 180/pi*cph(v(nt))
echo "z_nt_10hz_kohm = $&zk"
echo "ph_nt_10hz_deg = $&phase"
ac lin 1 100k 100k
let zk = abs(v(nt))/1e3
let phase = 180/pi*cph(v(nt))
echo "z_nt_100khz_kohm = $&zk"
echo "ph_nt_100khz_deg = $&phase"
ac lin 1 300k 300k
let zk = abs(v(nt))/1e3
let phase = 180/pi*cph(v(nt))
echo "z_nt_300khz_kohm = $&zk"
echo "ph_nt_300khz_deg = $&phase"
ac lin 1 1meg 1meg
let zk = abs(v(nt))/1e3
let phase = 180/pi*cph(v(nt))
echo "z_nt_1mhz_kohm = $&zk"
echo "ph_nt_1mhz_deg = $&phase"
alter @int[acmag] = 0

alter @ipb[acmag] = 1
ac lin 1 10 10
let zk = abs(v(pb))/1e3
let phase = 180/pi*cph(v(pb))
echo "z_pb_10hz_kohm = $&zk"
echo "ph_pb_10hz_deg = $&phase"
ac lin 1 100k 100k
let zk = abs(v(pb))/1e3
let phase = 180/pi*cph(v(pb))
echo "z_pb_100khz_kohm = $&zk"
echo "ph_pb_100khz_deg = $&phase"
ac lin 1 300k 300k
let zk = abs(v(pb))/1e3
let phase = 180/pi*cph(v(pb))
echo "z_pb_300khz_kohm = $&zk"
echo "ph_pb_300khz_deg = $&phase"
ac lin 1 1meg 1meg
let zk = abs(v(pb))/1e3
let phase = 180/pi*cph(v(pb))
echo "z_pb_1mhz_kohm = $&zk"
echo "ph_pb_1mhz_deg = $&phase"
alter @ipb[acmag] = 0

alter @ipc[acmag] = 1
ac lin 1 10 10
let zk = abs(v(pc))/1e3
let phase = 180/pi*cph(v(pc))
echo "z_pc_10hz_kohm = $&zk"
echo "ph_pc_10hz_deg = $&phase"
ac lin 1 100k 100k
let zk = abs(v(pc))/1e3
let phase = 180/pi*cph(v(pc))
echo "z_pc_100khz_kohm = $&zk"
echo "ph_pc_100khz_deg = $&phase"
ac lin 1 300k 300k
let zk = abs(v(pc))/1e3
let phase = 180/pi*cph(v(pc))
echo "z_pc_300khz_kohm = $&zk"
echo "ph_pc_300khz_deg = $&phase"
ac lin 1 1meg 1meg
let zk = abs(v(pc))/1e3
let phase = 180/pi*cph(v(pc))
echo "z_pc_1mhz_kohm = $&zk"
echo "ph_pc_1mhz_deg = $&phase"
alter @ipc[acmag] = 0

alter @inc[acmag] = 1
ac lin 1 10 10
let zk = abs(v(nc))/1e3
let phase = 180/pi*cph(v(nc))
echo "z_nc_10hz_kohm = $&zk"
echo "ph_nc_10hz_deg = $&phase"
ac lin 1 100k 100k
let zk = abs(v(nc))/1e3
let phase = 180/pi*cph(v(nc))
echo "z_nc_100khz_kohm = $&zk"
echo "ph_nc_100khz_deg = $&phase"
ac lin 1 300k 300k
let zk = abs(v(nc))/1e3
let phase = 180/pi*cph(v(nc))
echo "z_nc_300khz_kohm = $&zk"
echo "ph_nc_300khz_deg = $&phase"
ac lin 1 1meg 1meg
let zk = abs(v(nc))/1e3
let phase = 180/pi*cph(v(nc))
echo "z_nc_1mhz_kohm = $&zk"
echo "ph_nc_1mhz_deg = $&phase"
alter @inc[acmag] = 0
* NEXT SECTION VIRTUAL GROUND
* The ratio of vg2 to the input across cu gives the impedance at lq1's vg2, read as a
* conductance and a capacitance at 250 kHz, near the core's output unity-gain frequency.
* The capacitance comes out negative, since the OTA's gain falls with frequency, and its
* susceptance is near a twentieth of the conductance, so pm_core takes the resistance alone.
alter @vcu[acmag] = 1
alter @vin[acmag] = 1
ac lin 1 250k 250k
let omega = 2*pi*250e3
let cu = abs(i(vcu))/omega
let ratio = v(xlq1.vg2)/v(in)
let zvg = ratio/(1 - ratio)/j(omega*cu)
let yvg = 1/zvg
let rvg = 1e-3/real(yvg)
let cvg = 1e15*imag(yvg)/omega
let cuf = cu*1e12
echo "cu_pf = $&cuf"
echo "r_vg2_kohm = $&rvg"
echo "c_vg2_ff = $&cvg"
.endc
.end
