wl_driver: WLEN edge to the far end of a loaded word line

vdd vdd 0 {vdd}

* one eighth of the row: 17.5 um of Metal3 at 88 mohm/sq and the 0.4 fF/um of the extracted
* slice's WL, and eight access devices, half of them on low nodes and half on high ones
.subckt row_section near far lo hi vss
rw near far 7.7
cw near vss 3.45f
cw2 far vss 3.45f
xa0 lo far lo vss sg13_lv_nmos w=0.2u l=0.13u
xa1 lo far lo vss sg13_lv_nmos w=0.2u l=0.13u
xa2 lo far lo vss sg13_lv_nmos w=0.2u l=0.13u
xa3 lo far lo vss sg13_lv_nmos w=0.2u l=0.13u
xa4 hi far hi vss sg13_lv_nmos w=0.2u l=0.13u
xa5 hi far hi vss sg13_lv_nmos w=0.2u l=0.13u
xa6 hi far hi vss sg13_lv_nmos w=0.2u l=0.13u
xa7 hi far hi vss sg13_lv_nmos w=0.2u l=0.13u
.ends row_section

* SEL held high and WLEN pulsed, both through 500 ohm
rsel vdd sel 500
vwlen wlen_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 3n {vdd} 3.1n 0)
rwlen wlen_src wlen 500

* the driver and 140 um of row in eight sections
xdut sel wlen wl vdd 0 wl_driver
xr0 wl w1 0 vdd 0 row_section
xr1 w1 w2 0 vdd 0 row_section
xr2 w2 w3 0 vdd 0 row_section
xr3 w3 w4 0 vdd 0 row_section
xr4 w4 w5 0 vdd 0 row_section
xr5 w5 w6 0 vdd 0 row_section
xr6 w6 w7 0 vdd 0 row_section
xr7 w7 wl_far 0 vdd 0 row_section

.control
set num_threads=1
save v(vdd) v(wlen) v(wl) v(wl_far)
tran 5p 5n 0 10p
rusage time tranpoints
let vhalf = v(vdd)[0]/2
meas tran t_wlen_rise when v(wlen)=$&vhalf rise=1
meas tran t_wl_rise when v(wl_far)=$&vhalf rise=1
meas tran t_wlen_fall when v(wlen)=$&vhalf fall=1
meas tran t_wl_fall when v(wl_far)=$&vhalf fall=1
let rise_ps = (t_wl_rise - t_wlen_rise)*1e12
let fall_ps = (t_wl_fall - t_wlen_fall)*1e12
let delay_ps = max(rise_ps, fall_ps)
let tran_points = length(time)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "tran_points = $&tran_points"
.endc

.end
