# CLOCK
set period 25000.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVERS AND LOADS
set_input_transition 0.5 [get_ports {clk en}]
set_load 0.03 [get_ports {rst rst_n}]
set_load 0.01 [get_ports gclk]

# INPUTS
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports en]
set_input_delay -clock clk -min 0.0 [get_ports en]

# en only reaches the asynchronous resets. Its fall may clear the registers at any time. Its rise is
# synchronised, and the hold chain still has zeros on its D pins then, so removal is cut. Recovery
# keeps the input delay as its bound.
set_false_path -hold -from [get_ports en]

# OUTPUTS
# gclk is a gated copy of clk and is bounded like the other outputs.
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {rst rst_n gclk}]
set_output_delay -clock clk -min 0.0 [get_ports {rst rst_n gclk}]
