.include $ROOT/cells/sec_lq2.spice
.include $ROOT/cells/sec_hq.spice
.include $ROOT/cells/sec_lq1.spice
.include $ROOT/cells/sec_bl.spice
.include $ROOT/cells/livbessel.spice
.include $ROOT/cells/livbessel_cosim.spice
.include $ROOT/rtl/livbessel_seq_cosim.spice
