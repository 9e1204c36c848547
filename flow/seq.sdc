# tcam_seq timing constraints

current_design tcam_seq

# Clock of 100 MHz operation, the macro's requirement with the core on VDDL
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set user_inputs   [get_ports sleep]
set reset         [get_ports rst_n]
set user_outputs  [get_ports {addr[*] hit valid}]
set to_core       [get_ports {second_half ready all_written}]
set core_reset    [get_ports core_rst_n]
set from_core     [get_ports {core_search core_write core_addr[*] core_hit core_valid core_full}]
set array_outputs [get_ports {SEARCH WRITE STBY_P STBY_A STBY_L}]

# Drivers and loads
# Every port is driven by a buf_4 and loaded with 10 fF, about one buffer input of the
# user logic or one driver gate inside the array plus its wire. ready goes to the user
# logic and to the core. STBY_L drives the gate of the drawn VDDL header, 0.86 pF at
# tt, taken as 1 pF with its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_load 0.020 [get_ports ready]
set_load 1.0 [get_ports STBY_L]

# Budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
source $::env(TCAM_BUDGETS)
set outside [at_mean_arrival clk]

# The user logic is synchronous to clk on the same tree and keeps 40 % of the period
# for its paths into the macro. The registers that capture addr, hit and valid sit
# near the ports, so 0.3 ns covers their wire and setup. ready has the core's tighter
# budget below.
set_input_delay {*}$outside -max [expr {0.4 * $clk_period}] $user_inputs
set_input_delay {*}$outside -min 0.1 $user_inputs
set_output_delay {*}$outside -max 0.3 $user_outputs
set_output_delay {*}$outside -min 0.0 $user_outputs

# The reset is released by a synchroniser register on the rising edge, so it is given
# 0.3 ns. It also reaches the core through the reset gate, whose budget is below.
set_input_delay {*}$outside -max 0.3 $reset
set_input_delay {*}$outside -min 0.1 $reset

# Crossings with tcam_core, split as budgets.tcl describes
set_output_delay {*}$outside -max [expr {$clk_period - $seq_settled}] $to_core
set_output_delay {*}$outside -min [expr {-$seq_held}] $to_core
set_output_delay {*}$outside -max [expr {$clk_period - $reset_settled}] $core_reset
set_output_delay {*}$outside -min [expr {-$seq_held}] $core_reset
set_input_delay {*}$outside -max [expr {$core_settled + $settle_link}] $from_core
set_input_delay {*}$outside -min [expr {$core_held - $hold_link}] $from_core

# The array samples nothing on clk, and SEARCH and WRITE start the phase driver. The
# array's controls and the header's gate settle 0.1 ns before the edge as tcam_core's
# array outputs do, and a minimum of 0 keeps a hold check on every pin.
set_output_delay {*}$outside -max 0.1 $array_outputs
set_output_delay {*}$outside -min 0.0 $array_outputs
