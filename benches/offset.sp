* output offset of every section, mismatch off, at 1.8, 1.62 and 1.98 V
.include $ROOT/benches/netlists.inc
.param ten=20u code=16
.include $ROOT/benches/drive.inc
.include $ROOT/benches/clock_edges.inc
xdut in out vcm clk en trim4 trim3 trim2 trim1 trim0 vdd 0 livbessel_cosim
vin inx 0 {vdd/2}
.option klu method=gear xtrtol=7

.control
set num_threads=1
save v(out) v(vcm) v(xdut.s1) v(xdut.s2) v(xdut.s3)
stop when time > 5.2m
tran 2.5u 11.4m
meas tran s1_v180 find v(xdut.s1) at=5.18m
meas tran s2_v180 find v(xdut.s2) at=5.18m
meas tran s3_v180 find v(xdut.s3) at=5.18m
meas tran out_v180 find v(out) at=5.18m
meas tran cm_v180 find v(vcm) at=5.18m
delete all
save v(out) v(vcm) v(xdut.s1) v(xdut.s2) v(xdut.s3)
stop when time > 8.3m
alter vsup dc = 1.62
alter vref dc = 0.81
alter vin dc = 0.81
resume
delete all
save v(out) v(vcm) v(xdut.s1) v(xdut.s2) v(xdut.s3)
alter vsup dc = 1.98
alter vref dc = 0.99
alter vin dc = 0.99
resume
rusage everything
meas tran s1_v162 find v(xdut.s1) at=8.28m
meas tran s2_v162 find v(xdut.s2) at=8.28m
meas tran s3_v162 find v(xdut.s3) at=8.28m
meas tran out_v162 find v(out) at=8.28m
meas tran cm_v162 find v(vcm) at=8.28m
meas tran s1_v198 find v(xdut.s1) at=11.38m
meas tran s2_v198 find v(xdut.s2) at=11.38m
meas tran s3_v198 find v(xdut.s3) at=11.38m
meas tran out_v198 find v(out) at=11.38m
meas tran cm_v198 find v(vcm) at=11.38m
let lq2_v180_mv = (s1_v180 - cm_v180)*1e3
let hq_v180_mv = (s2_v180 - cm_v180)*1e3
let lq1_v180_mv = (s3_v180 - cm_v180)*1e3
let bl_v180_mv = (out_v180 - cm_v180)*1e3
let lq2_v162_mv = (s1_v162 - cm_v162)*1e3
let hq_v162_mv = (s2_v162 - cm_v162)*1e3
let lq1_v162_mv = (s3_v162 - cm_v162)*1e3
let bl_v162_mv = (out_v162 - cm_v162)*1e3
let lq2_v198_mv = (s1_v198 - cm_v198)*1e3
let hq_v198_mv = (s2_v198 - cm_v198)*1e3
let lq1_v198_mv = (s3_v198 - cm_v198)*1e3
let bl_v198_mv = (out_v198 - cm_v198)*1e3
print lq2_v180_mv hq_v180_mv lq1_v180_mv bl_v180_mv
print lq2_v162_mv hq_v162_mv lq1_v162_mv bl_v162_mv
print lq2_v198_mv hq_v198_mv lq1_v198_mv bl_v198_mv
.endc
.end
