# offset_search at 20 MHz

create_clock -name clk -period 50.0 [get_ports clk]
set period [get_property [get_clocks clk] period]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Port budgets count from the mean clock arrival at the registers once the
# tree is built, so the SDC is read again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {rst_n gain_in[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n gain_in[*]}]

# The comparator decides in the low phase, so dec settles only after the
# falling edge.
set_input_delay {*}$outside -max [expr {0.6 * $period}] [get_ports dec]
set_input_delay {*}$outside -min [expr {0.5 * $period}] [get_ports dec]

set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
