.subckt bias en nt pb pc nc vdd vss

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
* Four reference units into a full folding source. The line carries the gates of fourteen
* folding sources (about 45 pF), and from one unit into a quarter-size diode it slewed for
* about 100 us after enable at ss_cold, which held the OTAs off past the wake-up budget.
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

* POWER-DOWN CLAMPS
xmclnt nt enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, short L, only needs to pull the line to vss
xmclnc nc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vss when disabled
xmclk kick enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vss when disabled
xmclpb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vdd when disabled
xmclpc pc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vdd when disabled
xmclpm pm en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vdd when disabled
.ends bias
