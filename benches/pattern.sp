* pattern test at 100 MHz

.include benches/pattern_stim_100mhz.spice
.include benches/pattern_macro.spice

* start from the .ic states with SEARCH high; the full operating point does not converge
.tran 100p {tstop_ns*1e-9} 0 1n uic

* Truncation-error tolerance of the operations. With the controller in co-simulation, 10 and 14
* stopped with a collapsed time step during writes at ss_cold, and 7 ran at tt and ss_cold
* (README, Simulation cost).
.csparam ops_trtol=7

.end
