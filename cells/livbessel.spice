.subckt livbessel in out vcm clk en trim4 trim3 trim2 trim1 trim0 vdd vss

* BIAS
xbias en nt pb pc nc vdd vss bias

* CLOCK AND SEQUENCER
xclk clk ckr gck ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss clkgen
xseq ckr en gck rst rstb vdd vss livbessel_seq
cwph1 ph1 vss 150f $ phase line across the array, estimate
cwph1b ph1b vss 150f $ phase line across the array, estimate
cwph2 ph2 vss 150f $ phase line across the array, estimate
cwph2b ph2b vss 150f $ phase line across the array, estimate
cwph1e ph1e vss 100f $ phase line across the array, estimate
cwph1eb ph1eb vss 100f $ phase line across the array, estimate
cwph2e ph2e vss 100f $ phase line across the array, estimate
cwph2eb ph2eb vss 100f $ phase line across the array, estimate

* SECTIONS IN SIGNAL ORDER
xlq2 in s1 vcm ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb rst rstb nt pb pc nc vdd vss sec_lq2
xhq s1 s2 vcm ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb rst rstb nt pb pc nc vdd vss sec_hq
xlq1 s2 s3 vcm ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb rst rstb nt pb pc nc vdd vss sec_lq1
xbl s3 out vcm ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb rst rstb nt pb pc nc fa fb dref vdd vss sec_bl

* OFFSET TRIM
xdac trim0 trim1 trim2 trim3 trim4 dref fa fb nc en vdd vss trimdac
.ends livbessel
