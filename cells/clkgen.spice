.subckt clkgen_inv in out vdd vss wn=0.42 nlen=0.15 wp=0.84 plen=0.25
XN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ least width by default
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={plen} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ L 0.25 by default: at 0.15 it leaks about 50 nA/um at ff_hot
.ends clkgen_inv

.subckt clkgen_nor2 a b out vdd vss wn=0.42 nlen=0.15 wp=1.26 plen=0.25
XNA out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ least width
XNB out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ least width
XPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={plen} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, three times the nfet width
XPB out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l={plen} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, three times the nfet width
.ends clkgen_nor2

.subckt clkgen clk ckr gck ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss

* CLOCK RECEIVER
XR1 clk ckrn vdd vss clkgen_inv wn=0.42 nlen=2 wp=0.42 plen=2 $ long channel limits crowbar on the 10 ns pin edge
XR2 ckrn ckr vdd vss clkgen_inv $ sharp edge for the sequencer clock pins

* GATED CLOCK INPUT
XI1 gck gn vdd vss clkgen_inv $ least load on the clock gate
XI2 gn g vdd vss clkgen_inv wn=0.84 wp=1.68 $ drives the long-channel delay gates

* EARLY-PHASE DELAY
XD1A g gds vdd vss clkgen_inv wn=0.42 nlen=7 wp=0.84 plen=7 $ long channel sets the early-phase lead
XD1B gds gd vdd vss clkgen_inv wn=0.42 nlen=7 wp=0.84 plen=7 $ its gate area loads the stage before
XD1C gd gdn vdd vss clkgen_inv $ least width

* NON-OVERLAP CORE
XC1 gdn p2d p1 vdd vss clkgen_nor2 $ least width
XC2 gd p1d p2 vdd vss clkgen_nor2 $ least width
XC1N p1 p1n vdd vss clkgen_inv wn=0.84 wp=1.68 $ drives a delay gate and two outputs
XC2N p2 p2n vdd vss clkgen_inv wn=0.84 wp=1.68 $ drives a delay gate and two outputs
XF1A p1n p1ds vdd vss clkgen_inv wn=0.42 nlen=10 wp=0.84 plen=10 $ long channel sets the non-overlap
XF1B p1ds p1dn vdd vss clkgen_inv wn=0.42 nlen=10 wp=0.84 plen=10 $ its gate area loads the stage before
XF1C p1dn p1d vdd vss clkgen_inv $ least width
XF2A p2n p2ds vdd vss clkgen_inv wn=0.42 nlen=10 wp=0.84 plen=10 $ long channel sets the non-overlap
XF2B p2ds p2dn vdd vss clkgen_inv wn=0.42 nlen=10 wp=0.84 plen=10 $ its gate area loads the stage before
XF2C p2dn p2d vdd vss clkgen_inv $ least width

* EARLY PHASES
XE1 gn p1n e1 vdd vss clkgen_nor2 $ least width
XE2 g p2n e2 vdd vss clkgen_nor2 $ least width
XE1N e1 e1n vdd vss clkgen_inv $ drives one output stage
XE2N e2 e2n vdd vss clkgen_inv $ drives one output stage

* OUTPUT DRIVERS
XO1 p1n ph1 vdd vss clkgen_inv wn=0.84 wp=2.0 $ 0.5 pF of switch gates in a few ns
XO1B p1 ph1b vdd vss clkgen_inv wn=0.84 wp=2.0
XO2 p2n ph2 vdd vss clkgen_inv wn=0.84 wp=2.0
XO2B p2 ph2b vdd vss clkgen_inv wn=0.84 wp=2.0
XO1E e1n ph1e vdd vss clkgen_inv wn=0.84 wp=2.0
XO1EB e1 ph1eb vdd vss clkgen_inv wn=0.84 wp=2.0
XO2E e2n ph2e vdd vss clkgen_inv wn=0.84 wp=2.0
XO2EB e2 ph2eb vdd vss clkgen_inv wn=0.84 wp=2.0

.ends clkgen
