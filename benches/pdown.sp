* power-down current, enable low, bench clock running
.include $ROOT/benches/netlists.inc
.param ten=1 code=16
.include $ROOT/benches/drive.inc
vin inx 0 {vdd/2}

.option klu method=gear

.control
set num_threads=1
save i(vsup) v(out)
tran 2.5u 300u
meas tran isup avg i(vsup) from=100u to=300u
let idd_na = -isup*1e9
print idd_na
.endc
.end
