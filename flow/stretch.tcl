# tcam_core's routed result at the stretch period

# Load the slow and fast corners and the routed parasitics
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(TCAM_RESULTS)/6_final.odb
read_spef $::env(TCAM_RESULTS)/6_final.spef

# Constrain as built, with the period from TCAM_CORE_PERIOD
set ::clock_tree_built 1
source [file dirname [info script]]/core.sdc
set_propagated_clock [all_clocks]

# Write the worst slack of each check and corner
source [file dirname [info script]]/timing.tcl
write_corner_timing $::env(TCAM_REPORT) {slow fast}
