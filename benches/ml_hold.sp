ml_hold: matching word against leakage for 5 ns

vdd vdd 0 {vdd}

* phases from sources until the phase driver exists
vpre pre_b_src 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 6.1n 0 6.2n {vdd})
rpre pre_b_src pre_b 500
veval eval_src 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 6.3n 0 6.4n {vdd})
reval eval_src eval 100
vlat lat_src 0 pwl(0 {vdd} 1.1n {vdd} 1.2n 0 6.3n 0 6.4n {vdd})
rlat lat_src lat 500

* search lines from sources until the search-line driver exists
vsl0 sl0_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl0 sl0_src sl0 500
vslb0 slb0_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb0 slb0_src slb0 500
vsl1 sl1_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl1 sl1_src sl1 500
vslb1 slb1_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb1 slb1_src slb1 500
vsl2 sl2_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl2 sl2_src sl2 500
vslb2 slb2_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb2 slb2_src slb2 500
vsl3 sl3_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl3 sl3_src sl3 500
vslb3 slb3_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb3 slb3_src slb3 500
vsl4 sl4_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl4 sl4_src sl4 500
vslb4 slb4_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb4 slb4_src slb4 500
vsl5 sl5_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl5 sl5_src sl5 500
vslb5 slb5_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb5 slb5_src slb5 500
vsl6 sl6_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl6 sl6_src sl6 500
vslb6 slb6_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb6 slb6_src slb6 500
vsl7 sl7_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl7 sl7_src sl7 500
vslb7 slb7_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb7 slb7_src slb7 500
vsl8 sl8_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl8 sl8_src sl8 500
vslb8 slb8_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb8 slb8_src slb8 500
vsl9 sl9_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl9 sl9_src sl9 500
vslb9 slb9_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb9 slb9_src slb9 500
vsl10 sl10_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl10 sl10_src sl10 500
vslb10 slb10_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb10 slb10_src slb10 500
vsl11 sl11_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl11 sl11_src sl11 500
vslb11 slb11_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb11 slb11_src slb11 500
vsl12 sl12_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl12 sl12_src sl12 500
vslb12 slb12_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb12 slb12_src slb12 500
vsl13 sl13_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl13 sl13_src sl13 500
vslb13 slb13_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb13 slb13_src slb13 500
vsl14 sl14_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl14 sl14_src sl14 500
vslb14 slb14_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb14 slb14_src slb14 500
vsl15 sl15_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl15 sl15_src sl15 500
vslb15 slb15_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb15 slb15_src slb15 500

* other 15 rows: compare gates and 5 um of column wire a row
xdsl0 0 sl0 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl0 sl0 0 15f
xdslb0 0 slb0 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb0 slb0 0 15f
xdsl1 0 sl1 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl1 sl1 0 15f
xdslb1 0 slb1 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb1 slb1 0 15f
xdsl2 0 sl2 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl2 sl2 0 15f
xdslb2 0 slb2 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb2 slb2 0 15f
xdsl3 0 sl3 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl3 sl3 0 15f
xdslb3 0 slb3 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb3 slb3 0 15f
xdsl4 0 sl4 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl4 sl4 0 15f
xdslb4 0 slb4 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb4 slb4 0 15f
xdsl5 0 sl5 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl5 sl5 0 15f
xdslb5 0 slb5 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb5 slb5 0 15f
xdsl6 0 sl6 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl6 sl6 0 15f
xdslb6 0 slb6 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb6 slb6 0 15f
xdsl7 0 sl7 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl7 sl7 0 15f
xdslb7 0 slb7 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb7 slb7 0 15f
xdsl8 0 sl8 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl8 sl8 0 15f
xdslb8 0 slb8 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb8 slb8 0 15f
xdsl9 0 sl9 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl9 sl9 0 15f
xdslb9 0 slb9 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb9 slb9 0 15f
xdsl10 0 sl10 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl10 sl10 0 15f
xdslb10 0 slb10 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb10 slb10 0 15f
xdsl11 0 sl11 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl11 sl11 0 15f
xdslb11 0 slb11 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb11 slb11 0 15f
xdsl12 0 sl12 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl12 sl12 0 15f
xdslb12 0 slb12 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb12 slb12 0 15f
xdsl13 0 sl13 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl13 sl13 0 15f
xdslb13 0 slb13 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb13 slb13 0 15f
xdsl14 0 sl14 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl14 sl14 0 15f
xdslb14 0 slb14 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb14 slb14 0 15f
xdsl15 0 sl15 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdsl15 sl15 0 15f
xdslb15 0 slb15 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=15
cdslb15 slb15 0 15f

* EVAL: 240 foot gates of the other rows, 85 um of wire a row and 40 um of feed
xdeval 0 eval 0 0 sg13_lv_nmos w=96.0u l=0.13u ng=240
cdeval eval 0 263f
cspine_eval eval 0 1f

* PRE_B and LAT: precharge and latch clock gates of the other rows, 5 um of spine a row
xdpre vdd pre_b vdd vdd sg13_lv_pmos w=15.0u l=0.13u ng=15
cdpre pre_b 0 16f
xdlatn 0 lat 0 0 sg13_lv_nmos w=6.75u l=0.13u ng=15
xdlatp vdd lat vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=15
cdlat lat 0 16f

* word
xw vdd vdd vdd vdd sl0 slb0 vdd vdd vdd vdd sl1 slb1 vdd vdd vdd vdd sl2 slb2 vdd vdd vdd vdd sl3
+ slb3 vdd vdd vdd vdd sl4 slb4 vdd vdd vdd vdd sl5 slb5 vdd vdd vdd vdd sl6 slb6 vdd vdd vdd vdd
+ sl7 slb7 vdd vdd vdd vdd sl8 slb8 vdd vdd vdd vdd sl9 slb9 vdd vdd vdd vdd sl10 slb10 vdd vdd vdd
+ vdd sl11 slb11 vdd vdd vdd vdd sl12 slb12 vdd vdd vdd vdd sl13 slb13 vdd vdd vdd vdd sl14 slb14
+ vdd vdd vdd vdd sl15 slb15 0 eval pre_b lat ml so match vdd 0 tcam_word
xload nload match vdd 0 sg13g2_inv_1
.include spice/tcam_word.spice
.include spice/ml_stage.spice
.include spice/tcam_slice4.spice

* sense probe for the trip, ML swept as a share of the supply
vshare share 0 0
bprobe ml_probe 0 v=v(share)*v(vdd)
xprobe ml_probe vdd so_probe match_probe vdd 0 ml_sense
xloadp nload_probe match_probe vdd 0 sg13g2_inv_1

* stored word, all bits compared
.ic v(xw.xs0.xc0.d)={vdd} v(xw.xs0.xc0.db)=0 v(xw.xs0.xc0.c)={vdd} v(xw.xs0.xc0.cb)=0
.ic v(xw.xs0.xc1.d)={vdd} v(xw.xs0.xc1.db)=0 v(xw.xs0.xc1.c)={vdd} v(xw.xs0.xc1.cb)=0
.ic v(xw.xs0.xc2.d)={vdd} v(xw.xs0.xc2.db)=0 v(xw.xs0.xc2.c)={vdd} v(xw.xs0.xc2.cb)=0
.ic v(xw.xs0.xc3.d)={vdd} v(xw.xs0.xc3.db)=0 v(xw.xs0.xc3.c)={vdd} v(xw.xs0.xc3.cb)=0
.ic v(xw.xs1.xc0.d)={vdd} v(xw.xs1.xc0.db)=0 v(xw.xs1.xc0.c)={vdd} v(xw.xs1.xc0.cb)=0
.ic v(xw.xs1.xc1.d)={vdd} v(xw.xs1.xc1.db)=0 v(xw.xs1.xc1.c)={vdd} v(xw.xs1.xc1.cb)=0
.ic v(xw.xs1.xc2.d)={vdd} v(xw.xs1.xc2.db)=0 v(xw.xs1.xc2.c)={vdd} v(xw.xs1.xc2.cb)=0
.ic v(xw.xs1.xc3.d)={vdd} v(xw.xs1.xc3.db)=0 v(xw.xs1.xc3.c)={vdd} v(xw.xs1.xc3.cb)=0
.ic v(xw.xs2.xc0.d)={vdd} v(xw.xs2.xc0.db)=0 v(xw.xs2.xc0.c)={vdd} v(xw.xs2.xc0.cb)=0
.ic v(xw.xs2.xc1.d)={vdd} v(xw.xs2.xc1.db)=0 v(xw.xs2.xc1.c)={vdd} v(xw.xs2.xc1.cb)=0
.ic v(xw.xs2.xc2.d)={vdd} v(xw.xs2.xc2.db)=0 v(xw.xs2.xc2.c)={vdd} v(xw.xs2.xc2.cb)=0
.ic v(xw.xs2.xc3.d)={vdd} v(xw.xs2.xc3.db)=0 v(xw.xs2.xc3.c)={vdd} v(xw.xs2.xc3.cb)=0
.ic v(xw.xs3.xc0.d)={vdd} v(xw.xs3.xc0.db)=0 v(xw.xs3.xc0.c)={vdd} v(xw.xs3.xc0.cb)=0
.ic v(xw.xs3.xc1.d)={vdd} v(xw.xs3.xc1.db)=0 v(xw.xs3.xc1.c)={vdd} v(xw.xs3.xc1.cb)=0
.ic v(xw.xs3.xc2.d)={vdd} v(xw.xs3.xc2.db)=0 v(xw.xs3.xc2.c)={vdd} v(xw.xs3.xc2.cb)=0
.ic v(xw.xs3.xc3.d)={vdd} v(xw.xs3.xc3.db)=0 v(xw.xs3.xc3.c)={vdd} v(xw.xs3.xc3.cb)=0

.control
set num_threads=1
save v(vdd) v(eval) v(pre_b) v(ml) v(so) v(match) v(xw.xs0.xc0.d) v(xw.xs0.xc0.db) v(xw.xs0.xc0.c)
+ v(xw.xs0.xc0.cb) v(xw.xs0.xc1.d) v(xw.xs0.xc1.db) v(xw.xs0.xc1.c) v(xw.xs0.xc1.cb) v(xw.xs0.xc2.d)
+ v(xw.xs0.xc2.db) v(xw.xs0.xc2.c) v(xw.xs0.xc2.cb) v(xw.xs0.xc3.d) v(xw.xs0.xc3.db) v(xw.xs0.xc3.c)
+ v(xw.xs0.xc3.cb) v(xw.xs1.xc0.d) v(xw.xs1.xc0.db) v(xw.xs1.xc0.c) v(xw.xs1.xc0.cb) v(xw.xs1.xc1.d)
+ v(xw.xs1.xc1.db) v(xw.xs1.xc1.c) v(xw.xs1.xc1.cb) v(xw.xs1.xc2.d) v(xw.xs1.xc2.db) v(xw.xs1.xc2.c)
+ v(xw.xs1.xc2.cb) v(xw.xs1.xc3.d) v(xw.xs1.xc3.db) v(xw.xs1.xc3.c) v(xw.xs1.xc3.cb) v(xw.xs2.xc0.d)
+ v(xw.xs2.xc0.db) v(xw.xs2.xc0.c) v(xw.xs2.xc0.cb) v(xw.xs2.xc1.d) v(xw.xs2.xc1.db) v(xw.xs2.xc1.c)
+ v(xw.xs2.xc1.cb) v(xw.xs2.xc2.d) v(xw.xs2.xc2.db) v(xw.xs2.xc2.c) v(xw.xs2.xc2.cb) v(xw.xs2.xc3.d)
+ v(xw.xs2.xc3.db) v(xw.xs2.xc3.c) v(xw.xs2.xc3.cb) v(xw.xs3.xc0.d) v(xw.xs3.xc0.db) v(xw.xs3.xc0.c)
+ v(xw.xs3.xc0.cb) v(xw.xs3.xc1.d) v(xw.xs3.xc1.db) v(xw.xs3.xc1.c) v(xw.xs3.xc1.cb) v(xw.xs3.xc2.d)
+ v(xw.xs3.xc2.db) v(xw.xs3.xc2.c) v(xw.xs3.xc2.cb) v(xw.xs3.xc3.d) v(xw.xs3.xc3.db) v(xw.xs3.xc3.c)
+ v(xw.xs3.xc3.cb)
tran 5p 11.6n

let vhalf = v(vdd)[0]/2

* end of the evaluate window
meas tran t_eval when v(eval)=$&vhalf rise=1
let t_end = t_eval + 5n
meas tran ml_end_v find v(ml) at=$&t_end
meas tran match_end find v(match) at=$&t_end
let match_errors = match_end lt vhalf

* stored states over the whole run
let bad = 0
let bad = bad + vecmax((v(xw.xs0.xc0.d) lt vhalf) + (v(xw.xs0.xc0.db) gt vhalf) + (v(xw.xs0.xc0.c) lt vhalf) + (v(xw.xs0.xc0.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs0.xc1.d) lt vhalf) + (v(xw.xs0.xc1.db) gt vhalf) + (v(xw.xs0.xc1.c) lt vhalf) + (v(xw.xs0.xc1.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs0.xc2.d) lt vhalf) + (v(xw.xs0.xc2.db) gt vhalf) + (v(xw.xs0.xc2.c) lt vhalf) + (v(xw.xs0.xc2.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs0.xc3.d) lt vhalf) + (v(xw.xs0.xc3.db) gt vhalf) + (v(xw.xs0.xc3.c) lt vhalf) + (v(xw.xs0.xc3.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs1.xc0.d) lt vhalf) + (v(xw.xs1.xc0.db) gt vhalf) + (v(xw.xs1.xc0.c) lt vhalf) + (v(xw.xs1.xc0.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs1.xc1.d) lt vhalf) + (v(xw.xs1.xc1.db) gt vhalf) + (v(xw.xs1.xc1.c) lt vhalf) + (v(xw.xs1.xc1.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs1.xc2.d) lt vhalf) + (v(xw.xs1.xc2.db) gt vhalf) + (v(xw.xs1.xc2.c) lt vhalf) + (v(xw.xs1.xc2.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs1.xc3.d) lt vhalf) + (v(xw.xs1.xc3.db) gt vhalf) + (v(xw.xs1.xc3.c) lt vhalf) + (v(xw.xs1.xc3.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs2.xc0.d) lt vhalf) + (v(xw.xs2.xc0.db) gt vhalf) + (v(xw.xs2.xc0.c) lt vhalf) + (v(xw.xs2.xc0.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs2.xc1.d) lt vhalf) + (v(xw.xs2.xc1.db) gt vhalf) + (v(xw.xs2.xc1.c) lt vhalf) + (v(xw.xs2.xc1.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs2.xc2.d) lt vhalf) + (v(xw.xs2.xc2.db) gt vhalf) + (v(xw.xs2.xc2.c) lt vhalf) + (v(xw.xs2.xc2.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs2.xc3.d) lt vhalf) + (v(xw.xs2.xc3.db) gt vhalf) + (v(xw.xs2.xc3.c) lt vhalf) + (v(xw.xs2.xc3.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs3.xc0.d) lt vhalf) + (v(xw.xs3.xc0.db) gt vhalf) + (v(xw.xs3.xc0.c) lt vhalf) + (v(xw.xs3.xc0.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs3.xc1.d) lt vhalf) + (v(xw.xs3.xc1.db) gt vhalf) + (v(xw.xs3.xc1.c) lt vhalf) + (v(xw.xs3.xc1.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs3.xc2.d) lt vhalf) + (v(xw.xs3.xc2.db) gt vhalf) + (v(xw.xs3.xc2.c) lt vhalf) + (v(xw.xs3.xc2.cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs3.xc3.d) lt vhalf) + (v(xw.xs3.xc3.db) gt vhalf) + (v(xw.xs3.xc3.c) lt vhalf) + (v(xw.xs3.xc3.cb) gt vhalf))
let stored_errors = bad

* SO trip of the probe
save v(vdd) v(ml_probe) v(so_probe)
dc vshare 0 1 0.001
let vhalf_dc = v(vdd)[0]/2
meas dc trip_v find v(ml_probe) when v(so_probe)=$&vhalf_dc fall=1

let margin_mv = 1000*(ml_end_v - trip_v)
echo "margin_mv = $&margin_mv"
echo "trip_v = $&trip_v"
echo "ml_end_v = $&ml_end_v"
echo "match_errors = $&match_errors"
echo "stored_errors = $&stored_errors"
.endc

.end
