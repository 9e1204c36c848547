sl_driver: KEY to the search lines at the far row of one column

vdd vdd 0 {vdd}

* drive KEY through 500 ohm, one rising and one falling edge
vkey key_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 3n {vdd} 3.1n 0)
rkey key_src key 500

xdut key sl_0 slb_0 vdd 0 sl_driver

* Split 92 um of Metal4 (0.2 um wide, 88 mohm/sq, 0.2 fF/um) into four sections
* of four rows each, row 0 at the far end.
rsl1 sl_0 sl_1 10
rsl2 sl_1 sl_2 10
rsl3 sl_2 sl_3 10
rsl4 sl_3 sl_4 10
rslb1 slb_0 slb_1 10
rslb2 slb_1 slb_2 10
rslb3 slb_2 slb_3 10
rslb4 slb_3 slb_4 10
csl0 sl_0 0 2.3f
csl1 sl_1 0 4.6f
csl2 sl_2 0 4.6f
csl3 sl_3 0 4.6f
csl4 sl_4 0 2.3f
cslb0 slb_0 0 2.3f
cslb1 slb_1 0 4.6f
cslb2 slb_2 0 4.6f
cslb3 slb_3 0 4.6f
cslb4 slb_4 0 2.3f

* Load each section with four cells of the column: bit lines precharged, word
* lines low, match lines precharged and EVAL low.
xrow15 vdd vdd vdd vdd sl_1 slb_1 0 vdd 0 vdd 0 0 tcam_cell
xrow14 vdd vdd vdd vdd sl_1 slb_1 0 vdd 0 vdd 0 0 tcam_cell
xrow13 vdd vdd vdd vdd sl_1 slb_1 0 vdd 0 vdd 0 0 tcam_cell
xrow12 vdd vdd vdd vdd sl_1 slb_1 0 vdd 0 vdd 0 0 tcam_cell
xrow11 vdd vdd vdd vdd sl_2 slb_2 0 vdd 0 vdd 0 0 tcam_cell
xrow10 vdd vdd vdd vdd sl_2 slb_2 0 vdd 0 vdd 0 0 tcam_cell
xrow9 vdd vdd vdd vdd sl_2 slb_2 0 vdd 0 vdd 0 0 tcam_cell
xrow8 vdd vdd vdd vdd sl_2 slb_2 0 vdd 0 vdd 0 0 tcam_cell
xrow7 vdd vdd vdd vdd sl_3 slb_3 0 vdd 0 vdd 0 0 tcam_cell
xrow6 vdd vdd vdd vdd sl_3 slb_3 0 vdd 0 vdd 0 0 tcam_cell
xrow5 vdd vdd vdd vdd sl_3 slb_3 0 vdd 0 vdd 0 0 tcam_cell
xrow4 vdd vdd vdd vdd sl_3 slb_3 0 vdd 0 vdd 0 0 tcam_cell
xrow3 vdd vdd vdd vdd sl_4 slb_4 0 vdd 0 vdd 0 0 tcam_cell
xrow2 vdd vdd vdd vdd sl_4 slb_4 0 vdd 0 vdd 0 0 tcam_cell
xrow1 vdd vdd vdd vdd sl_4 slb_4 0 vdd 0 vdd 0 0 tcam_cell
xrow0 vdd vdd vdd vdd sl_4 slb_4 0 vdd 0 vdd 0 0 tcam_cell

* store D=0 and C=1 in every row, so that each stack gate sees its inner node
.ic v(xrow0.d)=0 v(xrow0.c)={vdd} v(xrow1.d)=0 v(xrow1.c)={vdd} v(xrow2.d)=0 v(xrow2.c)={vdd}
.ic v(xrow3.d)=0 v(xrow3.c)={vdd} v(xrow4.d)=0 v(xrow4.c)={vdd} v(xrow5.d)=0 v(xrow5.c)={vdd}
.ic v(xrow6.d)=0 v(xrow6.c)={vdd} v(xrow7.d)=0 v(xrow7.c)={vdd} v(xrow8.d)=0 v(xrow8.c)={vdd}
.ic v(xrow9.d)=0 v(xrow9.c)={vdd} v(xrow10.d)=0 v(xrow10.c)={vdd} v(xrow11.d)=0 v(xrow11.c)={vdd}
.ic v(xrow12.d)=0 v(xrow12.c)={vdd} v(xrow13.d)=0 v(xrow13.c)={vdd} v(xrow14.d)=0 v(xrow14.c)={vdd}
.ic v(xrow15.d)=0 v(xrow15.c)={vdd}

.include build/cells/tcam_cell.spice

.control
set num_threads=1
save v(vdd) v(key) v(sl_4) v(slb_4) v(xrow0.d) v(xrow0.c)
echo "running both KEY edges"
tran 10p 5.5n 0 20p

* report the cost of the transient
rusage time tranpoints traniter
let tran_points = length(time)
echo "tran_points = $&tran_points"

let vsupply = v(vdd)[0]
let vhalf = vsupply/2

* check the stored row and the settled lines before and after the edges
meas tran d_end find v(xrow0.d) at=5.4n
meas tran c_end find v(xrow0.c) at=5.4n
meas tran sl_low find v(sl_4) at=0.4n
meas tran sl_high find v(sl_4) at=2.9n
meas tran slb_high find v(slb_4) at=0.4n
meas tran slb_low find v(slb_4) at=2.9n
let state_ok = (d_end lt 0.1*vsupply) and (c_end gt 0.9*vsupply)
let levels_ok = (sl_low lt 0.1*vsupply) and (sl_high gt 0.9*vsupply) and (slb_high gt 0.9*vsupply) and (slb_low lt 0.1*vsupply)
echo "state_ok = $&state_ok"
echo "levels_ok = $&levels_ok"

* measure KEY at mid-supply to each far line at mid-supply
meas tran t_sl_rise trig v(key) val=$&vhalf rise=1 targ v(sl_4) val=$&vhalf rise=1
meas tran t_slb_fall trig v(key) val=$&vhalf rise=1 targ v(slb_4) val=$&vhalf fall=1
meas tran t_sl_fall trig v(key) val=$&vhalf fall=1 targ v(sl_4) val=$&vhalf fall=1
meas tran t_slb_rise trig v(key) val=$&vhalf fall=1 targ v(slb_4) val=$&vhalf rise=1
let sl_rise_ps = t_sl_rise*1e12
let slb_fall_ps = t_slb_fall*1e12
let sl_fall_ps = t_sl_fall*1e12
let slb_rise_ps = t_slb_rise*1e12
echo "sl_rise_ps = $&sl_rise_ps"
echo "slb_fall_ps = $&slb_fall_ps"
echo "sl_fall_ps = $&sl_fall_ps"
echo "slb_rise_ps = $&slb_rise_ps"

* take the worse edge, and fail the run outright if a line never settled
let sl_delay_ps = sl_rise_ps
if slb_fall_ps gt sl_delay_ps
  let sl_delay_ps = slb_fall_ps
end
if sl_fall_ps gt sl_delay_ps
  let sl_delay_ps = sl_fall_ps
end
if slb_rise_ps gt sl_delay_ps
  let sl_delay_ps = slb_rise_ps
end
if not (state_ok and levels_ok)
  let sl_delay_ps = 1e6
end
echo "sl_delay_ps = $&sl_delay_ps"
.endc

.end
