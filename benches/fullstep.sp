* full-scale input step, vcm - 0.4 V to vcm + 0.4 V, largest swing at every section and inner node
.include $ROOT/benches/netlists.inc
.param ten=20u code=16
.include $ROOT/benches/drive.inc
.include $ROOT/benches/clock_edges.inc
xdut in out vcm clk en trim4 trim3 trim2 trim1 trim0 vdd 0 livbessel_cosim
vin inx 0 pwl(0 {vdd/2-0.4} 3.494m {vdd/2-0.4} 3.49401m {vdd/2+0.4})
.option klu method=gear xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vcm) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.xlq2.v1) v(xdut.xhq.v1) v(xdut.xlq1.v1)
tran 2.5u 11.5m
rusage everything
wrdata fullstep.dat v(out) v(vcm) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.xlq2.v1) v(xdut.xhq.v1) v(xdut.xlq1.v1)
.endc
.end
