* UNIT CURRENT SOURCE
* Thirteen segments in series make one long device, because the kit models stop at
* L 20 um. The inner diffusions are shared and uncontacted, so they get no series
* resistance (nrd, nrs 0). A stack of n units is one device a segment with m and mult
* both n: the kit scales its mismatch draw by 1/sqrt(mult), so the stack's current
* spreads as the sum of n separate units would.
.subckt trimdac_unit d g s n=1
X1 n1 g s s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 m={n} mult={n} $ L 260 um in all, about 0.2 % matching at 20 nA
X2 n2 g n1 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X3 n3 g n2 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X4 n4 g n3 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X5 n5 g n4 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X6 n6 g n5 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X7 n7 g n6 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X8 n8 g n7 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X9 n9 g n8 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X10 n10 g n9 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X11 n11 g n10 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X12 n12 g n11 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 m={n} mult={n}
X13 d g n12 s sky130_fd_pr__pfet_01v8 w=1.1 l=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrs=0 m={n} mult={n}
.ends

* SUMMING AND OUTPUT SINK
* Four segments of L 20 um hold the summing diodes and their outputs near strong inversion
* at 20 nA a device. More area matched better but slowed the summing nodes (about 50 pF
* each at ten segments), so a code change no longer settled as one pole. A sink of n is one
* device a segment with m and mult both n.
.subckt trimdac_sink d g s n=1
X1 n1 g s s sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 m={n} mult={n}
X2 n2 g n1 s sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 m={n} mult={n}
X3 n3 g n2 s sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 m={n} mult={n}
X4 d g n3 s sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrs=0 m={n} mult={n}
.ends

* TRIM BIT INVERTER
.subckt trimdac_inv a y vdd vss
X1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L for low leakage
X2 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ least width, it drives one switch gate
.ends

.subckt trimdac t0 t1 t2 t3 t4 dref fa fb nc en vdd vss

* REFERENCE DIODE
* The output OTA's tail copy sinks its current here. Sixteen stacks of the unit itself,
* so the unit current is that copy over sixteen by count.
Xd dref dref vdd trimdac_unit n=16

* BINARY-WEIGHTED BITS
Xu0 p0 dref vdd trimdac_unit n=1 $ one stack a bit, so every bit draws its own mismatch
Xu1 p1 dref vdd trimdac_unit n=2
Xu2 p2 dref vdd trimdac_unit n=4
Xu3 p3 dref vdd trimdac_unit n=8
Xu4 p4 dref vdd trimdac_unit n=16

* KEEP-ALIVE SOURCES
* A small current always into each summing node. A node left with no current at code 0 or
* 31 fell toward vss and took hundreds of us to come back, so codes 1 and 30 did not settle
* as one pole. They cancel in the difference, and their mismatch is an offset that the trim
* removes, so each is six short segments (about 24 nA at tt) rather than a matched unit.
Xka1 ka1 dref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0
Xka2 ka2 dref ka1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
Xka3 ka3 dref ka2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
Xka4 ka4 dref ka3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
Xka5 ka5 dref ka4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
Xka6 sa dref ka5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrs=0
Xkb1 kb1 dref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0
Xkb2 kb2 dref kb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
Xkb3 kb3 dref kb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
Xkb4 kb4 dref kb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
Xkb5 kb5 dref kb4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
Xkb6 sb dref kb5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrs=0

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

* SUMMING DIODES AND 34:8 MIRRORS
* The ratio of sink counts sets the DAC's gain alone, never a carry step.
Xda sa sa vss trimdac_sink n=34
Xdb sb sb vss trimdac_sink n=34
Xma ca sa vss trimdac_sink n=8
Xmb cb sb vss trimdac_sink n=8

* POWER-DOWN CLAMPS
* With en low the reference line is held at vdd and the summing nodes at vss. Left to
* leakage they floated, and at enable the long stacks turned on from wherever they sat:
* whole-filter transients stopped with a timestep too small 20 to 50 us after the edge.
Xien en enb vdd vss trimdac_inv
Xclr dref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vdd when disabled
Xcla sa enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp to vss when disabled
Xclb sb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT CASCODES
Xca fa nc ca vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vth and wide, so the mirror keeps its Vds from the OTA cascode line
Xcb fb nc cb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
