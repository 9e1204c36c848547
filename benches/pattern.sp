* pattern test at 100 MHz

.include benches/pattern_stim_100mhz.spice
.include benches/pattern_macro.spice

* TMAX from a comparison with 1 ns steps through the sleep (doc/simulation_cost.md)
.param tmax_ns=10

* start from the .ic states with SEARCH high; the full operating point does not converge
.tran 100p {tstop_ns*1e-9} 0 {tmax_ns*1e-9} uic

* gear truncation tolerances of the operations, from a comparison with 50 ps steps at tt and
* ss_cold (doc/simulation_cost.md); the tighter one holds below 1.14 V
.csparam ops_trtol=10
.csparam low_supply_trtol=4

.end
