current_design mt_cal

set reference_period 16.026
set ring_period 3.7

create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name ring_div -period $ring_period [get_ports ring_div]
set_clock_uncertainty 0.1 [all_clocks]

# crossings
# The clocks are asynchronous, and the paths between them are bounded by
# set_max_delay instead of a clock group, because OpenSTA drops a max delay
# on paths between asynchronous groups. The window and reset_n reach the
# ring_div flops within one ring_div period. The count is read three
# reference cycles after the window closes (48.1 ns), and the counter stops
# at most 3.7 ns plus two 16 ns periods after it, which leaves 12.4 ns, so the
# count bus gets 10 ns. Hold between the clocks has no meaning.
set_max_delay $ring_period -from [get_clocks clk] -to [get_clocks ring_div]
set_max_delay 10.0 -from [get_clocks ring_div] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks ring_div]
set_false_path -hold -from [get_clocks ring_div] -to [get_clocks clk]

# reset input
# rst_n is asynchronous and enters a two-flop synchroniser, so only its
# delay is bounded.
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs to the analog blocks
set_output_delay [expr 0.2 * $reference_period] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
