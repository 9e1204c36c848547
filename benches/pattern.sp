* pattern test at 100 MHz

.include benches/pattern_stim_100mhz.spice
.include benches/pattern_macro.spice

* start from the .ic states with SEARCH high; the full operating point does not converge
.tran 50p 514n 0 50p uic

.end
