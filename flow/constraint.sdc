# ----------------------------------------------------------------------------
# constraint.sdc : clock and port timing of the sequencer
# ----------------------------------------------------------------------------
current_design sequencer

set period      62.5
set io_delay    [expr {0.5 * $period}]
set data_inputs [get_ports {test single_step trim[*]}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ideal until the tree exists, propagated from then on
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Every input goes through one multiplexer into a register and every output
# leaves a register directly, so half the period is given to the outside on
# each side. The minimum delays are zero, so a pin may change right at the
# clock edge and the hold checks of the ports stay in.
set_input_delay  -max $io_delay -clock clk $data_inputs
set_input_delay  -min 0         -clock clk $data_inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0         -clock clk [all_outputs]

# rst_n is asynchronous and its release is synchronised by two registers
# before the counter runs, so only its recovery is timed and the removal
# check is cut.
set_input_delay  -max $io_delay -clock clk [get_ports rst_n]
set_input_delay  -min 0         -clock clk [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
