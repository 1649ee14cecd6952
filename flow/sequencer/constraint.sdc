# sequencer constraints, for the flow and for timing one corner at a time
source /opt/signoff/sdc.tcl

# PERIOD is set by scripts/flow.py: the slow corner's for the flow's repair,
# and each corner's own for its timing.
if {![info exists ::env(PERIOD)]} {
  error "constraint.sdc: PERIOD is not set"
}
set period $::env(PERIOD)

# clock
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# Each output must settle within half a slot, leaving the other half to the
# level shifters and the clock drivers of the pump.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.5 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# en is released while the VCO is still held by its wake delay, so no clock
# edge comes near the release. Recovery keeps a bound of half a slot, and
# removal is not checked.
set_input_delay {*}$outside -max [expr {0.5 * $period}] [get_ports en]
set_input_delay {*}$outside -min 0 [get_ports en]
set_false_path -hold -from [get_ports en]

# range_i and align pass latches that are open only while en is low, when
# every register is parked and the VCO stopped, so they hold still whenever
# clk runs.
set_false_path -from [get_ports {range_i align}]
