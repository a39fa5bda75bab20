* power-down current, enable low, bench clock running
.include $ROOT/benches/netlists.inc
.param ten=1 code=16
.include $ROOT/benches/drive.inc
.include $ROOT/benches/clock_edges.inc
xdut in out vcm clk en trim4 trim3 trim2 trim1 trim0 vdd 0 livbessel
vin inx 0 {vdd/2}

.option klu method=gear

.control
set num_threads=1
save i(vsup) v(out)
tran 2.5u 300u
rusage everything
meas tran isup avg i(vsup) from=100u to=300u
let idd_na = -isup*1e9
print idd_na
.endc
.end
