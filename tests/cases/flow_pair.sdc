# ----------------------------------------------------------------------------
# flow_pair.sdc : known slacks for the flow measurement tests
# ----------------------------------------------------------------------------
# Setup is worst at q, about 10 - 19 - 0.2 = -9.2 ns with the clock-to-output
# delay. Hold is worst at d, about -4 ns, because d may change 4 ns before
# the edge.
create_clock -name clk -period 10 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_input_delay  -max 1  -clock clk [get_ports d]
set_input_delay  -min -4 -clock clk [get_ports d]
set_output_delay -max 19 -clock clk [get_ports q]
set_output_delay -min 0  -clock clk [get_ports q]
set_false_path -from [get_ports rst_n]
