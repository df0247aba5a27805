current_design sinc3_dec

set clk_period 6.25
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# da and db are launched by the samplers on the rising edge and taken here on the falling edge.
# The bounds hold the clock-to-output delays measured on transistors: 0.563 ns at slow_cold, and
# 0.224 ns mean over the bits at the fastest crossed corner, ff with slow passives, less its spread.
set codes [get_ports {da[*] db[*]}]
set_input_delay -clock clk -max 0.563 $codes
set_input_delay -clock clk -min 0.200 $codes

set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports rst]
set_input_delay -clock clk -min 0.0 [get_ports rst]

set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
