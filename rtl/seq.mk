SEQ_DIR := build/seq
SEQ_RTL := rtl/livbessel_seq.sv
YOSYS ?= yosys
IVERILOG ?= iverilog
PYTHON ?= python3

.PHONY: seq seq-reset

seq: $(SEQ_DIR)/livbessel_seq.spice $(SEQ_DIR)/livbessel_seq.vvp

# KIT-CELL NETLIST
$(SEQ_DIR)/livbessel_seq.v: $(SEQ_RTL) rtl/synth.tcl
	mkdir -p $(SEQ_DIR)
	$(YOSYS) -q -l $(SEQ_DIR)/synth.log -c rtl/synth.tcl

$(SEQ_DIR)/livbessel_seq.spice: $(SEQ_DIR)/livbessel_seq.v rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $@

# ICARUS IMAGE FOR CO-SIMULATION
# The same RTL that Yosys reads, without SYNTHESIS. d_cosim needs a timescale on the
# module, and a command file gives one without touching the source.
$(SEQ_DIR)/livbessel_seq.vvp: $(SEQ_RTL)
	mkdir -p $(SEQ_DIR)
	echo "+timescale+1ns/1ps" > $(SEQ_DIR)/cosim.cmd
	$(IVERILOG) -g2012 -c $(SEQ_DIR)/cosim.cmd -o $@ $(SEQ_RTL)

seq-reset: $(SEQ_DIR)/livbessel_seq.v
	$(PYTHON) tests/seq/run_reset.py
