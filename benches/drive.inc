* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vref vref 0 {vdd/2}
rcm vref vcm 1k
ccm vcm 0 100n

* CLOCK AND ENABLE
vclock clkin 0 pulse(0 {vdd} 18.75u 10n 10n 12.49u 25u)
rclock clkin clk 1k
venable enin 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
renable enin en 1k

* TRIM PINS
vtrim4 t4in 0 {vdd*floor(code/16)}
vtrim3 t3in 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 t2in 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 t1in 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 t0in 0 {vdd*(code-2*floor(code/2))}
rtrim4 t4in trim4 1k
rtrim3 t3in trim3 1k
rtrim2 t2in trim2 1k
rtrim1 t1in trim1 1k
rtrim0 t0in trim0 1k

* INPUT AND LOAD
rin inx in 10k
cout out 0 2p
