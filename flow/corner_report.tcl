# Slack, violations and power at each corner

set report_path $::env(REPORTS_DIR)/6_corners.rpt
set report [open $report_path w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst ""
    set count 0
    foreach path_end [find_timing_paths -corner $corner -path_delay $delay \
                        -group_path_count 100000 -endpoint_path_count 1 -slack_max 1e30] {
      set slack [$path_end slack]
      if {$worst eq "" || $slack < $worst} { set worst $slack }
      if {$slack < 0} { incr count }
    }
    if {$worst eq ""} {
      error "no $check paths at corner $corner"
    }
    puts $report [format "%s %s worst_slack_ns %.4f" $corner $check [sta::time_sta_ui $worst]]
    puts $report [format "%s %s violations %d" $corner $check $count]
  }
}

close $report
puts "Wrote $report_path"

# Power at each corner
set power_path $::env(REPORTS_DIR)/6_power.rpt
close [open $power_path w]

foreach corner $::env(CORNERS) {
  # Take the supply from the operating conditions of the corner's Liberty
  set supply ""
  foreach lib_file $::env([string toupper $corner]_LIB_FILES) {
    foreach library [get_libs *] {
      if {[file normalize [get_property $library filename]] ne [file normalize $lib_file]} {
        continue
      }
      set conditions [$library default_operating_conditions]
      if {$conditions eq "NULL"} {
        error "$lib_file has no operating conditions"
      }
      set voltage [$conditions voltage]
      if {$supply ne "" && abs($voltage - $supply) > 1e-6} {
        error "the libraries of corner $corner disagree on the supply"
      }
      set supply $voltage
    }
  }
  if {$supply eq ""} {
    error "no library read for corner $corner"
  }

  # Append the design power from the routed parasitics
  set report [open $power_path a]
  puts $report "Corner: $corner"
  puts $report [format "Supply: %.3f V" $supply]
  close $report
  report_power -corner $corner -digits 6 >> $power_path
}

puts "Wrote $power_path"
