logic_switch: core supply drop, wake-up ramp and off leakage of the header

vdd vdd 0 {vdd}

* STBY_L high (core off) until 20 ns, then low, through 500 ohm
vstby stby_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rstby stby_src stby_l 500
xdut vddl stby_l vdd 0 logic_switch

* The core on VDDL: 3 pF of cell capacitance, about 15 uA of leakage at ff_hot
* (it holds VDDL down while the header is off), and its switching current as a
* 300 ps triangle of 4.5 pC at every rising clock edge, 200 MHz from 40 ns and
* 400 MHz from 82.5 ns. The 1 ps top keeps ngspice from reading a zero width as
* TSTOP, and the peak is trimmed to keep the charge. The second train starts 10 ps
* late, because a start at exactly 82.5 ns stops ngspice with a time step too small.
ccore vddl 0 3p
xcoreleak vddl 0 0 0 sg13_lv_nmos w=2000u l=0.13u ng=200
icore vddl 0 pulse(0 29.8m 40n 150p 150p 1p 5n)
icore2 vddl 0 pulse(0 29.8m 82.51n 150p 150p 1p 5n)

.control
set num_threads=1
save v(vdd) v(vddl) v(stby_l) i(vdd)
tran 50p 100n 0 50p
rusage time tranpoints
let tran_points = length(time)
echo "tran_points = $&tran_points"
let vsup = v(vdd)[0]

* off leakage, with VDDL settled near 0 V
meas tran i_off avg i(vdd) from=10n to=19n
meas tran vddl_off max v(vddl) from=10n to=19n
let header_off_leakage_na = -i_off*1e9
let vddl_off_mv = vddl_off*1000
echo "header_off_leakage_na = $&header_off_leakage_na"
echo "vddl_off_mv = $&vddl_off_mv"

* wake-up: STBY_L at half VDD to VDDL within 5 % of VDD
meas tran t_wake when v(stby_l)=0.5*vsup fall=1
meas tran t_ready when v(vddl)=0.95*vsup rise=1
meas tran i_inrush min i(vdd) from=20n to=40n
let ramp_ns = (t_ready - t_wake)*1e9
let inrush_ma = -i_inrush*1e3
echo "ramp_ns = $&ramp_ns"
echo "inrush_ma = $&inrush_ma"

* drop at 0.9 mA over the last four periods, and at 1.8 mA over the last four
meas tran vddl_low min v(vddl) from=60n to=80n
meas tran vddl_mean avg v(vddl) from=60n to=80n
meas tran vddl_low_fast min v(vddl) from=90n to=100n
let vddl_drop_mv = (vsup - vddl_low)*1000
let vddl_mean_drop_mv = (vsup - vddl_mean)*1000
let vddl_drop_fast_mv = (vsup - vddl_low_fast)*1000
echo "vddl_drop_mv = $&vddl_drop_mv"
echo "vddl_mean_drop_mv = $&vddl_mean_drop_mv"
echo "vddl_drop_fast_mv = $&vddl_drop_fast_mv"
.endc

.end
