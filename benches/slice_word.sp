slice_word: one word of drawn slices on the drawn stage, far bit mismatching

vdd vdd 0 {vdd}

* hold the bit lines and the matching search lines from their own source: ngspice
* renames a node name that equals a .param (vdd) from position 100 of an X line on
vbl bl_hi 0 {vdd}

* drive the phases through 500 ohm: LAT closes, PRE_B ends the precharge, then EVAL and LAT rise
vpre pre_src 0 pwl(0 0 1.5n 0 1.6n {vdd})
rpre pre_src pre_b 500
veval eval_src 0 pwl(0 0 2n 0 2.1n {vdd})
reval eval_src eval 500
vlat lat_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
rlat lat_src lat 500

* place the word as tcam_word does, bit 15 farthest from the stage; every key bit
* is 1 but bit 15, which is 0
xs0 bl_hi bl_hi bl_hi bl_hi bl_hi 0 bl_hi bl_hi bl_hi bl_hi bl_hi 0 bl_hi bl_hi bl_hi bl_hi bl_hi
+ 0 bl_hi bl_hi bl_hi bl_hi bl_hi 0 0 ml eval vdd 0 0 tcam_slice4
xs1 bl_hi bl_hi bl_hi bl_hi bl_hi 0 bl_hi bl_hi bl_hi bl_hi bl_hi 0 bl_hi bl_hi bl_hi bl_hi bl_hi
+ 0 bl_hi bl_hi bl_hi bl_hi bl_hi 0 0 ml eval vdd 0 0 tcam_slice4
xs2 bl_hi bl_hi bl_hi bl_hi bl_hi 0 bl_hi bl_hi bl_hi bl_hi bl_hi 0 bl_hi bl_hi bl_hi bl_hi bl_hi
+ 0 bl_hi bl_hi bl_hi bl_hi bl_hi 0 0 ml eval vdd 0 0 tcam_slice4
xs3 bl_hi bl_hi bl_hi bl_hi bl_hi 0 bl_hi bl_hi bl_hi bl_hi bl_hi 0 bl_hi bl_hi bl_hi bl_hi bl_hi
+ 0 bl_hi bl_hi bl_hi bl_hi 0 bl_hi 0 ml eval vdd 0 0 tcam_slice4
xst ml pre_b lat so match vdd vdd 0 ml_stage

* load MATCH with about one inverter input
cmatch match 0 2f

* store all ones, every bit compared
.ic v(xs0.xc0.d)={vdd} v(xs0.xc0.db)=0 v(xs0.xc0.c)={vdd} v(xs0.xc0.cb)=0
.ic v(xs0.xc1.d)={vdd} v(xs0.xc1.db)=0 v(xs0.xc1.c)={vdd} v(xs0.xc1.cb)=0
.ic v(xs0.xc2.d)={vdd} v(xs0.xc2.db)=0 v(xs0.xc2.c)={vdd} v(xs0.xc2.cb)=0
.ic v(xs0.xc3.d)={vdd} v(xs0.xc3.db)=0 v(xs0.xc3.c)={vdd} v(xs0.xc3.cb)=0
.ic v(xs1.xc0.d)={vdd} v(xs1.xc0.db)=0 v(xs1.xc0.c)={vdd} v(xs1.xc0.cb)=0
.ic v(xs1.xc1.d)={vdd} v(xs1.xc1.db)=0 v(xs1.xc1.c)={vdd} v(xs1.xc1.cb)=0
.ic v(xs1.xc2.d)={vdd} v(xs1.xc2.db)=0 v(xs1.xc2.c)={vdd} v(xs1.xc2.cb)=0
.ic v(xs1.xc3.d)={vdd} v(xs1.xc3.db)=0 v(xs1.xc3.c)={vdd} v(xs1.xc3.cb)=0
.ic v(xs2.xc0.d)={vdd} v(xs2.xc0.db)=0 v(xs2.xc0.c)={vdd} v(xs2.xc0.cb)=0
.ic v(xs2.xc1.d)={vdd} v(xs2.xc1.db)=0 v(xs2.xc1.c)={vdd} v(xs2.xc1.cb)=0
.ic v(xs2.xc2.d)={vdd} v(xs2.xc2.db)=0 v(xs2.xc2.c)={vdd} v(xs2.xc2.cb)=0
.ic v(xs2.xc3.d)={vdd} v(xs2.xc3.db)=0 v(xs2.xc3.c)={vdd} v(xs2.xc3.cb)=0
.ic v(xs3.xc0.d)={vdd} v(xs3.xc0.db)=0 v(xs3.xc0.c)={vdd} v(xs3.xc0.cb)=0
.ic v(xs3.xc1.d)={vdd} v(xs3.xc1.db)=0 v(xs3.xc1.c)={vdd} v(xs3.xc1.cb)=0
.ic v(xs3.xc2.d)={vdd} v(xs3.xc2.db)=0 v(xs3.xc2.c)={vdd} v(xs3.xc2.cb)=0
.ic v(xs3.xc3.d)={vdd} v(xs3.xc3.db)=0 v(xs3.xc3.c)={vdd} v(xs3.xc3.cb)=0

.control
set num_threads=1
save v(vdd) v(eval) v(pre_b) v(lat) v(ml) v(so) v(match)
tran 20p 8n 0 20p

let vhalf = v(vdd)[0]/2
meas tran t_eval when v(eval)=$&vhalf rise=1

* SO that never rises counts as rising at the end of the 5 ns evaluate window
let t_end = t_eval + 5n
let so_bounded = v(so) + {vdd} * (time ge t_end)
meas tran t_so when so_bounded=$&vhalf rise=1 td=$&t_eval
let delay_ns = (t_so - t_eval)*1e9
meas tran ml_end_v find v(ml) at=$&t_end
echo "delay_ns = $&delay_ns"
echo "ml_end_v = $&ml_end_v"
.endc

.end
