* trim DAC on the bilinear section alone, output read at the end of ph2 for each code
.include $ROOT/cells/sec_bl.spice

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vref vref 0 {vdd/2}
rcm vref vcm 1k
ccm vcm 0 100n

* CLOCK, ENABLE AND RESET
vclock clkin 0 pulse(0 {vdd} 18.75u 10n 10n 12.49u 25u)
rclock clkin clk 1k
venable enin 0 pwl(0 0 20u 0 20.01u {vdd})
renable enin en 1k
vreset rst 0 pwl(0 {vdd} 170u {vdd} 170.01u 0)
vresetb rstb 0 pwl(0 0 170u 0 170.01u {vdd})

* TRIM CODES 0 1 2 3 4 7 8 15 16 23 24 31, SCHEDULE AS IN SAMPLED.PY
vtrim0 t0in 0 pwl(0 {vdd*0} 3.5m {vdd*0} 3.50001m {vdd*1} 6m {vdd*1} 6.00001m {vdd*0} 8.5m {vdd*0} 8.50001m {vdd*1} 11m {vdd*1} 11.00001m {vdd*0} 13.5m {vdd*0} 13.50001m {vdd*1} 16.5m {vdd*1} 16.50001m {vdd*0} 19m {vdd*0} 19.00001m {vdd*1} 22.4m {vdd*1} 22.40001m {vdd*0} 24.9m {vdd*0} 24.90001m {vdd*1} 28.3m {vdd*1} 28.30001m {vdd*0} 30.8m {vdd*0} 30.80001m {vdd*1})
vtrim1 t1in 0 pwl(0 {vdd*0} 6m {vdd*0} 6.00001m {vdd*1} 11m {vdd*1} 11.00001m {vdd*0} 13.5m {vdd*0} 13.50001m {vdd*1} 16.5m {vdd*1} 16.50001m {vdd*0} 19m {vdd*0} 19.00001m {vdd*1} 22.4m {vdd*1} 22.40001m {vdd*0} 24.9m {vdd*0} 24.90001m {vdd*1} 28.3m {vdd*1} 28.30001m {vdd*0} 30.8m {vdd*0} 30.80001m {vdd*1})
vtrim2 t2in 0 pwl(0 {vdd*0} 11m {vdd*0} 11.00001m {vdd*1} 16.5m {vdd*1} 16.50001m {vdd*0} 19m {vdd*0} 19.00001m {vdd*1} 22.4m {vdd*1} 22.40001m {vdd*0} 24.9m {vdd*0} 24.90001m {vdd*1} 28.3m {vdd*1} 28.30001m {vdd*0} 30.8m {vdd*0} 30.80001m {vdd*1})
vtrim3 t3in 0 pwl(0 {vdd*0} 16.5m {vdd*0} 16.50001m {vdd*1} 22.4m {vdd*1} 22.40001m {vdd*0} 28.3m {vdd*0} 28.30001m {vdd*1})
vtrim4 t4in 0 pwl(0 {vdd*0} 22.4m {vdd*0} 22.40001m {vdd*1})
rtrim0 t0in t0 1k
rtrim1 t1in t1 1k
rtrim2 t2in t2 1k
rtrim3 t3in t3 1k
rtrim4 t4in t4 1k

* BILINEAR SECTION WITH ITS BIAS, CLOCK AND DAC
xbias en nt pb pc nc dref vdd 0 bias
xclk clk ckr ckr ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd 0 clkgen
xdac t0 t1 t2 t3 t4 dref fa fb nc vdd 0 trimdac
rin vref in 10k
xbl in out vcm ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb rst rstb nt pb pc nc fa fb vdd 0 sec_bl
cout out 0 2p

.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vcm)
tran 2.5u 34.2m
wrdata trimdac.dat v(out) v(vcm)
.endc
.end
