# Stage clock CLK at 100 MHz
source /opt/signoff/sdc.tcl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ports
set inputs [get_ports {rst_n dh dl fh fl}]
set outputs [get_ports {trim_high[*] trim_low[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $inputs]
set_load 0.010 [all_outputs]

# The stage's code and latched flags change from 0.2 to 7 ns after a clock rise (its rows
# engine_hold and engine_setup), as does the reset, and the trim codes are given 4 ns ahead of the
# next edge. Both count from the registers' mean clock arrival.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 7.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
