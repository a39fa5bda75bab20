* full-scale 160 Hz sine through the whole filter
.include $ROOT/benches/netlists.inc
.param ten=20u code=16
.include $ROOT/benches/drive.inc
xdut in out vcm clk en trim4 trim3 trim2 trim1 trim0 vdd 0 livbessel_cosim
vin inx 0 sin({vdd/2} 0.4 160)

* The 1 Tohm shunt on every node and gmin 1e-11, as in the trimdac and wake benches, carry the
* trapezoidal rule through the trim DAC's turn-on, where it stopped 80 us after enable.
.option klu method=trap xtrtol=7 gmin=1e-11 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vcm) v(xdut.s1) v(xdut.s2) v(xdut.s3)
tran 2.5u 18m
rusage everything
wrdata sine.dat v(out) v(vcm) v(xdut.s1) v(xdut.s2) v(xdut.s3)
.endc
.end
