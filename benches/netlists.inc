.include $ROOT/cells/sec_lq2.spice
.include $ROOT/cells/sec_hq.spice
.include $ROOT/cells/sec_lq1.spice
.include $ROOT/cells/sec_bl.spice
.include $ROOT/cells/livbessel.spice
