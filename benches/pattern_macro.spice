* pattern macro: the array, its loads and the checker's columns
.include spice/tcam_slice4.spice
.include spice/ml_stage.spice
.include spice/tcam_word.spice
.include spice/tcam_array.spice

* supply
vdd vdd 0 {vdd}

* macro
xarr
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ cin0 cin1 cin2 cin3 cin4 cin5 cin6 cin7 cin8 cin9 cin10 cin11 cin12 cin13 cin14 cin15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ search write
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ vdd 0 tcam_array

* one kit inverter on each MATCH output
xload0 nload0 match0 vdd 0 sg13g2_inv_1
xload1 nload1 match1 vdd 0 sg13g2_inv_1
xload2 nload2 match2 vdd 0 sg13g2_inv_1
xload3 nload3 match3 vdd 0 sg13g2_inv_1
xload4 nload4 match4 vdd 0 sg13g2_inv_1
xload5 nload5 match5 vdd 0 sg13g2_inv_1
xload6 nload6 match6 vdd 0 sg13g2_inv_1
xload7 nload7 match7 vdd 0 sg13g2_inv_1
xload8 nload8 match8 vdd 0 sg13g2_inv_1
xload9 nload9 match9 vdd 0 sg13g2_inv_1
xload10 nload10 match10 vdd 0 sg13g2_inv_1
xload11 nload11 match11 vdd 0 sg13g2_inv_1
xload12 nload12 match12 vdd 0 sg13g2_inv_1
xload13 nload13 match13 vdd 0 sg13g2_inv_1
xload14 nload14 match14 vdd 0 sg13g2_inv_1
xload15 nload15 match15 vdd 0 sg13g2_inv_1

.control
set num_threads=1
option klu

* keep only what the checker reads
save v(vdd) i(vdd) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5)
save v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13)
save v(match14) v(match15) v(xarr.eval_w15) v(xarr.lat_w15) v(xarr.pre_b_w15) v(xarr.sl0) v(xarr.sl1) v(xarr.sl2)
save v(xarr.sl3) v(xarr.sl4) v(xarr.sl5) v(xarr.sl6) v(xarr.sl7) v(xarr.sl8) v(xarr.sl9) v(xarr.sl10)
save v(xarr.sl11) v(xarr.sl12) v(xarr.sl13) v(xarr.sl14) v(xarr.sl15) v(xarr.slb0) v(xarr.slb1) v(xarr.slb2)
save v(xarr.slb3) v(xarr.slb4) v(xarr.slb5) v(xarr.slb6) v(xarr.slb7) v(xarr.slb8) v(xarr.slb9) v(xarr.slb10)
save v(xarr.slb11) v(xarr.slb12) v(xarr.slb13) v(xarr.slb14) v(xarr.slb15) v(dcode0) v(dcode1) v(dcode2)
save v(dcode3) v(dcode4) v(dcode5) v(dcode6) v(dcode7) v(dcode8) v(dcode9) v(dcode10)
save v(dcode11) v(dcode12) v(dcode13) v(dcode14) v(dcode15) v(ccode0) v(ccode1) v(ccode2)
save v(ccode3) v(ccode4) v(ccode5) v(ccode6) v(ccode7) v(ccode8) v(ccode9) v(ccode10)
save v(ccode11) v(ccode12) v(ccode13) v(ccode14) v(ccode15)

* The operations run trapezoidal with the deck's ops_trtol; the idle after the last one runs
* gear with trtol 0.1, where only the slow leakage tail moves and the TMAX of 1 ns sets the
* steps. Both settings come from a comparison with 50 ps steps (README, Simulation cost).
option method=trap trtol=$&ops_trtol
stop when time > $&tidle
run
option method=gear trtol=0.1
delete all
resume

* name the checker's columns
let idd = -i(vdd)
let eval_far = v(xarr.eval_w15)
let lat_far = v(xarr.lat_w15)
let pre_b_far = v(xarr.pre_b_w15)
let sl0 = v(xarr.sl0)
let slb0 = v(xarr.slb0)
let sl1 = v(xarr.sl1)
let slb1 = v(xarr.slb1)
let sl2 = v(xarr.sl2)
let slb2 = v(xarr.slb2)
let sl3 = v(xarr.sl3)
let slb3 = v(xarr.slb3)
let sl4 = v(xarr.sl4)
let slb4 = v(xarr.slb4)
let sl5 = v(xarr.sl5)
let slb5 = v(xarr.slb5)
let sl6 = v(xarr.sl6)
let slb6 = v(xarr.slb6)
let sl7 = v(xarr.sl7)
let slb7 = v(xarr.slb7)
let sl8 = v(xarr.sl8)
let slb8 = v(xarr.slb8)
let sl9 = v(xarr.sl9)
let slb9 = v(xarr.slb9)
let sl10 = v(xarr.sl10)
let slb10 = v(xarr.slb10)
let sl11 = v(xarr.sl11)
let slb11 = v(xarr.slb11)
let sl12 = v(xarr.sl12)
let slb12 = v(xarr.slb12)
let sl13 = v(xarr.sl13)
let slb13 = v(xarr.slb13)
let sl14 = v(xarr.sl14)
let slb14 = v(xarr.slb14)
let sl15 = v(xarr.sl15)
let slb15 = v(xarr.slb15)
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(vdd) idd match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 eval_far lat_far pre_b_far sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dcode10 dcode11 dcode12 dcode13 dcode14 dcode15 ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 ccode7 ccode8 ccode9 ccode10 ccode11 ccode12 ccode13 ccode14 ccode15

* report the run's cost
rusage time totiter tranpoints accept rejected
let points = length(time)
echo "time_points = $&points"
.endc

