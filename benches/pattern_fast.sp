* pattern test at 200 MHz

.include benches/pattern_stim_200mhz.spice
.include benches/pattern_macro.spice

* start from the .ic states with SEARCH high; the full operating point does not converge
.tran 100p {tstop_ns*1e-9} 0 1n uic

* truncation-error tolerance of the operations: trtol 10 moved the EVAL-to-SL gap by 3.1 % at ss_cold; 7 kept every figure within 2 %
.csparam ops_trtol=7

.end
