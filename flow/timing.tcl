# Worst slack and violations of each check and corner

proc write_corner_timing {path corners} {
  set report [open $path w]
  foreach corner $corners {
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
  puts "Wrote $path"
}
