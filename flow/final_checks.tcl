# ------------------------------------------------------------------------------------------------
# final_checks.tcl             routed slack and electrical checks at one corner
# ------------------------------------------------------------------------------------------------

read_db      $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(FINAL_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "result period [get_property [get_clocks clk] period]"
puts "result setup_slack [worst_slack -max]"
puts "result hold_slack [worst_slack -min]"
puts "result max_slew [sta::max_slew_violation_count]"
puts "result max_capacitance [sta::max_capacitance_violation_count]"
puts "result max_fanout [sta::max_fanout_violation_count]"
if {$::env(ANTENNA) == 1} {
  puts "result antenna [check_antennas]"
}
