# Slack, violations and power at each corner

source [file dirname [info script]]/timing.tcl
write_corner_timing $::env(REPORTS_DIR)/6_corners.rpt $::env(CORNERS)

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
