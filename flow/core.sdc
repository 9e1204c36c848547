# tcam_core timing constraints

current_design tcam_core

# Clock of 100 MHz operation, or the period given for a stretch run
set clk_period 5.0
if {[info exists ::env(TCAM_CORE_PERIOD)]} {
  set clk_period $::env(TCAM_CORE_PERIOD)
}
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# On-chip variation, with the header's droop on VDDL
# The kit has no Liberty below 1.08 V, so the late derate is scaled by the slowdown
# of a kit cell chain at the droop (benches/droop_chain.sp), which flow/run.sh passes in.
if {![info exists ::env(TCAM_DROOP_FACTOR)]} {
  error "TCAM_DROOP_FACTOR is not set; run the core through flow/run.sh"
}
set_timing_derate -early 0.95
set_timing_derate -late [expr {1.05 * $::env(TCAM_DROOP_FACTOR)}]

# Port groups
set user_inputs   [get_ports {req_search req_write key[*] din[*] cin[*] waddr[*]}]
set from_seq      [get_ports {second_half ready all_written}]
set reset         [get_ports rst_n]
set to_seq        [get_ports {search write addr[*] hit valid full}]
set array_inputs  [get_ports {MATCH[*]}]
set array_outputs [get_ports {KEY[*] DIN[*] CIN[*] SEL[*]}]

# Drivers and loads
# Every port is driven by a buf_4 and loaded with 10 fF, about one buffer input of the
# user logic or one driver gate inside the array plus its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
source $::env(TCAM_BUDGETS)
set outside [at_mean_arrival clk]

# The user logic is synchronous to clk on the same tree and keeps 40 % of the period
# for its paths into the macro.
set_input_delay {*}$outside -max [expr {0.4 * $clk_period}] $user_inputs
set_input_delay {*}$outside -min 0.1 $user_inputs

# Crossings with tcam_seq, split as budgets.tcl describes. The reset comes through
# tcam_seq's reset gate and must meet recovery at the falling-edge registers half a
# period after its release.
set_input_delay {*}$outside -max [expr {$seq_settled + $settle_link}] $from_seq
set_input_delay {*}$outside -min [expr {$seq_held - $hold_link}] $from_seq
set_input_delay {*}$outside -max [expr {$reset_settled + $settle_link}] $reset
set_input_delay {*}$outside -min [expr {$seq_held - $hold_link}] $reset
set_output_delay {*}$outside -max [expr {$clk_period - $core_settled}] $to_seq
set_output_delay {*}$outside -min [expr {-$core_held}] $to_seq

# The array samples nothing on clk. KEY must settle on SL at the far row before EVAL
# rises, and EVAL follows the rising edge by the clock-to-output delay of SEARCH and a
# phase-driver gap of at least 100 ps, about 0.55 ns at the slow corner. The search-line
# drivers take 229 ps at ss_cold, so settling 0.1 ns before the edge leaves over
# 0.4 ns in hand, and the write path is timed alike. A minimum of 0 keeps a hold check
# on every pin.
set_output_delay {*}$outside -max 0.1 $array_outputs
set_output_delay {*}$outside -min 0.0 $array_outputs

# The sense latches hold MATCH from before the rising edge that lowers SEARCH until
# the next one raises LAT, so MATCH is timed as launched by that edge, with 0.3 ns
# for the latch output and its wire.
set_input_delay {*}$outside -max 0.3 $array_inputs
set_input_delay {*}$outside -min 0.0 $array_inputs
