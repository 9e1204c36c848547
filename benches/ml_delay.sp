ml_delay: single-bit mismatch, EVAL to SO

vdd vdd 0 {vdd}

* phases from sources until the phase driver exists
vpre pre_b_src 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 6.1n 0 6.2n {vdd} 11.5n {vdd} 11.6n 0 16.1n 0 16.2n {vdd})
rpre pre_b_src pre_b 500
veval eval_src 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 6.3n 0 6.4n {vdd} 11.3n {vdd} 11.4n 0 16.3n 0 16.4n {vdd})
reval eval_src eval 100
vlat lat_src 0 pwl(0 {vdd} 1.1n {vdd} 1.2n 0 6.3n 0 6.4n {vdd} 11.1n {vdd} 11.2n 0 16.3n 0 16.4n {vdd})
rlat lat_src lat 500

* search lines from sources until the search-line driver exists
vsl0 sl0_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rsl0 sl0_src sl0 500
vslb0 slb0_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rslb0 slb0_src slb0 500
vsl1 sl1_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl1 sl1_src sl1 500
vslb1 slb1_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb1 slb1_src slb1 500
vsl2 sl2_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rsl2 sl2_src sl2 500
vslb2 slb2_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rslb2 slb2_src slb2 500
vsl3 sl3_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl3 sl3_src sl3 500
vslb3 slb3_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb3 slb3_src slb3 500
vsl4 sl4_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rsl4 sl4_src sl4 500
vslb4 slb4_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rslb4 slb4_src slb4 500
vsl5 sl5_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl5 sl5_src sl5 500
vslb5 slb5_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb5 slb5_src slb5 500
vsl6 sl6_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rsl6 sl6_src sl6 500
vslb6 slb6_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rslb6 slb6_src slb6 500
vsl7 sl7_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl7 sl7_src sl7 500
vslb7 slb7_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb7 slb7_src slb7 500
vsl8 sl8_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rsl8 sl8_src sl8 500
vslb8 slb8_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rslb8 slb8_src slb8 500
vsl9 sl9_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl9 sl9_src sl9 500
vslb9 slb9_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb9 slb9_src slb9 500
vsl10 sl10_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rsl10 sl10_src sl10 500
vslb10 slb10_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rslb10 slb10_src slb10 500
vsl11 sl11_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl11 sl11_src sl11 500
vslb11 slb11_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb11 slb11_src slb11 500
vsl12 sl12_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rsl12 sl12_src sl12 500
vslb12 slb12_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rslb12 slb12_src slb12 500
vsl13 sl13_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rsl13 sl13_src sl13 500
vslb13 slb13_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rslb13 slb13_src slb13 500
vsl14 sl14_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rsl14 sl14_src sl14 500
vslb14 slb14_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rslb14 slb14_src slb14 500
vsl15 sl15_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0 13.5n 0 13.6n {vdd})
rsl15 sl15_src sl15 500
vslb15 slb15_src 0 pwl(0 0 3.5n 0 3.6n {vdd} 13.5n {vdd} 13.6n 0)
rslb15 slb15_src slb15 500

* other 14 rows: compare gates and 5 um of column wire a row
xdsl0 0 sl0 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl0 sl0 0 14f
xdslb0 0 slb0 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb0 slb0 0 14f
xdsl1 0 sl1 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl1 sl1 0 14f
xdslb1 0 slb1 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb1 slb1 0 14f
xdsl2 0 sl2 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl2 sl2 0 14f
xdslb2 0 slb2 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb2 slb2 0 14f
xdsl3 0 sl3 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl3 sl3 0 14f
xdslb3 0 slb3 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb3 slb3 0 14f
xdsl4 0 sl4 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl4 sl4 0 14f
xdslb4 0 slb4 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb4 slb4 0 14f
xdsl5 0 sl5 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl5 sl5 0 14f
xdslb5 0 slb5 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb5 slb5 0 14f
xdsl6 0 sl6 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl6 sl6 0 14f
xdslb6 0 slb6 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb6 slb6 0 14f
xdsl7 0 sl7 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl7 sl7 0 14f
xdslb7 0 slb7 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb7 slb7 0 14f
xdsl8 0 sl8 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl8 sl8 0 14f
xdslb8 0 slb8 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb8 slb8 0 14f
xdsl9 0 sl9 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl9 sl9 0 14f
xdslb9 0 slb9 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb9 slb9 0 14f
xdsl10 0 sl10 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl10 sl10 0 14f
xdslb10 0 slb10 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb10 slb10 0 14f
xdsl11 0 sl11 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl11 sl11 0 14f
xdslb11 0 slb11 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb11 slb11 0 14f
xdsl12 0 sl12 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl12 sl12 0 14f
xdslb12 0 slb12 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb12 slb12 0 14f
xdsl13 0 sl13 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl13 sl13 0 14f
xdslb13 0 slb13 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb13 slb13 0 14f
xdsl14 0 sl14 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl14 sl14 0 14f
xdslb14 0 slb14 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb14 slb14 0 14f
xdsl15 0 sl15 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdsl15 sl15 0 14f
xdslb15 0 slb15 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14
cdslb15 slb15 0 14f

* EVAL: 224 foot gates of the other rows, 85 um of wire a row and 40 um of feed
xdeval 0 eval 0 0 sg13_lv_nmos w=89.6u l=0.13u ng=224
cdeval eval 0 246f
cspine_eval eval 0 2f

* PRE_B and LAT: precharge and latch clock gates of the other rows, 5 um of spine a row
xdpre vdd pre_b vdd vdd sg13_lv_pmos w=14.0u l=0.13u ng=14
cdpre pre_b 0 16f
xdlatn 0 lat 0 0 sg13_lv_nmos w=6.30u l=0.13u ng=14
xdlatp vdd lat vdd vdd sg13_lv_pmos w=6.30u l=0.13u ng=14
cdlat lat 0 16f

* word a stores 1 in bit 15, word b stores 0; the rest of both match every key
xa vdd vdd vdd vdd sl0 slb0 vdd vdd vdd vdd sl1 slb1 vdd vdd vdd vdd sl2 slb2 vdd vdd vdd vdd sl3
+ slb3 vdd vdd vdd vdd sl4 slb4 vdd vdd vdd vdd sl5 slb5 vdd vdd vdd vdd sl6 slb6 vdd vdd vdd vdd
+ sl7 slb7 vdd vdd vdd vdd sl8 slb8 vdd vdd vdd vdd sl9 slb9 vdd vdd vdd vdd sl10 slb10 vdd vdd vdd
+ vdd sl11 slb11 vdd vdd vdd vdd sl12 slb12 vdd vdd vdd vdd sl13 slb13 vdd vdd vdd vdd sl14 slb14
+ vdd vdd vdd vdd sl15 slb15 0 eval pre_b lat ml_a so_a match_a vdd 0 tcam_word
xb vdd vdd vdd vdd sl0 slb0 vdd vdd vdd vdd sl1 slb1 vdd vdd vdd vdd sl2 slb2 vdd vdd vdd vdd sl3
+ slb3 vdd vdd vdd vdd sl4 slb4 vdd vdd vdd vdd sl5 slb5 vdd vdd vdd vdd sl6 slb6 vdd vdd vdd vdd
+ sl7 slb7 vdd vdd vdd vdd sl8 slb8 vdd vdd vdd vdd sl9 slb9 vdd vdd vdd vdd sl10 slb10 vdd vdd vdd
+ vdd sl11 slb11 vdd vdd vdd vdd sl12 slb12 vdd vdd vdd vdd sl13 slb13 vdd vdd vdd vdd sl14 slb14
+ vdd vdd vdd vdd sl15 slb15 0 eval pre_b lat ml_b so_b match_b vdd 0 tcam_word
xloada nload_a match_a vdd 0 sg13g2_inv_1
xloadb nload_b match_b vdd 0 sg13g2_inv_1
.include spice/tcam_word.spice
.include spice/ml_stage.spice
.include spice/tcam_slice4.spice

* stored words, all bits compared
.ic v(xa.xs0.xc0.d)=0 v(xa.xs0.xc0.db)={vdd} v(xa.xs0.xc0.c)={vdd} v(xa.xs0.xc0.cb)=0
.ic v(xa.xs0.xc1.d)={vdd} v(xa.xs0.xc1.db)=0 v(xa.xs0.xc1.c)={vdd} v(xa.xs0.xc1.cb)=0
.ic v(xa.xs0.xc2.d)=0 v(xa.xs0.xc2.db)={vdd} v(xa.xs0.xc2.c)={vdd} v(xa.xs0.xc2.cb)=0
.ic v(xa.xs0.xc3.d)={vdd} v(xa.xs0.xc3.db)=0 v(xa.xs0.xc3.c)={vdd} v(xa.xs0.xc3.cb)=0
.ic v(xa.xs1.xc0.d)=0 v(xa.xs1.xc0.db)={vdd} v(xa.xs1.xc0.c)={vdd} v(xa.xs1.xc0.cb)=0
.ic v(xa.xs1.xc1.d)={vdd} v(xa.xs1.xc1.db)=0 v(xa.xs1.xc1.c)={vdd} v(xa.xs1.xc1.cb)=0
.ic v(xa.xs1.xc2.d)=0 v(xa.xs1.xc2.db)={vdd} v(xa.xs1.xc2.c)={vdd} v(xa.xs1.xc2.cb)=0
.ic v(xa.xs1.xc3.d)={vdd} v(xa.xs1.xc3.db)=0 v(xa.xs1.xc3.c)={vdd} v(xa.xs1.xc3.cb)=0
.ic v(xa.xs2.xc0.d)=0 v(xa.xs2.xc0.db)={vdd} v(xa.xs2.xc0.c)={vdd} v(xa.xs2.xc0.cb)=0
.ic v(xa.xs2.xc1.d)={vdd} v(xa.xs2.xc1.db)=0 v(xa.xs2.xc1.c)={vdd} v(xa.xs2.xc1.cb)=0
.ic v(xa.xs2.xc2.d)=0 v(xa.xs2.xc2.db)={vdd} v(xa.xs2.xc2.c)={vdd} v(xa.xs2.xc2.cb)=0
.ic v(xa.xs2.xc3.d)={vdd} v(xa.xs2.xc3.db)=0 v(xa.xs2.xc3.c)={vdd} v(xa.xs2.xc3.cb)=0
.ic v(xa.xs3.xc0.d)=0 v(xa.xs3.xc0.db)={vdd} v(xa.xs3.xc0.c)={vdd} v(xa.xs3.xc0.cb)=0
.ic v(xa.xs3.xc1.d)={vdd} v(xa.xs3.xc1.db)=0 v(xa.xs3.xc1.c)={vdd} v(xa.xs3.xc1.cb)=0
.ic v(xa.xs3.xc2.d)=0 v(xa.xs3.xc2.db)={vdd} v(xa.xs3.xc2.c)={vdd} v(xa.xs3.xc2.cb)=0
.ic v(xa.xs3.xc3.d)={vdd} v(xa.xs3.xc3.db)=0 v(xa.xs3.xc3.c)={vdd} v(xa.xs3.xc3.cb)=0
.ic v(xb.xs0.xc0.d)=0 v(xb.xs0.xc0.db)={vdd} v(xb.xs0.xc0.c)={vdd} v(xb.xs0.xc0.cb)=0
.ic v(xb.xs0.xc1.d)={vdd} v(xb.xs0.xc1.db)=0 v(xb.xs0.xc1.c)={vdd} v(xb.xs0.xc1.cb)=0
.ic v(xb.xs0.xc2.d)=0 v(xb.xs0.xc2.db)={vdd} v(xb.xs0.xc2.c)={vdd} v(xb.xs0.xc2.cb)=0
.ic v(xb.xs0.xc3.d)={vdd} v(xb.xs0.xc3.db)=0 v(xb.xs0.xc3.c)={vdd} v(xb.xs0.xc3.cb)=0
.ic v(xb.xs1.xc0.d)=0 v(xb.xs1.xc0.db)={vdd} v(xb.xs1.xc0.c)={vdd} v(xb.xs1.xc0.cb)=0
.ic v(xb.xs1.xc1.d)={vdd} v(xb.xs1.xc1.db)=0 v(xb.xs1.xc1.c)={vdd} v(xb.xs1.xc1.cb)=0
.ic v(xb.xs1.xc2.d)=0 v(xb.xs1.xc2.db)={vdd} v(xb.xs1.xc2.c)={vdd} v(xb.xs1.xc2.cb)=0
.ic v(xb.xs1.xc3.d)={vdd} v(xb.xs1.xc3.db)=0 v(xb.xs1.xc3.c)={vdd} v(xb.xs1.xc3.cb)=0
.ic v(xb.xs2.xc0.d)=0 v(xb.xs2.xc0.db)={vdd} v(xb.xs2.xc0.c)={vdd} v(xb.xs2.xc0.cb)=0
.ic v(xb.xs2.xc1.d)={vdd} v(xb.xs2.xc1.db)=0 v(xb.xs2.xc1.c)={vdd} v(xb.xs2.xc1.cb)=0
.ic v(xb.xs2.xc2.d)=0 v(xb.xs2.xc2.db)={vdd} v(xb.xs2.xc2.c)={vdd} v(xb.xs2.xc2.cb)=0
.ic v(xb.xs2.xc3.d)={vdd} v(xb.xs2.xc3.db)=0 v(xb.xs2.xc3.c)={vdd} v(xb.xs2.xc3.cb)=0
.ic v(xb.xs3.xc0.d)=0 v(xb.xs3.xc0.db)={vdd} v(xb.xs3.xc0.c)={vdd} v(xb.xs3.xc0.cb)=0
.ic v(xb.xs3.xc1.d)={vdd} v(xb.xs3.xc1.db)=0 v(xb.xs3.xc1.c)={vdd} v(xb.xs3.xc1.cb)=0
.ic v(xb.xs3.xc2.d)=0 v(xb.xs3.xc2.db)={vdd} v(xb.xs3.xc2.c)={vdd} v(xb.xs3.xc2.cb)=0
.ic v(xb.xs3.xc3.d)=0 v(xb.xs3.xc3.db)={vdd} v(xb.xs3.xc3.c)={vdd} v(xb.xs3.xc3.cb)=0

.control
set num_threads=1
save v(vdd) v(eval) v(pre_b) v(lat) v(ml_a) v(ml_b) v(so_a) v(so_b) v(match_a) v(match_b)
+ v(xa.xs0.xc0.d) v(xa.xs0.xc0.db) v(xa.xs0.xc0.c) v(xa.xs0.xc0.cb) v(xa.xs0.xc1.d) v(xa.xs0.xc1.db)
+ v(xa.xs0.xc1.c) v(xa.xs0.xc1.cb) v(xa.xs0.xc2.d) v(xa.xs0.xc2.db) v(xa.xs0.xc2.c) v(xa.xs0.xc2.cb)
+ v(xa.xs0.xc3.d) v(xa.xs0.xc3.db) v(xa.xs0.xc3.c) v(xa.xs0.xc3.cb) v(xa.xs1.xc0.d) v(xa.xs1.xc0.db)
+ v(xa.xs1.xc0.c) v(xa.xs1.xc0.cb) v(xa.xs1.xc1.d) v(xa.xs1.xc1.db) v(xa.xs1.xc1.c) v(xa.xs1.xc1.cb)
+ v(xa.xs1.xc2.d) v(xa.xs1.xc2.db) v(xa.xs1.xc2.c) v(xa.xs1.xc2.cb) v(xa.xs1.xc3.d) v(xa.xs1.xc3.db)
+ v(xa.xs1.xc3.c) v(xa.xs1.xc3.cb) v(xa.xs2.xc0.d) v(xa.xs2.xc0.db) v(xa.xs2.xc0.c) v(xa.xs2.xc0.cb)
+ v(xa.xs2.xc1.d) v(xa.xs2.xc1.db) v(xa.xs2.xc1.c) v(xa.xs2.xc1.cb) v(xa.xs2.xc2.d) v(xa.xs2.xc2.db)
+ v(xa.xs2.xc2.c) v(xa.xs2.xc2.cb) v(xa.xs2.xc3.d) v(xa.xs2.xc3.db) v(xa.xs2.xc3.c) v(xa.xs2.xc3.cb)
+ v(xa.xs3.xc0.d) v(xa.xs3.xc0.db) v(xa.xs3.xc0.c) v(xa.xs3.xc0.cb) v(xa.xs3.xc1.d) v(xa.xs3.xc1.db)
+ v(xa.xs3.xc1.c) v(xa.xs3.xc1.cb) v(xa.xs3.xc2.d) v(xa.xs3.xc2.db) v(xa.xs3.xc2.c) v(xa.xs3.xc2.cb)
+ v(xa.xs3.xc3.d) v(xa.xs3.xc3.db) v(xa.xs3.xc3.c) v(xa.xs3.xc3.cb) v(xb.xs0.xc0.d) v(xb.xs0.xc0.db)
+ v(xb.xs0.xc0.c) v(xb.xs0.xc0.cb) v(xb.xs0.xc1.d) v(xb.xs0.xc1.db) v(xb.xs0.xc1.c) v(xb.xs0.xc1.cb)
+ v(xb.xs0.xc2.d) v(xb.xs0.xc2.db) v(xb.xs0.xc2.c) v(xb.xs0.xc2.cb) v(xb.xs0.xc3.d) v(xb.xs0.xc3.db)
+ v(xb.xs0.xc3.c) v(xb.xs0.xc3.cb) v(xb.xs1.xc0.d) v(xb.xs1.xc0.db) v(xb.xs1.xc0.c) v(xb.xs1.xc0.cb)
+ v(xb.xs1.xc1.d) v(xb.xs1.xc1.db) v(xb.xs1.xc1.c) v(xb.xs1.xc1.cb) v(xb.xs1.xc2.d) v(xb.xs1.xc2.db)
+ v(xb.xs1.xc2.c) v(xb.xs1.xc2.cb) v(xb.xs1.xc3.d) v(xb.xs1.xc3.db) v(xb.xs1.xc3.c) v(xb.xs1.xc3.cb)
+ v(xb.xs2.xc0.d) v(xb.xs2.xc0.db) v(xb.xs2.xc0.c) v(xb.xs2.xc0.cb) v(xb.xs2.xc1.d) v(xb.xs2.xc1.db)
+ v(xb.xs2.xc1.c) v(xb.xs2.xc1.cb) v(xb.xs2.xc2.d) v(xb.xs2.xc2.db) v(xb.xs2.xc2.c) v(xb.xs2.xc2.cb)
+ v(xb.xs2.xc3.d) v(xb.xs2.xc3.db) v(xb.xs2.xc3.c) v(xb.xs2.xc3.cb) v(xb.xs3.xc0.d) v(xb.xs3.xc0.db)
+ v(xb.xs3.xc0.c) v(xb.xs3.xc0.cb) v(xb.xs3.xc1.d) v(xb.xs3.xc1.db) v(xb.xs3.xc1.c) v(xb.xs3.xc1.cb)
+ v(xb.xs3.xc2.d) v(xb.xs3.xc2.db) v(xb.xs3.xc2.c) v(xb.xs3.xc2.cb) v(xb.xs3.xc3.d) v(xb.xs3.xc3.db)
+ v(xb.xs3.xc3.c) v(xb.xs3.xc3.cb)
tran 5p 21n

let vhalf = v(vdd)[0]/2
let vhigh = 0.95*v(vdd)[0]

* search 1: key bit 15 = 0, word a mismatches
meas tran t_eval1 when v(eval)=$&vhalf rise=1
meas tran t_so_a when v(so_a)=$&vhalf rise=1 td=$&t_eval1
let delay_d1_ns = (t_so_a - t_eval1)*1e9

* search 2: key bit 15 = 1, word b mismatches
meas tran t_eval2 when v(eval)=$&vhalf rise=2
meas tran t_so_b when v(so_b)=$&vhalf rise=1 td=$&t_eval2
let delay_d0_ns = (t_so_b - t_eval2)*1e9

* recharge of match line a before search 2
meas tran t_pre2 when v(pre_b)=$&vhalf fall=2
meas tran ml_low_v find v(ml_a) at=$&t_pre2
meas tran t_ml_high when v(ml_a)=$&vhigh rise=1 td=$&t_pre2
let recharge_ns = (t_ml_high - t_pre2)*1e9

* latched results at the end of each search
let t_end1 = t_eval2 - 1n
meas tran match_a1 find v(match_a) at=$&t_end1
meas tran match_b1 find v(match_b) at=$&t_end1
meas tran match_a2 find v(match_a) at=20.9n
meas tran match_b2 find v(match_b) at=20.9n
let match_errors = (match_a1 gt vhalf) + (match_b1 lt vhalf) + (match_a2 lt vhalf) + (match_b2 gt vhalf)

* stored states over the whole run
let bad = 0
let bad = bad + vecmax((v(xa.xs0.xc0.db) lt vhalf) + (v(xa.xs0.xc0.d) gt vhalf) + (v(xa.xs0.xc0.c) lt vhalf) + (v(xa.xs0.xc0.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs0.xc1.d) lt vhalf) + (v(xa.xs0.xc1.db) gt vhalf) + (v(xa.xs0.xc1.c) lt vhalf) + (v(xa.xs0.xc1.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs0.xc2.db) lt vhalf) + (v(xa.xs0.xc2.d) gt vhalf) + (v(xa.xs0.xc2.c) lt vhalf) + (v(xa.xs0.xc2.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs0.xc3.d) lt vhalf) + (v(xa.xs0.xc3.db) gt vhalf) + (v(xa.xs0.xc3.c) lt vhalf) + (v(xa.xs0.xc3.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs1.xc0.db) lt vhalf) + (v(xa.xs1.xc0.d) gt vhalf) + (v(xa.xs1.xc0.c) lt vhalf) + (v(xa.xs1.xc0.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs1.xc1.d) lt vhalf) + (v(xa.xs1.xc1.db) gt vhalf) + (v(xa.xs1.xc1.c) lt vhalf) + (v(xa.xs1.xc1.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs1.xc2.db) lt vhalf) + (v(xa.xs1.xc2.d) gt vhalf) + (v(xa.xs1.xc2.c) lt vhalf) + (v(xa.xs1.xc2.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs1.xc3.d) lt vhalf) + (v(xa.xs1.xc3.db) gt vhalf) + (v(xa.xs1.xc3.c) lt vhalf) + (v(xa.xs1.xc3.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs2.xc0.db) lt vhalf) + (v(xa.xs2.xc0.d) gt vhalf) + (v(xa.xs2.xc0.c) lt vhalf) + (v(xa.xs2.xc0.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs2.xc1.d) lt vhalf) + (v(xa.xs2.xc1.db) gt vhalf) + (v(xa.xs2.xc1.c) lt vhalf) + (v(xa.xs2.xc1.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs2.xc2.db) lt vhalf) + (v(xa.xs2.xc2.d) gt vhalf) + (v(xa.xs2.xc2.c) lt vhalf) + (v(xa.xs2.xc2.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs2.xc3.d) lt vhalf) + (v(xa.xs2.xc3.db) gt vhalf) + (v(xa.xs2.xc3.c) lt vhalf) + (v(xa.xs2.xc3.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs3.xc0.db) lt vhalf) + (v(xa.xs3.xc0.d) gt vhalf) + (v(xa.xs3.xc0.c) lt vhalf) + (v(xa.xs3.xc0.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs3.xc1.d) lt vhalf) + (v(xa.xs3.xc1.db) gt vhalf) + (v(xa.xs3.xc1.c) lt vhalf) + (v(xa.xs3.xc1.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs3.xc2.db) lt vhalf) + (v(xa.xs3.xc2.d) gt vhalf) + (v(xa.xs3.xc2.c) lt vhalf) + (v(xa.xs3.xc2.cb) gt vhalf))
let bad = bad + vecmax((v(xa.xs3.xc3.d) lt vhalf) + (v(xa.xs3.xc3.db) gt vhalf) + (v(xa.xs3.xc3.c) lt vhalf) + (v(xa.xs3.xc3.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs0.xc0.db) lt vhalf) + (v(xb.xs0.xc0.d) gt vhalf) + (v(xb.xs0.xc0.c) lt vhalf) + (v(xb.xs0.xc0.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs0.xc1.d) lt vhalf) + (v(xb.xs0.xc1.db) gt vhalf) + (v(xb.xs0.xc1.c) lt vhalf) + (v(xb.xs0.xc1.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs0.xc2.db) lt vhalf) + (v(xb.xs0.xc2.d) gt vhalf) + (v(xb.xs0.xc2.c) lt vhalf) + (v(xb.xs0.xc2.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs0.xc3.d) lt vhalf) + (v(xb.xs0.xc3.db) gt vhalf) + (v(xb.xs0.xc3.c) lt vhalf) + (v(xb.xs0.xc3.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs1.xc0.db) lt vhalf) + (v(xb.xs1.xc0.d) gt vhalf) + (v(xb.xs1.xc0.c) lt vhalf) + (v(xb.xs1.xc0.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs1.xc1.d) lt vhalf) + (v(xb.xs1.xc1.db) gt vhalf) + (v(xb.xs1.xc1.c) lt vhalf) + (v(xb.xs1.xc1.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs1.xc2.db) lt vhalf) + (v(xb.xs1.xc2.d) gt vhalf) + (v(xb.xs1.xc2.c) lt vhalf) + (v(xb.xs1.xc2.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs1.xc3.d) lt vhalf) + (v(xb.xs1.xc3.db) gt vhalf) + (v(xb.xs1.xc3.c) lt vhalf) + (v(xb.xs1.xc3.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs2.xc0.db) lt vhalf) + (v(xb.xs2.xc0.d) gt vhalf) + (v(xb.xs2.xc0.c) lt vhalf) + (v(xb.xs2.xc0.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs2.xc1.d) lt vhalf) + (v(xb.xs2.xc1.db) gt vhalf) + (v(xb.xs2.xc1.c) lt vhalf) + (v(xb.xs2.xc1.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs2.xc2.db) lt vhalf) + (v(xb.xs2.xc2.d) gt vhalf) + (v(xb.xs2.xc2.c) lt vhalf) + (v(xb.xs2.xc2.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs2.xc3.d) lt vhalf) + (v(xb.xs2.xc3.db) gt vhalf) + (v(xb.xs2.xc3.c) lt vhalf) + (v(xb.xs2.xc3.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs3.xc0.db) lt vhalf) + (v(xb.xs3.xc0.d) gt vhalf) + (v(xb.xs3.xc0.c) lt vhalf) + (v(xb.xs3.xc0.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs3.xc1.d) lt vhalf) + (v(xb.xs3.xc1.db) gt vhalf) + (v(xb.xs3.xc1.c) lt vhalf) + (v(xb.xs3.xc1.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs3.xc2.db) lt vhalf) + (v(xb.xs3.xc2.d) gt vhalf) + (v(xb.xs3.xc2.c) lt vhalf) + (v(xb.xs3.xc2.cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs3.xc3.db) lt vhalf) + (v(xb.xs3.xc3.d) gt vhalf) + (v(xb.xs3.xc3.c) lt vhalf) + (v(xb.xs3.xc3.cb) gt vhalf))
let stored_errors = bad

let delay_ns = (delay_d1_ns + delay_d0_ns + abs(delay_d1_ns - delay_d0_ns))/2
echo "delay_ns = $&delay_ns"
echo "delay_d1_ns = $&delay_d1_ns"
echo "delay_d0_ns = $&delay_d0_ns"
echo "recharge_ns = $&recharge_ns"
echo "ml_low_v = $&ml_low_v"
echo "match_errors = $&match_errors"
echo "stored_errors = $&stored_errors"
.endc

.end
