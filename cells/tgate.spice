.subckt tgate a b on onb vdd vss wn=2.5 wp=2.5

* SWITCH PAIR
XN a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ lvt with L 0.5 for overdrive at mid-rail, ss_cold
XP a onb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ L 0.18: at 0.5 the threshold opens a gap near vcm+0.2 at ss_cold, at 0.15 it leaks
.ends tgate
