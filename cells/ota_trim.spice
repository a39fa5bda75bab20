.subckt ota_trim inp inn out f1 f2 dref nt pb pc nc vdd vss

* TAIL
* 40 strings in parallel, each ten reference units in series under an lvt top device:
* 1.2 uA. Each kit device carries m and mult equal to its string count, so the kit scales
* its mismatch draw as that many separate devices.
xmtailc tail nt t0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40 $ lvt top device shields the string from its drain voltage
xmtail1 t0 nt t1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40 $ reference unit geometry
xmtail2 t1 nt t2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
xmtail3 t2 nt t3 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
xmtail4 t3 nt t4 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
xmtail5 t4 nt t5 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
xmtail6 t5 nt t6 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
xmtail7 t6 nt t7 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
xmtail8 t7 nt t8 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
xmtail9 t8 nt t9 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
xmtail10 t9 nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40

* TRIM REFERENCE COPY
* Ten strings of the tail's own kind, so the DAC reference is a quarter of the tail current
* by count and the beta multiplier's current cancels from the trim step. Its drain sits at
* the DAC's reference diode (0.25 to 0.6 V at 27 C), not at the tail's voltage, and the top
* device holds the ratio within 0.05% over the supply range.
xmcopyc dref nt c0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ drain at the DAC reference diode
xmcopy1 c0 nt c1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
xmcopy2 c1 nt c2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
xmcopy3 c2 nt c3 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
xmcopy4 c3 nt c4 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
xmcopy5 c4 nt c5 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
xmcopy6 c5 nt c6 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
xmcopy7 c6 nt c7 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
xmcopy8 c7 nt c8 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
xmcopy9 c8 nt c9 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
xmcopy10 c9 nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10

* INPUT PAIR
xminp f1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ weak inversion, so gm follows the tail current
xminn f2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ matches xminp

* FOLDING SOURCES AND CASCODES
xmfold1 f1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=14 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmfold2 f2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=14 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmpcas1 mg pc f1 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpcas2 out pc f2 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CASCODED MIRROR
xmncas1 mg nc s1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmncas2 out nc s2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmmir1 s1 mg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmmir2 s2 mg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ota_trim
