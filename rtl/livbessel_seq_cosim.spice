.subckt livbessel_seq_cosim clk en gclk rst rst_n vdd vss

* PIN LEVELS IN
* One threshold, so that a clock edge never passes through an unknown state, which
* Verilog would count as a second edge.
aread [clk en] [dclk den] seq_read
.model seq_read adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10)

* SEQUENCER RTL IN ICARUS
alogic [dclk den] [dgclk drst drstn] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/livbessel_seq.vvp"] delay=1e-10

* OUTPUT STAGES
* Unit levels scaled to the supply drive kit cells, so the phase generator and the resets
* see a kit cell's edge at any supply. clk to gclk takes 0.4 ns through the bridges, against
* 0.2 ns through the kit clock gate at tt.
* The outputs start low and an unknown reads low, as the kit cells are with en low. rst
* comes from rst_n through the inverter that Yosys places, so it is asserted from the
* start and the operating point holds the integrators in reset; the RTL's own rst is
* left unused.
awrite [dgclk drstn] [ugclk urstn] seq_write
.model seq_write dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=2e-10 t_fall=2e-10)
bgclk gclkin vss v = v(vdd, vss) * v(ugclk)
brstn rstnin vss v = v(vdd, vss) * v(urstn)
xbgclk gclkin vss vss vdd vdd gclk sky130_fd_sc_hd__clkbuf_1
xbrstn rstnin vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1
xirst rst_n vss vss vdd vdd rst sky130_fd_sc_hd__clkinv_1
.ends livbessel_seq_cosim
