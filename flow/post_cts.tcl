# Repair after the clock tree

# Worst setup slack of paths into and out of a register
proc register_slacks {register} {
  set into 1e30
  foreach path_end [find_timing_paths -path_delay max -to [get_pins -of_objects $register -filter "direction == input"] \
                      -group_path_count 1 -endpoint_path_count 1 -slack_max 1e30] {
    set into [expr {min($into, [$path_end slack])}]
  }
  set out 1e30
  foreach path_end [find_timing_paths -path_delay max -from $register \
                      -group_path_count 1 -endpoint_path_count 1 -slack_max 1e30] {
    set out [expr {min($out, [$path_end slack])}]
  }
  return [list [sta::time_sta_ui $into] [sta::time_sta_ui $out]]
}

# Read the constraints again so that the port budgets count from the built tree
# Read them only here, ahead of the skew below. A second reading would replace the
# clock under input delays that have a reference pin, which OpenSTA does not survive,
# and the reference taken before the skew is the earlier one, the stricter for outputs.
set ::clock_tree_built 1
source $::env(TCAM_SDC)

# Delay the clock of the falling-edge registers
# Every path into them starts half a period earlier at a rising-edge register or at
# MATCH, and every path out of them ends at a port, so a later capture edge moves
# slack from the port to the enable and priority logic. Each cell moves the balance
# by twice its delay, so the coarse cells go in only while they keep the paths in the
# worse side, and the last, finest cell settles the balance.
estimate_parasitics -placement
set cells $::env(TCAM_SKEW_CELLS)
set inserted 0
foreach cell $cells delay $::env(TCAM_SKEW_DELAYS_NS) {
  set threshold [expr {$cell eq [lindex $cells end] ? $delay : 2 * $delay}]
  for {set round 1} {$round <= $::env(TCAM_SKEW_ROUNDS)} {incr round} {
    set added 0
    foreach register [all_registers -fall_clock clk -cells] {
      lassign [register_slacks $register] into out
      if {$out - $into <= $threshold} continue
      set pin [get_pins -of_objects $register -filter "is_clock"]
      set net [get_full_name [get_nets -of_objects $pin]]
      # Name every cell, because insert_buffer crashes while making up a name here
      insert_buffer -buffer_cell $cell -net $net \
        -buffer_name clkskew_$inserted -net_name clkskew_net_$inserted
      incr inserted
      incr added
    }
    estimate_parasitics -placement
    puts "Skew with $cell, round $round: $added cells on falling-edge clock pins"
    if {$added == 0} break
  }
}
detailed_placement

repair_timing_helper
detailed_placement
check_placement -verbose
