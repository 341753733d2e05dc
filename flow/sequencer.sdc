# sequencer: 10 MHz on DVDD

set clk_period 100.0
set io_delay 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# synchronous ports
set_input_delay $io_delay -clock clk [get_ports start]
set_output_delay $io_delay -clock clk [all_outputs]

# asynchronous inputs
# hit enters a two-flop synchroniser and rst_n a reset synchroniser, so their only bound is a
# short wire delay to the first flop and they keep no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {hit rst_n}]
set_false_path -hold -from [get_ports {hit rst_n}]
