# routed sequencer at one Liberty corner, against that corner's own period
set results $::env(RESULTS_DIR)
set platform $::env(FLOW_HOME)/platforms/sky130hd

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(LIBERTY)
read_db $results/6_final.odb

# The SDC measures the tree from the parasitics, and its loads are timed
# correctly only once the SPEF is read again after them.
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "period_ns = [format %.4f [get_property [get_clocks clk] period]]"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
