* UNIT CURRENT SOURCE
* Nine segments in series make one long device, because the kit models stop at L 20 um
* and a single device of the same area sits in moderate inversion at 47 nA. The inner
* diffusions are shared and uncontacted, so they get no series resistance (nrd, nrs 0).
* A stack of n units is one device a segment with m and mult both n: the kit scales its
* mismatch draw by 1/sqrt(mult), so the stack's current spreads as the sum of n separate
* units (checked on 40 draws: 16 units 0.060 %, one stack of 16 0.051 %), at a ninth of
* the devices that n separate stacks would put into every whole-circuit simulation.
.subckt trimdac_unit d g s n=1
X1 n1 g s s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 m={n} mult={n} $ L 180 um in all, 0.2 % matching with the headroom left for dref at ss_cold
X2 n2 g n1 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X3 n3 g n2 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X4 n4 g n3 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X5 n5 g n4 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X6 n6 g n5 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X7 n7 g n6 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X8 n8 g n7 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X9 d g n8 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrs=0 m={n} mult={n}
.ends

* REFERENCE DIODE STACK, n in parallel
.subckt trimdac_ref d g s n=1
X1 n1 g s s sky130_fd_pr__pfet_01v8 w=1.64 l=10 ad=0.476 as=0.476 pd=3.86 ps=3.86 nrd=0 m={n} mult={n} $ half the unit length, in the unit's width bin; its W sets the step
X2 n2 g n1 s sky130_fd_pr__pfet_01v8 w=1.64 l=10 ad=0.476 as=0.476 pd=3.86 ps=3.86 nrd=0 nrs=0 m={n} mult={n}
X3 n3 g n2 s sky130_fd_pr__pfet_01v8 w=1.64 l=10 ad=0.476 as=0.476 pd=3.86 ps=3.86 nrd=0 nrs=0 m={n} mult={n}
X4 n4 g n3 s sky130_fd_pr__pfet_01v8 w=1.64 l=10 ad=0.476 as=0.476 pd=3.86 ps=3.86 nrd=0 nrs=0 m={n} mult={n}
X5 n5 g n4 s sky130_fd_pr__pfet_01v8 w=1.64 l=10 ad=0.476 as=0.476 pd=3.86 ps=3.86 nrd=0 nrs=0 m={n} mult={n}
X6 n6 g n5 s sky130_fd_pr__pfet_01v8 w=1.64 l=10 ad=0.476 as=0.476 pd=3.86 ps=3.86 nrd=0 nrs=0 m={n} mult={n}
X7 n7 g n6 s sky130_fd_pr__pfet_01v8 w=1.64 l=10 ad=0.476 as=0.476 pd=3.86 ps=3.86 nrd=0 nrs=0 m={n} mult={n}
X8 n8 g n7 s sky130_fd_pr__pfet_01v8 w=1.64 l=10 ad=0.476 as=0.476 pd=3.86 ps=3.86 nrd=0 nrs=0 m={n} mult={n}
X9 d g n8 s sky130_fd_pr__pfet_01v8 w=1.64 l=10 ad=0.476 as=0.476 pd=3.86 ps=3.86 nrs=0 m={n} mult={n}
.ends

* TRIM BIT INVERTER
.subckt trimdac_inv a y vdd vss
X1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L for low leakage
X2 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ least width, it drives one switch gate
.ends

.subckt trimdac t0 t1 t2 t3 t4 dref fa fb nc vdd vss

* REFERENCE DIODE
Xd dref dref vdd trimdac_ref n=16 $ sixteen stacks' worth put the unit a few percent under 47 nA from the 2 uA reference

* BINARY-WEIGHTED BITS
Xu0 p0 dref vdd trimdac_unit n=1 $ one stack a bit, so every bit draws its own mismatch
Xu1 p1 dref vdd trimdac_unit n=2
Xu2 p2 dref vdd trimdac_unit n=4
Xu3 p3 dref vdd trimdac_unit n=8
Xu4 p4 dref vdd trimdac_unit n=16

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
* One kit device a node with m and mult both 40: the kit scales its mismatch by
* 1/sqrt(mult), so it draws as forty separate devices would, at one device in the netlist.
Xda sa sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40 $ forty times the output unit; the 10:1 ratio sets the gain only
Xdb sb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40

* 10:1 MIRRORS
Xma ca sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ four units: the 10:1 gain mismatch halves against one unit; long L against DIBL at low Vds
Xmb cb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* OUTPUT CASCODES
Xca fa nc ca vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vth and wide, so the mirror keeps its Vds from the OTA cascode line
Xcb fb nc cb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
