create_clock -name clk -period 10.0 [get_ports clk]

# pd, por and cm_ok are asynchronous and pass through the synchronisers
set_false_path -from [get_ports {pd por cm_ok}]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
