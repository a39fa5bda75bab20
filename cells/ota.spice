.subckt ota inp inn out f1 f2 nt pb pc nc vdd vss

* TAIL
* Four copies of the reference unit rather than one wide device, because the
* narrow-width threshold shift skews a width ratio in weak inversion.
xmtail1 tail nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the bias reference unit, 0.3 uA
xmtail2 tail nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail3 tail nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail4 tail nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
xminp f1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ lvt for headroom at vcm 0.81 V, W L near 300 um2 for 0.7 mV offset
xminn f2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ matches xminp

* FOLDING SOURCES AND CASCODES
xmfold1 f1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=14 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ long L for gain at 85 C and 1.62 V, area for offset
xmfold2 f2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=14 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ matches xmfold1
xmpcas1 mg pc f1 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short L, wide for weak inversion and swing
xmpcas2 out pc f2 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmpcas1

* CASCODED MIRROR
xmncas1 mg nc s1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short L, wide for swing at the low output end
xmncas2 out nc s2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmncas1
xmmir1 s1 mg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long L against mirror mismatch
xmmir2 s2 mg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xmmir1
.ends ota
