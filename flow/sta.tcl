# DESIGN
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set sta_recovery_removal_checks_enabled 1
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# CHECKS
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_group asynchronous -path_delay min_max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"

# Recovery and removal ends make up OpenSTA's asynchronous path group. A
# design without them prints no figure, which the flow script refuses.
foreach {check delay} {recovery max removal min} {
  set ends [find_timing_paths -path_group asynchronous -path_delay $delay -group_path_count 1 -sort_by_slack]
  if {[llength $ends] > 0} {
    puts "${check}_slack_ns = [sta::format_time [[lindex $ends 0] slack] 4]"
  }
}

# CELLS
# Fill cells carry no logic and are left out of the count.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set area 0.0
set count 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  incr count
}
puts [format "area_um2 = %.1f" $area]
puts "cell_count = $count"
