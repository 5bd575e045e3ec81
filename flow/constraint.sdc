current_design cal_fsm

# CLK runs at 100 kHz. It is constrained at 10 ns so that the flow repairs and reports against the
# cells' own delays, and a path that meets 10 ns meets the 2 us that the op-amp's 8 us decision
# leaves of each cycle many times over.
create_clock -name clk -period 10.0 [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.03 [all_outputs]

set_input_delay -max 2.0 -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# POR_N is asynchronous and is released through two flops
set_input_delay 0.0 -clock clk [get_ports por_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports por_n]
set_false_path -hold -from [get_ports por_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
