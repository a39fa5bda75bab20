* UNIT CURRENT SOURCE
* Nine segments in series make one long device, because the kit models stop at L 20 um
* and a single device of the same area sits in moderate inversion at 47 nA. The inner
* diffusions are shared and uncontacted, so they get no series resistance (nrd, nrs 0).
.subckt trimdac_unit d g s
X1 n1 g s s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 $ L 180 um in all, 0.2 % matching with the headroom left for dref at ss_cold
X2 n2 g n1 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0
X3 n3 g n2 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0
X4 n4 g n3 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0
X5 n5 g n4 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0
X6 n6 g n5 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0
X7 n7 g n6 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0
X8 n8 g n7 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0
X9 d g n8 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrs=0
.ends

* REFERENCE DIODE STACK
.subckt trimdac_ref d g s
X1 n1 g s s sky130_fd_pr__pfet_01v8 w=1.575 l=10 ad=0.45 as=0.45 pd=3.68 ps=3.68 nrd=0 $ half the unit length, in the unit's width bin; its W sets the step
X2 n2 g n1 s sky130_fd_pr__pfet_01v8 w=1.575 l=10 ad=0.45 as=0.45 pd=3.68 ps=3.68 nrd=0 nrs=0
X3 n3 g n2 s sky130_fd_pr__pfet_01v8 w=1.575 l=10 ad=0.45 as=0.45 pd=3.68 ps=3.68 nrd=0 nrs=0
X4 n4 g n3 s sky130_fd_pr__pfet_01v8 w=1.575 l=10 ad=0.45 as=0.45 pd=3.68 ps=3.68 nrd=0 nrs=0
X5 n5 g n4 s sky130_fd_pr__pfet_01v8 w=1.575 l=10 ad=0.45 as=0.45 pd=3.68 ps=3.68 nrd=0 nrs=0
X6 n6 g n5 s sky130_fd_pr__pfet_01v8 w=1.575 l=10 ad=0.45 as=0.45 pd=3.68 ps=3.68 nrd=0 nrs=0
X7 n7 g n6 s sky130_fd_pr__pfet_01v8 w=1.575 l=10 ad=0.45 as=0.45 pd=3.68 ps=3.68 nrd=0 nrs=0
X8 n8 g n7 s sky130_fd_pr__pfet_01v8 w=1.575 l=10 ad=0.45 as=0.45 pd=3.68 ps=3.68 nrd=0 nrs=0
X9 d g n8 s sky130_fd_pr__pfet_01v8 w=1.575 l=10 ad=0.45 as=0.45 pd=3.68 ps=3.68 nrs=0
.ends

* TRIM BIT INVERTER
.subckt trimdac_inv a y vdd vss
X1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L for low leakage
X2 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ least width, it drives one switch gate
.ends

.subckt trimdac t0 t1 t2 t3 t4 dref fa fb nc vdd vss

* REFERENCE DIODE
Xd0 dref dref vdd trimdac_ref $ sixteen stacks put the unit near 47 nA from the 2 uA reference
Xd1 dref dref vdd trimdac_ref
Xd2 dref dref vdd trimdac_ref
Xd3 dref dref vdd trimdac_ref
Xd4 dref dref vdd trimdac_ref
Xd5 dref dref vdd trimdac_ref
Xd6 dref dref vdd trimdac_ref
Xd7 dref dref vdd trimdac_ref
Xd8 dref dref vdd trimdac_ref
Xd9 dref dref vdd trimdac_ref
Xd10 dref dref vdd trimdac_ref
Xd11 dref dref vdd trimdac_ref
Xd12 dref dref vdd trimdac_ref
Xd13 dref dref vdd trimdac_ref
Xd14 dref dref vdd trimdac_ref
Xd15 dref dref vdd trimdac_ref

* BIT 0
Xu0 p0 dref vdd trimdac_unit $ one instance per unit, so every unit draws its own mismatch

* BIT 1
Xu1 p1 dref vdd trimdac_unit
Xu2 p1 dref vdd trimdac_unit

* BIT 2
Xu3 p2 dref vdd trimdac_unit
Xu4 p2 dref vdd trimdac_unit
Xu5 p2 dref vdd trimdac_unit
Xu6 p2 dref vdd trimdac_unit

* BIT 3
Xu7 p3 dref vdd trimdac_unit
Xu8 p3 dref vdd trimdac_unit
Xu9 p3 dref vdd trimdac_unit
Xu10 p3 dref vdd trimdac_unit
Xu11 p3 dref vdd trimdac_unit
Xu12 p3 dref vdd trimdac_unit
Xu13 p3 dref vdd trimdac_unit
Xu14 p3 dref vdd trimdac_unit

* BIT 4
Xu15 p4 dref vdd trimdac_unit
Xu16 p4 dref vdd trimdac_unit
Xu17 p4 dref vdd trimdac_unit
Xu18 p4 dref vdd trimdac_unit
Xu19 p4 dref vdd trimdac_unit
Xu20 p4 dref vdd trimdac_unit
Xu21 p4 dref vdd trimdac_unit
Xu22 p4 dref vdd trimdac_unit
Xu23 p4 dref vdd trimdac_unit
Xu24 p4 dref vdd trimdac_unit
Xu25 p4 dref vdd trimdac_unit
Xu26 p4 dref vdd trimdac_unit
Xu27 p4 dref vdd trimdac_unit
Xu28 p4 dref vdd trimdac_unit
Xu29 p4 dref vdd trimdac_unit
Xu30 p4 dref vdd trimdac_unit

* COMPLEMENTS
Xi0 t0 tb0 vdd vss trimdac_inv
Xi1 t1 tb1 vdd vss trimdac_inv
Xi2 t2 tb2 vdd vss trimdac_inv
Xi3 t3 tb3 vdd vss trimdac_inv
Xi4 t4 tb4 vdd vss trimdac_inv

* STEERING PAIRS, BIT HIGH TO A
Xa0 sa tb0 p0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vth leaves the unit its headroom, and the gate driven past the source keeps it from leaking
Xb0 sb t0 p0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa1 sa tb1 p1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb1 sb t1 p1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa2 sa tb2 p2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb2 sb t2 p2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa3 sa tb3 p3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider for eight units
Xb3 sb t3 p3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa4 sa tb4 p4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wider for sixteen units
Xb4 sb t4 p4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SUMMING DIODES
* Ten repeated devices a node, because m on a kit device draws one mismatch for all copies.
Xda0 sa sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten times the output device, the ratio sets the gain only
Xda1 sa sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xda2 sa sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xda3 sa sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xda4 sa sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xda5 sa sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xda6 sa sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xda7 sa sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xda8 sa sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xda9 sa sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdb0 sb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdb1 sb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdb2 sb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdb3 sb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdb4 sb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdb5 sb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdb6 sb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdb7 sb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdb8 sb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdb9 sb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 10:1 MIRRORS
Xma ca sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L against DIBL at low Vds, wide for weak inversion at 150 nA
Xmb cb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT CASCODES
Xca fa nc ca vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vth and wide, so the mirror keeps its Vds from the OTA cascode line
Xcb fb nc cb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
