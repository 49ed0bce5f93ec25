# timing and checks of the routed block at the slow and fast corners, each
# with a 5% derate

set results $::env(RESULTS_DIR)
set corners {slow fast}

define_corners {*}$corners
foreach corner $corners {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner $corners {
  puts [format "report setup_slack_ns %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "report hold_slack_ns %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# electrical limits, all corners at once; the fanout count crashes unless a
# fanout check has run first
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "report max_slew_violations [sta::max_slew_violation_count]"
puts "report max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "report max_fanout_violations [sta::max_fanout_violation_count]"

puts "report antenna_violations [check_antennas]"
puts "report unrouted_nets [expr {[design_is_routed] ? 0 : 1}]"

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
