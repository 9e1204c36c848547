periph_switch: VDDP droop of one switch under one search-line driver's launch

vdd vdd 0 {vdd}

* awake: STBY_P low, and the clamped phase and word lines held low by their drivers, all through 500 ohm
rstby_p 0 stby_p 500
rwl 0 wl 500
rwlen 0 wlen 500
rwe 0 we 500
reval 0 eval 500
rlat 0 lat 500
xdut vddp stby_p wl wlen we eval lat vdd 0 periph_switch

* A sixteenth of the array's launch: one search-line driver, its key through 500 ohm, into
* a column of 16 cells with 80 um of wire in four sections, on this switch's VDDP
vkey key_src 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
rkey key_src key 500
xsearch key sl_0 slb_0 vddp 0 sl_driver
rsl1 sl_0 sl_1 5
rslb1 slb_0 slb_1 5
csl1 sl_1 0 4f
cslb1 slb_1 0 4f
rsl2 sl_1 sl_2 5
rslb2 slb_1 slb_2 5
csl2 sl_2 0 4f
cslb2 slb_2 0 4f
rsl3 sl_2 sl_3 5
rslb3 slb_2 slb_3 5
csl3 sl_3 0 4f
cslb3 slb_3 0 4f
rsl4 sl_3 sl_4 5
rslb4 slb_3 slb_4 5
csl4 sl_4 0 4f
cslb4 slb_4 0 4f
xrow0 vdd vdd vdd vdd sl_1 slb_1 0 vdd 0 vdd 0 0 tcam_cell
xrow1 vdd vdd vdd vdd sl_1 slb_1 0 vdd 0 vdd 0 0 tcam_cell
xrow2 vdd vdd vdd vdd sl_1 slb_1 0 vdd 0 vdd 0 0 tcam_cell
xrow3 vdd vdd vdd vdd sl_1 slb_1 0 vdd 0 vdd 0 0 tcam_cell
xrow4 vdd vdd vdd vdd sl_2 slb_2 0 vdd 0 vdd 0 0 tcam_cell
xrow5 vdd vdd vdd vdd sl_2 slb_2 0 vdd 0 vdd 0 0 tcam_cell
xrow6 vdd vdd vdd vdd sl_2 slb_2 0 vdd 0 vdd 0 0 tcam_cell
xrow7 vdd vdd vdd vdd sl_2 slb_2 0 vdd 0 vdd 0 0 tcam_cell
xrow8 vdd vdd vdd vdd sl_3 slb_3 0 vdd 0 vdd 0 0 tcam_cell
xrow9 vdd vdd vdd vdd sl_3 slb_3 0 vdd 0 vdd 0 0 tcam_cell
xrow10 vdd vdd vdd vdd sl_3 slb_3 0 vdd 0 vdd 0 0 tcam_cell
xrow11 vdd vdd vdd vdd sl_3 slb_3 0 vdd 0 vdd 0 0 tcam_cell
xrow12 vdd vdd vdd vdd sl_4 slb_4 0 vdd 0 vdd 0 0 tcam_cell
xrow13 vdd vdd vdd vdd sl_4 slb_4 0 vdd 0 vdd 0 0 tcam_cell
xrow14 vdd vdd vdd vdd sl_4 slb_4 0 vdd 0 vdd 0 0 tcam_cell
xrow15 vdd vdd vdd vdd sl_4 slb_4 0 vdd 0 vdd 0 0 tcam_cell
.include build/cells/sl_driver.spice
.include build/cells/tcam_cell.spice

.control
set num_threads=1
save v(vdd) v(vddp) v(key) v(sl_4) v(slb_4) i(vdd)
tran 5p 7n 0 10p
rusage time tranpoints
let tran_points = length(time)
echo "tran_points = $&tran_points"

* droop from the settled level before the launch, and the supply current at its peak
meas tran vddp_rest avg v(vddp) from=0.6n to=0.9n
meas tran vddp_min min v(vddp) from=1n to=7n
meas tran i_peak min i(vdd) from=1n to=7n
let vsup = v(vdd)[0]
let droop_pct = (vsup - vddp_min)/vsup*100
let rest_drop_mv = (vsup - vddp_rest)*1000
let peak_ua = -i_peak*1e6
echo "rest_drop_mv = $&rest_drop_mv"
echo "peak_ua = $&peak_ua"
echo "droop_pct = $&droop_pct"
.endc

.end
