# tcam_ctrl timing constraints

current_design tcam_ctrl

# Clock of 200 MHz operation
set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set user_inputs  [get_ports {req_search req_write sleep key[*] din[*] cin[*] waddr[*]}]
set reset [get_ports rst_n]
set user_outputs [get_ports {ready addr[*] hit valid}]
set array_inputs  [get_ports {MATCH[*]}]
set array_outputs [get_ports {SEARCH WRITE STBY_P STBY_A KEY[*] DIN[*] CIN[*] SEL[*]}]

# Drivers and loads
# Every port is driven by a buf_4 and loaded with 10 fF, about one buffer input of the
# user logic or one driver gate inside the array plus its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The user logic is synchronous to clk on the same tree and keeps 40 % of the period
# for its paths into this block. The registers that capture addr, hit and valid sit
# near the ports, so 0.3 ns covers their wire and setup.
set_input_delay {*}$outside -max 1.0 $user_inputs
set_input_delay {*}$outside -min 0.1 $user_inputs
set_output_delay {*}$outside -max 0.3 $user_outputs
set_output_delay {*}$outside -min 0.0 $user_outputs

# The reset is released by a synchroniser register on the rising edge and must meet
# recovery at the falling-edge registers half a period later, so it is given 0.3 ns.
set_input_delay {*}$outside -max 0.3 $reset
set_input_delay {*}$outside -min 0.1 $reset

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
