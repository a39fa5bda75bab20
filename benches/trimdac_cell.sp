trimdac cell: output currents, step error, supply current and gate-line settling

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref dref vss pwl(0 0 10u 0 10.01u 0.3u)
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

Xdut t0 t1 t2 t3 t4 dref fa fb nc vdd vdd vss trimdac

* UNIT MATCHING COPIES
* The DAC's bits are stacks of 1 to 16 units, so the single unit is measured on 31 bench
* copies of the one-unit stack, gated at a buffered copy of dref so that they leave the gate
* line as it is, with their drains held near the summing-diode voltage.
Egcopy gcopy 0 dref 0 1
Vdcopy dcopy 0 0.6
Vc0 dcopy dc0 0
Xc0 dc0 gcopy vdd trimdac_unit
Vc1 dcopy dc1 0
Xc1 dc1 gcopy vdd trimdac_unit
Vc2 dcopy dc2 0
Xc2 dc2 gcopy vdd trimdac_unit
Vc3 dcopy dc3 0
Xc3 dc3 gcopy vdd trimdac_unit
Vc4 dcopy dc4 0
Xc4 dc4 gcopy vdd trimdac_unit
Vc5 dcopy dc5 0
Xc5 dc5 gcopy vdd trimdac_unit
Vc6 dcopy dc6 0
Xc6 dc6 gcopy vdd trimdac_unit
Vc7 dcopy dc7 0
Xc7 dc7 gcopy vdd trimdac_unit
Vc8 dcopy dc8 0
Xc8 dc8 gcopy vdd trimdac_unit
Vc9 dcopy dc9 0
Xc9 dc9 gcopy vdd trimdac_unit
Vc10 dcopy dc10 0
Xc10 dc10 gcopy vdd trimdac_unit
Vc11 dcopy dc11 0
Xc11 dc11 gcopy vdd trimdac_unit
Vc12 dcopy dc12 0
Xc12 dc12 gcopy vdd trimdac_unit
Vc13 dcopy dc13 0
Xc13 dc13 gcopy vdd trimdac_unit
Vc14 dcopy dc14 0
Xc14 dc14 gcopy vdd trimdac_unit
Vc15 dcopy dc15 0
Xc15 dc15 gcopy vdd trimdac_unit
Vc16 dcopy dc16 0
Xc16 dc16 gcopy vdd trimdac_unit
Vc17 dcopy dc17 0
Xc17 dc17 gcopy vdd trimdac_unit
Vc18 dcopy dc18 0
Xc18 dc18 gcopy vdd trimdac_unit
Vc19 dcopy dc19 0
Xc19 dc19 gcopy vdd trimdac_unit
Vc20 dcopy dc20 0
Xc20 dc20 gcopy vdd trimdac_unit
Vc21 dcopy dc21 0
Xc21 dc21 gcopy vdd trimdac_unit
Vc22 dcopy dc22 0
Xc22 dc22 gcopy vdd trimdac_unit
Vc23 dcopy dc23 0
Xc23 dc23 gcopy vdd trimdac_unit
Vc24 dcopy dc24 0
Xc24 dc24 gcopy vdd trimdac_unit
Vc25 dcopy dc25 0
Xc25 dc25 gcopy vdd trimdac_unit
Vc26 dcopy dc26 0
Xc26 dc26 gcopy vdd trimdac_unit
Vc27 dcopy dc27 0
Xc27 dc27 gcopy vdd trimdac_unit
Vc28 dcopy dc28 0
Xc28 dc28 gcopy vdd trimdac_unit
Vc29 dcopy dc29 0
Xc29 dc29 gcopy vdd trimdac_unit
Vc30 dcopy dc30 0
Xc30 dc30 gcopy vdd trimdac_unit

.control
set num_threads=1
save i(vfa) i(vfb) i(vdd) v(dref)
save i(vc0) i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9) i(vc10) i(vc11) i(vc12) i(vc13) i(vc14) i(vc15) i(vc16) i(vc17) i(vc18) i(vc19) i(vc20) i(vc21) i(vc22) i(vc23) i(vc24) i(vc25) i(vc26) i(vc27) i(vc28) i(vc29) i(vc30)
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
* Spread of the 31 copies' currents at the end of the run, as a share of their mean.
let units = vector(31)
let k = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let current = i(vc{$unit})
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
