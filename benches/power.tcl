set results $::env(POWER_RESULTS)

read_liberty $::env(POWER_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

read_vcd -scope power_tb/stim/core $::env(POWER_VCD)
report_activity_annotation
report_power -digits 6

# the design's total in watts: internal, switching and leakage
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
if { ![string is double -strict $total] || $total <= 0 } {
  error "no total power: $total"
}
puts "power_w = [format %.6e $total]"
