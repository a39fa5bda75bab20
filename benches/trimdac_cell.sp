trimdac cell: output currents, step error, supply current and gate-line settling

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref dref vss pwl(0 0 10u 0 10.01u 0.5u)
Vnc nc 0 0.6
Vfa fa 0 {vdd-0.2}
Vfb fb 0 {vdd-0.2}

* TRIM PINS
* Codes 0 (with the reference step at 10 us), 1, 2, 3, 4, 7, 8, 15, 16, 23, 24 and 31 in turn.
V0 p0 0 pwl(0 0 300u 0 300.01u {vdd} 340u {vdd} 340.01u 0 380u 0 380.01u {vdd} 420u {vdd} 420.01u 0 460u 0 460.01u {vdd} 500u {vdd} 500.01u 0 540u 0 540.01u {vdd} 580u {vdd} 580.01u 0 620u 0 620.01u {vdd} 660u {vdd} 660.01u 0 700u 0 700.01u {vdd})
V1 p1 0 pwl(0 0 340u 0 340.01u {vdd} 420u {vdd} 420.01u 0 460u 0 460.01u {vdd} 500u {vdd} 500.01u 0 540u 0 540.01u {vdd} 580u {vdd} 580.01u 0 620u 0 620.01u {vdd} 660u {vdd} 660.01u 0 700u 0 700.01u {vdd})
V2 p2 0 pwl(0 0 420u 0 420.01u {vdd} 500u {vdd} 500.01u 0 540u 0 540.01u {vdd} 580u {vdd} 580.01u 0 620u 0 620.01u {vdd} 660u {vdd} 660.01u 0 700u 0 700.01u {vdd})
V3 p3 0 pwl(0 0 500u 0 500.01u {vdd} 580u {vdd} 580.01u 0 660u 0 660.01u {vdd})
V4 p4 0 pwl(0 0 580u 0 580.01u {vdd})
R0 p0 t0 1k
R1 p1 t1 1k
R2 p2 t2 1k
R3 p3 t3 1k
R4 p4 t4 1k

Xdut t0 t1 t2 t3 t4 dref fa fb nc vdd vss trimdac

.control
set num_threads=1
save i(vfa) i(vfb) i(vdd) v(dref)
save @m.xdut.xu0.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu1.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu2.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu3.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu4.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu5.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu6.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu7.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu8.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu9.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu10.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu11.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu12.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu13.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu14.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu15.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu16.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu17.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu18.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu19.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu20.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu21.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu22.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu23.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu24.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu25.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu26.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu27.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu28.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu29.x1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xu30.x1.msky130_fd_pr__pfet_01v8[id]
tran 0.5u 800u

let ia = -i(vfa) * 1e9
let ib = -i(vfb) * 1e9
let idd = -i(vdd) * 1e9

* CODE WINDOWS
* Each code is read over the last 10 us of its window. The final window is long because
* the B summing diode, left with no current, discharges slowly.
compose ends values 300 340 380 420 460 500 540 580 620 660 700 800
let diff = vector(12)
let k = 0
foreach code 0 1 2 3 4 7 8 15 16 23 24 31
  let stop = ends[k] * 1e-6
  let start = stop - 10e-6
  set tstart = "$&start"
  set tstop = "$&stop"
  meas tran ia_c{$code}_na avg ia from=$tstart to=$tstop
  meas tran ib_c{$code}_na avg ib from=$tstart to=$tstop
  let diff[k] = ia_c{$code}_na - ib_c{$code}_na
  let k = k + 1
end

* STEP ERROR
* Differential steps 0-1, 1-2, 2-3, 3-4 and the carries 7-8, 15-16, 23-24 against the mean step.
let mean = (diff[11] - diff[0]) / 31
compose lower values 0 1 2 3 5 7 9
let worst = 0
let k = 0
while k < 7
  let j = lower[k]
  let error = abs((diff[j + 1] - diff[j]) / mean - 1) * 100
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let iu_na = mean / 2
echo "iu_na = $&iu_na"
echo "step_err_pct = $&worst"

* UNIT MATCHING
* Spread of the 31 unit currents at the end of the run (code 31), as a share of their mean.
let units = vector(31)
let k = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let current = @m.xdut.xu{$unit}.x1.msky130_fd_pr__pfet_01v8[id]
  let units[k] = abs(current[length(current) - 1])
  let k = k + 1
end
let spread = sqrt(mean((units - mean(units))^2) * 31 / 30)
let unit_sigma_pct = 100 * spread / mean(units)
echo "unit_sigma_pct = $&unit_sigma_pct"
meas tran dref_v avg v(dref) from=790u to=800u

* SUPPLY CURRENT
meas tran idd_off_na avg idd from=2u to=9u
meas tran idd_na avg idd from=790u to=800u

* GATE-LINE SETTLING
* Time from the reference step to the code-0 output current within 5% of its final value.
let target = 0.95 * ib_c0_na
set level = "$&target"
meas tran settle_end_s when ib=$level rise=1
let settle = (settle_end_s - 10e-6) * 1e6
echo "settle_us = $&settle"
.endc
.end
