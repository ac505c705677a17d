# selftest_seq at 200 MHz, next to the analog blocks of the macro

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Neighbouring logic and analog blocks
# Every input and output gets a fifth of the period outside the block. TEST,
# EN and RST_N come from outside the macro and are synchronised here, and
# COMP settles a whole cycle before it is captured, so the budget is loose.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
