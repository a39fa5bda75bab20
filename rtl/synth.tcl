yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/seq
if {[info exists ::env(SEQ_DIR)]} {
    set out $::env(SEQ_DIR)
}

# READ
read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS rtl/livbessel_seq.sv
hierarchy -check -top livbessel_seq

# MAP
synth -top livbessel_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# REPORT AND WRITE
tee -o $out/livbessel_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/livbessel_seq.v
