* pattern test at 200 MHz

.include benches/pattern_stim_200mhz.spice
.include benches/pattern_macro.spice

* start from the .ic states with SEARCH high; the full operating point does not converge
.tran 50p 269n 0 50p uic

.end
