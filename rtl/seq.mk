SEQ_DIR := build/seq
SEQ_RTL := rtl/livbessel_seq.sv
YOSYS ?= yosys
PYTHON ?= python3

.PHONY: seq seq-reset

seq: $(SEQ_DIR)/livbessel_seq.spice

$(SEQ_DIR)/livbessel_seq.v: $(SEQ_RTL) rtl/synth.tcl
	mkdir -p $(SEQ_DIR)
	$(YOSYS) -q -l $(SEQ_DIR)/synth.log -c rtl/synth.tcl

$(SEQ_DIR)/livbessel_seq.spice: $(SEQ_DIR)/livbessel_seq.v rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $@

seq-reset: $(SEQ_DIR)/livbessel_seq.v
	$(PYTHON) tests/seq/run_reset.py
