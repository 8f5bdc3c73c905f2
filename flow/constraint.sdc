current_design sequencer

set period 10.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# bench sources: 50 ohm and 100 ps edges
set_input_transition 0.1 [all_inputs]

# one sky130_fd_sc_hd__buf_2 and its wire into the channel on each output
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port delays from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set outside [at_mean_arrival clk]

# The enable and the reset's release are asynchronous and each meets a synchroniser. Their
# wires are only bounded, so that the enable reaches its first stage well inside a period.
set asynchronous [get_ports {en rst_n}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# The trigger rises 5 ns after the clock, so sleep and arm must settle through the channel's
# buffers within 4 ns of the edge.
set_output_delay -max [expr {$period - 4.0}] {*}$outside [all_outputs]
set_output_delay -min 0 {*}$outside [all_outputs]
