# Sequencer at 20 MHz, tester-side ports

create_clock -name clk -period 50.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Tester-side flops on clk launch every input, rst_n included, 2 to 10 ns
# after the edge and need each output 10 ns ahead of the next edge. rst_n
# clears the registers asynchronously but is released on the tester's clock,
# so its recovery and removal are timed like any other input.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set data_inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 10.0 $data_inputs
set_input_delay {*}$outside -min 2.0 $data_inputs
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
