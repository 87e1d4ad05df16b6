set results $::env(CHECK_RESULTS)
set corner  $::env(CHECK_CORNER)

read_liberty $::env(CHECK_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK
# an unconstrained design reports an infinite slack, which must not pass
proc finite_slack { kind } {
  set slack [worst_slack $kind]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no finite $kind slack: $slack"
  }
  return [format %.3f $slack]
}

if { $corner == "slow" } {
  puts "setup_slack_ns = [finite_slack -max]"
  report_checks -path_delay max -format full_clock_expanded -digits 3
} else {
  puts "hold_slack_ns = [finite_slack -min]"
  report_checks -path_delay min -format full_clock_expanded -digits 3
}

# ELECTRICAL RULES
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "slew_violations = [sta::max_slew_violation_count]"
puts "cap_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"

if { $corner == "slow" } {
  # ANTENNAS AND PLACEMENT
  puts "antenna_violations = [check_antennas -report_file $::env(CHECK_DIR)/antennas.rpt]"

  set placement_report $::env(CHECK_DIR)/placement.rpt
  file delete -force $placement_report
  if { [catch { check_placement -verbose -report_file_name $placement_report } message] } {
    puts "placement check: $message"
    puts "placement_failed = 1"
  } else {
    puts "placement_failed = 0"
  }

  # CELLS AND AREA
  # every instance but fillers, decaps and well taps
  set block [ord::get_db_block]
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set cells 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master isFiller] || [$master getType] in {CORE_SPACER CORE_WELLTAP} } {
      continue
    }
    incr cells
    set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
  }
  puts "cells = $cells"
  puts "area_um2 = [format %.1f $area]"
}

puts "check_done = 1"
