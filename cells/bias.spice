.subckt bias en nt pb pc nc dref vdd vss

* ENABLE COMPLEMENT
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small enable inverter, it drives only the clamps
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small enable inverter, it drives only the clamps

* BETA MULTIPLIER
xmref nt nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference unit, 0.3 uA, copied by every tail
xmbeta pm nt rs vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ eight units wide, K = 8 sets the weak-inversion beta multiplier
xmpref nt pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for mirror accuracy at the low branch current
xmpdio pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmpref
xr1 rs r1 vss sky130_fd_pr__res_high_po_0p35 l=62 $ res_high_po keeps its temperature coefficient in ngspice
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=62
xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=62
xr4 r3 vss vss sky130_fd_pr__res_high_po_0p35 l=62

* START-UP
* The pull-up gates sit on nt, so they conduct hard from the zero-current state
* and drop to tens of nA once the reference runs and xmsdn holds kick low.
xmsen su1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up gated off by enable
xmsup1 su2 nt su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ very long L, weak pull-up once running (about 140 nA at ff_hot, 5 nA at ss_cold)
xmsup2 kick nt su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ very long L, weak pull-up once running
xmsdn kick nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the reference to switch the kick off
xmskick pm kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the PMOS gate low from the zero-current state

* FOLDING SOURCE LINE
xmpbn1 pb nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference unit copy, four give 1.2 uA for the pb line
xmpbn2 pb nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpbn3 pb nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpbn4 pb nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=14 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ same size as the OTA folding source it sets

* PMOS CASCODE LINE
* xmpcs has the folding source's length, so the folding headroom follows that
* device's saturation voltage over temperature and process.
xmpcn pc nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L, small current for the cascode line
xmpcd pc pc zc vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ self-cascode upper device
xmpcs zc pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ self-cascode lower device, sets headroom of the folding source

* NMOS CASCODE LINE
xmncp nc pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=14 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ long L, small current for the cascode line
xmncd nc nc yc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ self-cascode upper device
xmncs yc nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ self-cascode lower device, sets headroom of the mirror

* VBE OVER R
* The input pair's gm follows the reference over R, so a step from the reference alone would
* follow absolute temperature. Vbe over a resistor of the same poly falls with temperature and
* cancels that slope, so the step holds still over temperature.
xmvp1 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt and wide, the pair below keeps its Vds at ss_cold and -20 C
xmvp2 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches xmvp1
xmvn1 vn vn ve vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal Vgs copies the emitter onto the resistor
xmvn2 vp vn vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmvn1
xqv vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
xrv1 vr rv1 vss sky130_fd_pr__res_high_po_0p35 l=200 $ 2.5 Mohm, about 0.25 uA at 27 C
xrv2 rv1 rv2 vss sky130_fd_pr__res_high_po_0p35 l=200
xrv3 rv2 rv3 vss sky130_fd_pr__res_high_po_0p35 l=200
xrv4 rv3 rv4 vss sky130_fd_pr__res_high_po_0p35 l=200
xrv5 rv4 rv5 vss sky130_fd_pr__res_high_po_0p35 l=200
xrv6 rv5 rv6 vss sky130_fd_pr__res_high_po_0p35 l=200
xrv7 rv6 rv7 vss sky130_fd_pr__res_high_po_0p35 l=200
xrv8 rv7 rv8 vss sky130_fd_pr__res_high_po_0p35 l=200
xrv9 rv8 rv9 vss sky130_fd_pr__res_high_po_0p35 l=200
xrv10 rv9 rv10 vss sky130_fd_pr__res_high_po_0p35 l=200
xrv11 rv10 rv11 vss sky130_fd_pr__res_high_po_0p35 l=200
xrv12 rv11 rv12 vss sky130_fd_pr__res_high_po_0p35 l=200
xrv13 rv12 rv13 vss sky130_fd_pr__res_high_po_0p35 l=200
xrv14 rv13 vss vss sky130_fd_pr__res_high_po_0p35 l=200

* VBE CELL START-UP
xmvsen vs1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gated off by enable
xmvsup vkick vn vs1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ very long L, weak pull-up once running
xmvsdn vkick vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches the kick off once vn is up
xmvskick vp vkick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the PMOS gate low from the zero-current state

* TRIM REFERENCE
* Four reference units for the part that follows absolute temperature, and three times the
* Vbe current for the part that falls, about 2 uA in all at 27 C. The copies are many and
* large because their mismatch against the bilinear OTA's tail moves the trim step.
xmdref1 dref nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four reference units, so the copy matches the OTA tails as four tail units do
xmdref2 dref nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdref3 dref nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdref4 dref nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvcp vd vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ copies the Vbe current
xmvd1 vd vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units take the Vbe current
xmvd2 vd vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvd3 vd vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvd4 vd vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdvbe1 dref vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twelve of four units, the ratio sets the slope
xmdvbe2 dref vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdvbe3 dref vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdvbe4 dref vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdvbe5 dref vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdvbe6 dref vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdvbe7 dref vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdvbe8 dref vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdvbe9 dref vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdvbe10 dref vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdvbe11 dref vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdvbe12 dref vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* POWER-DOWN CLAMPS
xmclnt nt enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, short L, only needs to pull the line to vss
xmclnc nc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vss when disabled
xmclk kick enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vss when disabled
xmclpb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vdd when disabled
xmclpc pc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vdd when disabled
xmclpm pm en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vdd when disabled
xmclvp vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vdd when disabled
xmclvn vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vss when disabled
xmclvk vkick enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vss when disabled
xmclvd vd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vss when disabled
.ends bias
