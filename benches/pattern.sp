* pattern test at 100 MHz

.include benches/pattern_stim_100mhz.spice
.include benches/pattern_macro.spice

* start from the .ic states with SEARCH high; the full operating point does not converge
.tran 100p 901n 0 1n uic

* truncation-error tolerance of the operations: kept every figure within 2 % of 50 ps steps at tt and ss_cold
.csparam ops_trtol=10

.end
