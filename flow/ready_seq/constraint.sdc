# Ready flag timing
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Recovery and removal from the reset synchroniser's second flop to the other
# flops' clear pins stay timed against clk, like every flop-to-flop path.

set async_inputs [get_ports {en clock_good started_a started_b range_high}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async_inputs
set_load 0.01 [get_ports ready]

# Every input moves with no relation to clk. The reset inputs reach only the
# reset synchroniser's clear pins, and range_high reaches the first range
# synchroniser flop and, through the combinational drop of ready, the output.
# Bound those paths instead of timing them against the clock, and drop their
# hold checks, which have no meaning for an asynchronous input. The zero input
# delay only makes each port a startpoint, which the bound then replaces.
# 10 ns is a fifth of the period and several times what the paths take.
set_input_delay 0 -clock clk $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The flag goes to logic outside this clock domain, so bound it the same way
set_output_delay 0 -clock clk [get_ports ready]
set_max_delay 10 -ignore_clock_latency -to [get_ports ready]
set_false_path -hold -to [get_ports ready]
