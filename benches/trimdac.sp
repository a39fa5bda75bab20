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
venable enin 0 {vdd}
renable enin en 1k
vreset rst 0 pwl(0 {vdd} 170u {vdd} 170.01u 0)
vresetb rstb 0 pwl(0 0 170u 0 170.01u {vdd})

* TRIM CODES 0 1 2 3 4 7 8 15 16 23 24 31
* Most codes are held 0.8 ms, under two time constants of the section, and sampled.py
* takes each level from a fit of the settling, so the windows match TRIM_SCHEDULE there.
* Codes 0, 1 and 31 are held longer because one summing node carries little or no current
* there and drifts slowly.
vtrim0 t0in 0 pwl(0 {vdd*0} 2m {vdd*0} 2.00001m {vdd*1} 3.5m {vdd*1} 3.50001m {vdd*0} 4.3m {vdd*0} 4.30001m {vdd*1} 5.1m {vdd*1} 5.10001m {vdd*0} 5.9m {vdd*0} 5.90001m {vdd*1} 6.7m {vdd*1} 6.70001m {vdd*0} 7.5m {vdd*0} 7.50001m {vdd*1} 8.3m {vdd*1} 8.30001m {vdd*0} 9.1m {vdd*0} 9.10001m {vdd*1} 9.9m {vdd*1} 9.90001m {vdd*0} 10.7m {vdd*0} 10.70001m {vdd*1})
vtrim1 t1in 0 pwl(0 {vdd*0} 3.5m {vdd*0} 3.50001m {vdd*1} 5.1m {vdd*1} 5.10001m {vdd*0} 5.9m {vdd*0} 5.90001m {vdd*1} 6.7m {vdd*1} 6.70001m {vdd*0} 7.5m {vdd*0} 7.50001m {vdd*1} 8.3m {vdd*1} 8.30001m {vdd*0} 9.1m {vdd*0} 9.10001m {vdd*1} 9.9m {vdd*1} 9.90001m {vdd*0} 10.7m {vdd*0} 10.70001m {vdd*1})
vtrim2 t2in 0 pwl(0 {vdd*0} 5.1m {vdd*0} 5.10001m {vdd*1} 6.7m {vdd*1} 6.70001m {vdd*0} 7.5m {vdd*0} 7.50001m {vdd*1} 8.3m {vdd*1} 8.30001m {vdd*0} 9.1m {vdd*0} 9.10001m {vdd*1} 9.9m {vdd*1} 9.90001m {vdd*0} 10.7m {vdd*0} 10.70001m {vdd*1})
vtrim3 t3in 0 pwl(0 {vdd*0} 6.7m {vdd*0} 6.70001m {vdd*1} 8.3m {vdd*1} 8.30001m {vdd*0} 9.9m {vdd*0} 9.90001m {vdd*1})
vtrim4 t4in 0 pwl(0 {vdd*0} 8.3m {vdd*0} 8.30001m {vdd*1})
rtrim0 t0in t0 1k
rtrim1 t1in t1 1k
rtrim2 t2in t2 1k
rtrim3 t3in t3 1k
rtrim4 t4in t4 1k

* BILINEAR SECTION WITH ITS BIAS, CLOCK AND DAC
xbias en nt pb pc nc vdd 0 bias
xclk clk ckr ckr ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd 0 clkgen
xdac t0 t1 t2 t3 t4 dref fa fb nc en vdd 0 trimdac
rin vref in 10k
xbl in out vcm ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb rst rstb nt pb pc nc fa fb dref vdd 0 sec_bl
cout out 0 2p

* The reset is a bench source and no kit flip-flop is simulated, so no timepoints are placed
* along the clock edges. Some mismatch draws stopped just after the enable edge with a
* timestep too small on a trim pin. A 1 Tohm shunt on every node (1 pA at 1 V, against 47 nA
* units) lets every draw pass.
.option klu method=gear gmin=1e-11 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vcm)
tran 2.5u 12m
rusage everything
wrdata trimdac.dat v(out) v(vcm)
.endc
.end
