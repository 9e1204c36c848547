array_footer: VSSA of one word settling in standby

vdd vdd 0 {vdd}

* STBY_A rises through 500 ohm. The flat vertices every 50 ps hold the time step
* short through the lift pulse, whose end a coarse step misplaces by tens of mV of VSSA.
vstby stby_src 0 pwl(0 0 5n 0 5.1n {vdd}
+ 5.20n {vdd} 5.25n {vdd} 5.30n {vdd} 5.35n {vdd} 5.40n {vdd} 5.45n {vdd} 5.50n {vdd} 5.55n {vdd}
+ 5.60n {vdd} 5.65n {vdd} 5.70n {vdd} 5.75n {vdd} 5.80n {vdd} 5.85n {vdd} 5.90n {vdd} 5.95n {vdd}
+ 6.00n {vdd} 6.05n {vdd} 6.10n {vdd} 6.15n {vdd} 6.20n {vdd} 6.25n {vdd} 6.30n {vdd} 6.35n {vdd}
+ 6.40n {vdd} 6.45n {vdd} 6.50n {vdd} 6.55n {vdd} 6.60n {vdd} 6.65n {vdd} 6.70n {vdd} 6.75n {vdd}
+ 6.80n {vdd} 6.85n {vdd} 6.90n {vdd} 6.95n {vdd} 7.00n {vdd} 7.05n {vdd} 7.10n {vdd} 7.15n {vdd}
+ 7.20n {vdd} 7.25n {vdd} 7.30n {vdd} 7.35n {vdd} 7.40n {vdd} 7.45n {vdd} 7.50n {vdd} 7.55n {vdd}
+ 7.60n {vdd} 7.65n {vdd} 7.70n {vdd} 7.75n {vdd} 7.80n {vdd} 7.85n {vdd} 7.90n {vdd} 7.95n {vdd}
+ 8.00n {vdd} 8.05n {vdd} 8.10n {vdd} 8.15n {vdd} 8.20n {vdd} 8.25n {vdd} 8.30n {vdd} 8.35n {vdd}
+ 8.40n {vdd} 8.45n {vdd} 8.50n {vdd} 8.55n {vdd} 8.60n {vdd} 8.65n {vdd} 8.70n {vdd} 8.75n {vdd}
+ 8.80n {vdd} 8.85n {vdd} 8.90n {vdd} 8.95n {vdd} 9.00n {vdd} 9.05n {vdd} 9.10n {vdd} 9.15n {vdd}
+ 9.20n {vdd} 9.25n {vdd} 9.30n {vdd} 9.35n {vdd} 9.40n {vdd} 9.45n {vdd} 9.50n {vdd} 9.55n {vdd}
+ 9.60n {vdd} 9.65n {vdd} 9.70n {vdd} 9.75n {vdd} 9.80n {vdd} 9.85n {vdd} 9.90n {vdd} 9.95n {vdd}
+ 10.00n {vdd} 10.05n {vdd} 10.10n {vdd} 10.15n {vdd} 10.20n {vdd} 10.25n {vdd} 10.30n {vdd} 10.35n {vdd}
+ 10.40n {vdd} 10.45n {vdd} 10.50n {vdd} 10.55n {vdd} 10.60n {vdd} 10.65n {vdd} 10.70n {vdd} 10.75n {vdd}
+ 10.80n {vdd} 10.85n {vdd} 10.90n {vdd} 10.95n {vdd} 11.00n {vdd} 11.05n {vdd} 11.10n {vdd} 11.15n {vdd}
+ 11.20n {vdd} 11.25n {vdd} 11.30n {vdd} 11.35n {vdd} 11.40n {vdd} 11.45n {vdd} 11.50n {vdd} 11.55n {vdd}
+ 11.60n {vdd} 11.65n {vdd} 11.70n {vdd} 11.75n {vdd} 11.80n {vdd} 11.85n {vdd} 11.90n {vdd} 11.95n {vdd}
+ 12.00n {vdd} 12.05n {vdd} 12.10n {vdd} 12.15n {vdd} 12.20n {vdd} 12.25n {vdd} 12.30n {vdd} 12.35n {vdd}
+ 12.40n {vdd} 12.45n {vdd} 12.50n {vdd} 12.55n {vdd} 12.60n {vdd} 12.65n {vdd} 12.70n {vdd} 12.75n {vdd}
+ 12.80n {vdd} 12.85n {vdd} 12.90n {vdd} 12.95n {vdd} 13.00n {vdd} 13.05n {vdd} 13.10n {vdd} 13.15n {vdd}
+ 13.20n {vdd} 13.25n {vdd} 13.30n {vdd} 13.35n {vdd} 13.40n {vdd} 13.45n {vdd} 13.50n {vdd} 13.55n {vdd}
+ 13.60n {vdd} 13.65n {vdd} 13.70n {vdd} 13.75n {vdd} 13.80n {vdd} 13.85n {vdd} 13.90n {vdd} 13.95n {vdd}
+ 14.00n {vdd} 14.05n {vdd} 14.10n {vdd} 14.15n {vdd} 14.20n {vdd} 14.25n {vdd} 14.30n {vdd} 14.35n {vdd}
+ 14.40n {vdd} 14.45n {vdd} 14.50n {vdd} 14.55n {vdd} 14.60n {vdd} 14.65n {vdd} 14.70n {vdd} 14.75n {vdd}
+ 14.80n {vdd} 14.85n {vdd} 14.90n {vdd} 14.95n {vdd} 15.00n {vdd} 15.05n {vdd} 15.10n {vdd} 15.15n {vdd}
+ 15.20n {vdd} 15.25n {vdd} 15.30n {vdd} 15.35n {vdd} 15.40n {vdd} 15.45n {vdd} 15.50n {vdd} 15.55n {vdd}
+ 15.60n {vdd} 15.65n {vdd} 15.70n {vdd} 15.75n {vdd} 15.80n {vdd} 15.85n {vdd} 15.90n {vdd} 15.95n {vdd}
+ 16.00n {vdd} 16.05n {vdd} 16.10n {vdd} 16.15n {vdd} 16.20n {vdd} 16.25n {vdd} 16.30n {vdd} 16.35n {vdd}
+ 16.40n {vdd} 16.45n {vdd} 16.50n {vdd} 16.55n {vdd} 16.60n {vdd} 16.65n {vdd} 16.70n {vdd} 16.75n {vdd}
+ 16.80n {vdd} 16.85n {vdd} 16.90n {vdd} 16.95n {vdd} 17.00n {vdd} 17.05n {vdd} 17.10n {vdd} 17.15n {vdd}
+ 17.20n {vdd} 17.25n {vdd} 17.30n {vdd} 17.35n {vdd} 17.40n {vdd} 17.45n {vdd} 17.50n {vdd} 17.55n {vdd}
+ 17.60n {vdd} 17.65n {vdd} 17.70n {vdd} 17.75n {vdd} 17.80n {vdd} 17.85n {vdd} 17.90n {vdd} 17.95n {vdd}
+ 18.00n {vdd} 18.05n {vdd} 18.10n {vdd} 18.15n {vdd} 18.20n {vdd} 18.25n {vdd} 18.30n {vdd} 18.35n {vdd}
+ 18.40n {vdd} 18.45n {vdd} 18.50n {vdd} 18.55n {vdd} 18.60n {vdd} 18.65n {vdd} 18.70n {vdd} 18.75n {vdd}
+ 18.80n {vdd} 18.85n {vdd} 18.90n {vdd} 18.95n {vdd} 19.00n {vdd} 19.05n {vdd} 19.10n {vdd} 19.15n {vdd}
+ 19.20n {vdd} 19.25n {vdd} 19.30n {vdd} 19.35n {vdd} 19.40n {vdd} 19.45n {vdd} 19.50n {vdd} 19.55n {vdd}
+ 19.60n {vdd} 19.65n {vdd} 19.70n {vdd} 19.75n {vdd} 19.80n {vdd} 19.85n {vdd} 19.90n {vdd} 19.95n {vdd}
+ 20.00n {vdd} 20.05n {vdd} 20.10n {vdd} 20.15n {vdd} 20.20n {vdd} 20.25n {vdd} 20.30n {vdd} 20.35n {vdd}
+ 20.40n {vdd} 20.45n {vdd} 20.50n {vdd} 20.55n {vdd} 20.60n {vdd} 20.65n {vdd} 20.70n {vdd} 20.75n {vdd}
+ 20.80n {vdd} 20.85n {vdd} 20.90n {vdd} 20.95n {vdd} 21.00n {vdd} 21.05n {vdd} 21.10n {vdd} 21.15n {vdd}
+ 21.20n {vdd} 21.25n {vdd} 21.30n {vdd} 21.35n {vdd} 21.40n {vdd} 21.45n {vdd} 21.50n {vdd} 21.55n {vdd}
+ 21.60n {vdd} 21.65n {vdd} 21.70n {vdd} 21.75n {vdd} 21.80n {vdd} 21.85n {vdd} 21.90n {vdd} 21.95n {vdd}
+ 22.00n {vdd} 22.05n {vdd} 22.10n {vdd} 22.15n {vdd} 22.20n {vdd} 22.25n {vdd} 22.30n {vdd} 22.35n {vdd}
+ 22.40n {vdd} 22.45n {vdd} 22.50n {vdd} 22.55n {vdd} 22.60n {vdd} 22.65n {vdd} 22.70n {vdd} 22.75n {vdd}
+ 22.80n {vdd} 22.85n {vdd} 22.90n {vdd} 22.95n {vdd} 23.00n {vdd} 23.05n {vdd} 23.10n {vdd} 23.15n {vdd}
+ 23.20n {vdd} 23.25n {vdd} 23.30n {vdd} 23.35n {vdd} 23.40n {vdd} 23.45n {vdd} 23.50n {vdd} 23.55n {vdd}
+ 23.60n {vdd} 23.65n {vdd} 23.70n {vdd} 23.75n {vdd} 23.80n {vdd} 23.85n {vdd} 23.90n {vdd} 23.95n {vdd}
+ 24.00n {vdd} 24.05n {vdd} 24.10n {vdd} 24.15n {vdd} 24.20n {vdd} 24.25n {vdd} 24.30n {vdd} 24.35n {vdd}
+ 24.40n {vdd} 24.45n {vdd} 24.50n {vdd} 24.55n {vdd} 24.60n {vdd} 24.65n {vdd} 24.70n {vdd} 24.75n {vdd}
+ 24.80n {vdd} 24.85n {vdd} 24.90n {vdd} 24.95n {vdd} 25.00n {vdd})
rstby stby_src stby_a 500
xdut vssa stby_a vdd 0 array_footer

* One word of schematic slices on VSSA, with the 14.6 fF of VSSA wire that the extracted
* slice carries. VDDP is off in standby, so the word line, EVAL, the bit lines and the search
* lines sit at VSS through their unpowered drivers.
xs0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 ml 0 vdd vssa 0 tcam_slice4
cw0 vssa 0 14.6f
xs1 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 ml 0 vdd vssa 0 tcam_slice4
cw1 vssa 0 14.6f
xs2 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 ml 0 vdd vssa 0 tcam_slice4
cw2 vssa 0 14.6f
xs3 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 ml 0 vdd vssa 0 tcam_slice4
cw3 vssa 0 14.6f
.include spice/tcam_slice4.spice
.include build/cells/tcam_cell.spice

* store alternate data and mask values
.ic v(xs0.xc0.d)={0*vdd} v(xs0.xc0.db)={1*vdd} v(xs0.xc0.c)={1*vdd} v(xs0.xc0.cb)={0*vdd}
.ic v(xs0.xc1.d)={1*vdd} v(xs0.xc1.db)={0*vdd} v(xs0.xc1.c)={0*vdd} v(xs0.xc1.cb)={1*vdd}
.ic v(xs0.xc2.d)={0*vdd} v(xs0.xc2.db)={1*vdd} v(xs0.xc2.c)={1*vdd} v(xs0.xc2.cb)={0*vdd}
.ic v(xs0.xc3.d)={1*vdd} v(xs0.xc3.db)={0*vdd} v(xs0.xc3.c)={0*vdd} v(xs0.xc3.cb)={1*vdd}
.ic v(xs1.xc0.d)={0*vdd} v(xs1.xc0.db)={1*vdd} v(xs1.xc0.c)={1*vdd} v(xs1.xc0.cb)={0*vdd}
.ic v(xs1.xc1.d)={1*vdd} v(xs1.xc1.db)={0*vdd} v(xs1.xc1.c)={0*vdd} v(xs1.xc1.cb)={1*vdd}
.ic v(xs1.xc2.d)={0*vdd} v(xs1.xc2.db)={1*vdd} v(xs1.xc2.c)={1*vdd} v(xs1.xc2.cb)={0*vdd}
.ic v(xs1.xc3.d)={1*vdd} v(xs1.xc3.db)={0*vdd} v(xs1.xc3.c)={0*vdd} v(xs1.xc3.cb)={1*vdd}
.ic v(xs2.xc0.d)={0*vdd} v(xs2.xc0.db)={1*vdd} v(xs2.xc0.c)={1*vdd} v(xs2.xc0.cb)={0*vdd}
.ic v(xs2.xc1.d)={1*vdd} v(xs2.xc1.db)={0*vdd} v(xs2.xc1.c)={0*vdd} v(xs2.xc1.cb)={1*vdd}
.ic v(xs2.xc2.d)={0*vdd} v(xs2.xc2.db)={1*vdd} v(xs2.xc2.c)={1*vdd} v(xs2.xc2.cb)={0*vdd}
.ic v(xs2.xc3.d)={1*vdd} v(xs2.xc3.db)={0*vdd} v(xs2.xc3.c)={0*vdd} v(xs2.xc3.cb)={1*vdd}
.ic v(xs3.xc0.d)={0*vdd} v(xs3.xc0.db)={1*vdd} v(xs3.xc0.c)={1*vdd} v(xs3.xc0.cb)={0*vdd}
.ic v(xs3.xc1.d)={1*vdd} v(xs3.xc1.db)={0*vdd} v(xs3.xc1.c)={0*vdd} v(xs3.xc1.cb)={1*vdd}
.ic v(xs3.xc2.d)={0*vdd} v(xs3.xc2.db)={1*vdd} v(xs3.xc2.c)={1*vdd} v(xs3.xc2.cb)={0*vdd}
.ic v(xs3.xc3.d)={1*vdd} v(xs3.xc3.db)={0*vdd} v(xs3.xc3.c)={0*vdd} v(xs3.xc3.cb)={1*vdd}

.control
set num_threads=1
save v(vdd) v(vssa) v(stby_a) v(xdut.lift_b)
tran 1n 20u 0 100n
rusage time tranpoints
let tran_points = length(time)
echo "tran_points = $&tran_points"

* settling: the slope of VSSA over the last 2 us, on the word's VSSA capacitance
meas tran vssa_end avg v(vssa) from=19u to=20u
meas tran vssa_before avg v(vssa) from=17u to=18u
meas tran vssa_peak max v(vssa) from=5n to=20u
let cdvdt_na = abs(vssa_end - vssa_before)/2u*250f/16*1e9
let cell_supply_v = v(vdd)[0] - vssa_end
echo "vssa_v = $&vssa_end"
echo "vssa_peak_v = $&vssa_peak"
echo "cdvdt_na = $&cdvdt_na"
if cdvdt_na lt 0.1
  echo "cell_supply_v = $&cell_supply_v"
else
  echo "VSSA still moving"
end
.endc

.end
