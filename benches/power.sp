* enabled power, 40 kHz clock, full-scale 160 Hz input
.include $ROOT/benches/netlists.inc
.param ten=20u code=16
.include $ROOT/benches/drive.inc
.include $ROOT/benches/clock_edges.inc
xdut in out vcm clk en trim4 trim3 trim2 trim1 trim0 vdd 0 livbessel
vin inx 0 sin({vdd/2} 0.4 160)

.option klu method=gear

.control
set num_threads=1
save i(vsup) v(vdd) v(out)
tran 2.5u 2m
rusage everything
meas tran isup avg i(vsup) from=0.5m to=2m
meas tran vsupply avg v(vdd) from=0.5m to=2m
let power_uw = -isup*vsupply*1e6
let idd_ua = -isup*1e6
print power_uw idd_ua
.endc
.end
