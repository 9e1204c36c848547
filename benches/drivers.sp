drivers: phase gaps, column write and search-line delay

* power the block
vdd vdd 0 {vdd}

* model a wire as three RC sections, far end behind r
.subckt wire near far vss c=80f r=100
r1 near w1 {r/3}
r2 w1 w2 {r/3}
r3 w2 far {r/3}
c0 near vss {c/6}
c1 w1 vss {c/3}
c2 w2 vss {c/3}
c3 far vss {c/6}
.ends wire

* drive the search and write requests through 500 ohm
vsearch search_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd})
vwrite write_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 16n 0 16.1n {vdd} 21n {vdd} 21.1n 0)
rsearch search_src search 500
rwrite write_src write 500

* place the phase driver
xphase search write pre_b eval lat blpre_b we wlen vdd 0 phase_driver

* load EVAL with 1.4 mm of wire and 256 stack gates of 0.4u
xeval_wire eval eval_far 0 wire c=280f r=100
xeval_gates 0 eval_far 0 0 sg13_lv_nmos w=102.4u l=0.13u ng=32 m=1

* load PRE_B with 400 um of wire and 16 precharge gates of 2u
xpre_wire pre_b pre_far 0 wire c=80f r=100
xpre_gates vdd pre_far vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1

* load LAT with 400 um of wire and 16 latches of two 1u clock gates
xlat_wire lat lat_far 0 wire c=80f r=100
xlat_gates_n 0 lat_far 0 0 sg13_lv_nmos w=16u l=0.13u ng=16 m=1
xlat_gates_p vdd lat_far vdd vdd sg13_lv_pmos w=16u l=0.13u ng=16 m=1

* load BLPRE_B with 400 um of wire, this column and 15 others at 2.6u of gate each
xblpre_wire blpre_b blpre_far 0 wire c=80f r=100
xblpre_gates vdd blpre_far vdd vdd sg13_lv_pmos w=39u l=0.13u ng=30 m=1

* load WE with 400 um of wire, this column and 15 others at four 1u gates each
xwe_wire we we_far 0 wire c=80f r=100
xwe_gates 0 we_far 0 0 sg13_lv_nmos w=60u l=0.13u ng=60 m=1

* load WLEN with 400 um of wire, row 0 and 15 other NAND inputs
xwlen_wire wlen wlen_far 0 wire c=80f r=100
xwlen_gates_n 0 wlen_far 0 0 sg13_lv_nmos w=12u l=0.13u ng=15 m=1
xwlen_gates_p vdd wlen_far vdd vdd sg13_lv_pmos w=9u l=0.13u ng=15 m=1

* drive data, word select and key through 500 ohm
* KEY falls again during the write only to time its other edge, because the search lines are static.
vdin din_src 0 pwl(0 0 13.5n 0 13.6n {vdd})
vcin cin_src 0 pwl(0 {vdd} 13.5n {vdd} 13.6n 0)
vsel sel_src 0 pwl(0 0 13.5n 0 13.6n {vdd})
vkey key_src 0 pwl(0 0 3.5n 0 3.6n {vdd} 13.5n {vdd} 13.6n 0)
rdin din_src din 500
rcin cin_src cin 500
rsel sel_src sel 500
rkey key_src key 500

* place the column drivers
xwrite din cin we_far blpre_far bl_0 blb_0 mbl_0 mblb_0 vdd 0 write_driver
xsearch key sl_0 slb_0 vdd 0 sl_driver

* drive row 0 across 80 um of wire and 63 other access gates, this cell at the far end
xword sel wlen_far wl vdd 0 wl_driver
xwl_wire wl wl_far 0 wire c=16f r=20
xwl_gates 0 wl_far 0 0 sg13_lv_nmos w=12.6u l=0.13u ng=63 m=1

* split the 80 um column lines into four sections of four cells, row 0 at the far end
rbl1 bl_0 bl_1 5
rbl2 bl_1 bl_2 5
rbl3 bl_2 bl_3 5
rbl4 bl_3 bl_4 5
rblb1 blb_0 blb_1 5
rblb2 blb_1 blb_2 5
rblb3 blb_2 blb_3 5
rblb4 blb_3 blb_4 5
rmbl1 mbl_0 mbl_1 5
rmbl2 mbl_1 mbl_2 5
rmbl3 mbl_2 mbl_3 5
rmbl4 mbl_3 mbl_4 5
rmblb1 mblb_0 mblb_1 5
rmblb2 mblb_1 mblb_2 5
rmblb3 mblb_2 mblb_3 5
rmblb4 mblb_3 mblb_4 5
rsl1 sl_0 sl_1 5
rsl2 sl_1 sl_2 5
rsl3 sl_2 sl_3 5
rsl4 sl_3 sl_4 5
rslb1 slb_0 slb_1 5
rslb2 slb_1 slb_2 5
rslb3 slb_2 slb_3 5
rslb4 slb_3 slb_4 5

* place the column cells, other rows with WL at 0, match lines precharged
xrow15 bl_1 blb_1 mbl_1 mblb_1 sl_1 slb_1 0 vdd 0 vdd 0 0 tcam_cell
xrow14 bl_1 blb_1 mbl_1 mblb_1 sl_1 slb_1 0 vdd 0 vdd 0 0 tcam_cell
xrow13 bl_1 blb_1 mbl_1 mblb_1 sl_1 slb_1 0 vdd 0 vdd 0 0 tcam_cell
xrow12 bl_1 blb_1 mbl_1 mblb_1 sl_1 slb_1 0 vdd 0 vdd 0 0 tcam_cell
xrow11 bl_2 blb_2 mbl_2 mblb_2 sl_2 slb_2 0 vdd 0 vdd 0 0 tcam_cell
xrow10 bl_2 blb_2 mbl_2 mblb_2 sl_2 slb_2 0 vdd 0 vdd 0 0 tcam_cell
xrow9 bl_2 blb_2 mbl_2 mblb_2 sl_2 slb_2 0 vdd 0 vdd 0 0 tcam_cell
xrow8 bl_2 blb_2 mbl_2 mblb_2 sl_2 slb_2 0 vdd 0 vdd 0 0 tcam_cell
xrow7 bl_3 blb_3 mbl_3 mblb_3 sl_3 slb_3 0 vdd 0 vdd 0 0 tcam_cell
xrow6 bl_3 blb_3 mbl_3 mblb_3 sl_3 slb_3 0 vdd 0 vdd 0 0 tcam_cell
xrow5 bl_3 blb_3 mbl_3 mblb_3 sl_3 slb_3 0 vdd 0 vdd 0 0 tcam_cell
xrow4 bl_3 blb_3 mbl_3 mblb_3 sl_3 slb_3 0 vdd 0 vdd 0 0 tcam_cell
xrow3 bl_4 blb_4 mbl_4 mblb_4 sl_4 slb_4 0 vdd 0 vdd 0 0 tcam_cell
xrow2 bl_4 blb_4 mbl_4 mblb_4 sl_4 slb_4 0 vdd 0 vdd 0 0 tcam_cell
xrow1 bl_4 blb_4 mbl_4 mblb_4 sl_4 slb_4 0 vdd 0 vdd 0 0 tcam_cell
xrow0 bl_4 blb_4 mbl_4 mblb_4 sl_4 slb_4 wl_far vdd 0 vdd 0 0 tcam_cell

* add 4 fF of column wire for each 20 um section
cbl1 bl_1 0 4f
cbl2 bl_2 0 4f
cbl3 bl_3 0 4f
cbl4 bl_4 0 4f
cblb1 blb_1 0 4f
cblb2 blb_2 0 4f
cblb3 blb_3 0 4f
cblb4 blb_4 0 4f
cmbl1 mbl_1 0 4f
cmbl2 mbl_2 0 4f
cmbl3 mbl_3 0 4f
cmbl4 mbl_4 0 4f
cmblb1 mblb_1 0 4f
cmblb2 mblb_2 0 4f
cmblb3 mblb_3 0 4f
cmblb4 mblb_4 0 4f
csl1 sl_1 0 4f
csl2 sl_2 0 4f
csl3 sl_3 0 4f
csl4 sl_4 0 4f
cslb1 slb_1 0 4f
cslb2 slb_2 0 4f
cslb3 slb_3 0 4f
cslb4 slb_4 0 4f

* store row 0 opposite to the write (D=0, C=1) and the other rows mixed
.ic v(xrow0.d)=0 v(xrow0.cb)=0
.ic v(xrow1.db)=0 v(xrow1.cb)=0 v(xrow2.d)=0 v(xrow2.c)=0 v(xrow3.db)=0 v(xrow3.c)=0
.ic v(xrow4.d)=0 v(xrow4.cb)=0 v(xrow5.db)=0 v(xrow5.cb)=0 v(xrow6.d)=0 v(xrow6.c)=0
.ic v(xrow7.db)=0 v(xrow7.c)=0 v(xrow8.d)=0 v(xrow8.cb)=0 v(xrow9.db)=0 v(xrow9.cb)=0
.ic v(xrow10.d)=0 v(xrow10.c)=0 v(xrow11.db)=0 v(xrow11.c)=0 v(xrow12.d)=0 v(xrow12.cb)=0
.ic v(xrow13.db)=0 v(xrow13.cb)=0 v(xrow14.d)=0 v(xrow14.c)=0 v(xrow15.db)=0 v(xrow15.c)=0

.option method=gear reltol=1e-4

* skip the plain Newton operating point
* With the stored states held by .ic it never converges and costs CPU-seconds before gmin stepping takes over.
.option noopiter

* shunt every node with 1 Tohm: the operating point of the extracted drivers at ss_cold fails
* every stepping method without it, and 1 pA a volt moves no edge
.option rshunt=1e12

.control
set num_threads=1
save v(vdd) v(search) v(write) v(key) v(lat_far) v(eval_far) v(pre_far) v(wlen_far) v(we_far) v(blpre_far)
+ v(sl_4) v(slb_4) v(wl_far) v(xrow0.d) v(xrow0.db) v(xrow0.c) v(xrow0.cb)
echo "running one search and one write"
tran 20p 26n 0 50p

* report the cost of the transient
rusage time tranpoints traniter
let tran_points = length(time)
echo "tran_points = $&tran_points"

let vsupply = v(vdd)[0]
let vhalf = vsupply/2

* check the power-up state and the stored cell
meas tran lat_start find v(lat_far) at=0.5n
meas tran d_start find v(xrow0.d) at=0.5n
meas tran c_start find v(xrow0.c) at=0.5n
let lat_start_ok = lat_start gt 0.9*vsupply
echo "lat_start_ok = $&lat_start_ok"

* measure the search phase gaps at mid-supply, far ends
meas tran t_lat_eval trig v(lat_far) val=$&vhalf fall=1 targ v(eval_far) val=$&vhalf fall=1
meas tran t_eval_pre trig v(eval_far) val=$&vhalf fall=1 targ v(pre_far) val=$&vhalf fall=1
meas tran t_pre_eval trig v(pre_far) val=$&vhalf rise=1 targ v(eval_far) val=$&vhalf rise=1
meas tran t_eval_lat trig v(eval_far) val=$&vhalf rise=1 targ v(lat_far) val=$&vhalf rise=1

* measure the write phase gaps the same way
meas tran t_wlen_we trig v(wlen_far) val=$&vhalf fall=1 targ v(we_far) val=$&vhalf fall=1
meas tran t_we_blpre trig v(we_far) val=$&vhalf fall=1 targ v(blpre_far) val=$&vhalf fall=1
meas tran t_blpre_we trig v(blpre_far) val=$&vhalf rise=1 targ v(we_far) val=$&vhalf rise=1
meas tran t_we_wlen trig v(we_far) val=$&vhalf rise=1 targ v(wlen_far) val=$&vhalf rise=1

let lat_eval_gap_ps = t_lat_eval*1e12
let eval_pre_gap_ps = t_eval_pre*1e12
let pre_eval_gap_ps = t_pre_eval*1e12
let wlen_we_gap_ps = t_wlen_we*1e12
let we_blpre_gap_ps = t_we_blpre*1e12
let blpre_we_gap_ps = t_blpre_we*1e12
let we_wlen_gap_ps = t_we_wlen*1e12
let eval_lat_gap_ps = t_eval_lat*1e12
let min_gap_ps = lat_eval_gap_ps
if eval_pre_gap_ps lt min_gap_ps
  let min_gap_ps = eval_pre_gap_ps
end
if pre_eval_gap_ps lt min_gap_ps
  let min_gap_ps = pre_eval_gap_ps
end
if wlen_we_gap_ps lt min_gap_ps
  let min_gap_ps = wlen_we_gap_ps
end
if we_blpre_gap_ps lt min_gap_ps
  let min_gap_ps = we_blpre_gap_ps
end
if blpre_we_gap_ps lt min_gap_ps
  let min_gap_ps = blpre_we_gap_ps
end
if we_wlen_gap_ps lt min_gap_ps
  let min_gap_ps = we_wlen_gap_ps
end
echo "lat_eval_gap_ps = $&lat_eval_gap_ps"
echo "eval_pre_gap_ps = $&eval_pre_gap_ps"
echo "pre_eval_gap_ps = $&pre_eval_gap_ps"
echo "wlen_we_gap_ps = $&wlen_we_gap_ps"
echo "we_blpre_gap_ps = $&we_blpre_gap_ps"
echo "blpre_we_gap_ps = $&blpre_we_gap_ps"
echo "we_wlen_gap_ps = $&we_wlen_gap_ps"
echo "min_gap_ps = $&min_gap_ps"
echo "eval_lat_gap_ps = $&eval_lat_gap_ps"

* measure the search-line delay to row 0 on both key edges
meas tran t_sl_rise trig v(key) val=$&vhalf rise=1 targ v(sl_4) val=$&vhalf rise=1
meas tran t_slb_fall trig v(key) val=$&vhalf rise=1 targ v(slb_4) val=$&vhalf fall=1
meas tran t_sl_fall trig v(key) val=$&vhalf fall=1 targ v(sl_4) val=$&vhalf fall=1
meas tran t_slb_rise trig v(key) val=$&vhalf fall=1 targ v(slb_4) val=$&vhalf rise=1
let sl_delay_ps = t_sl_rise*1e12
if t_slb_fall*1e12 gt sl_delay_ps
  let sl_delay_ps = t_slb_fall*1e12
end
if t_sl_fall*1e12 gt sl_delay_ps
  let sl_delay_ps = t_sl_fall*1e12
end
if t_slb_rise*1e12 gt sl_delay_ps
  let sl_delay_ps = t_slb_rise*1e12
end
let sl_skew_ps = abs(t_sl_rise - t_slb_fall)*1e12
if abs(t_sl_fall - t_slb_rise)*1e12 gt sl_skew_ps
  let sl_skew_ps = abs(t_sl_fall - t_slb_rise)*1e12
end
echo "sl_delay_ps = $&sl_delay_ps"
echo "sl_skew_ps = $&sl_skew_ps"

* check the write of row 0 after WLEN has fallen again
meas tran d_end find v(xrow0.d) at=25.5n
meas tran db_end find v(xrow0.db) at=25.5n
meas tran c_end find v(xrow0.c) at=25.5n
meas tran cb_end find v(xrow0.cb) at=25.5n
let was_opposite = (d_start lt 0.1*vsupply) and (c_start gt 0.9*vsupply)
let d_written = (d_end gt 0.9*vsupply) and (db_end lt 0.1*vsupply)
let c_written = (c_end lt 0.1*vsupply) and (cb_end gt 0.9*vsupply)
let write_ok = was_opposite and d_written and c_written
echo "write_ok = $&write_ok"

* measure the word-line rise to the flip of D
meas tran t_flip trig v(wl_far) val=$&vhalf rise=1 targ v(xrow0.d) val=$&vhalf rise=1
let write_flip_ps = t_flip*1e12
echo "write_flip_ps = $&write_flip_ps"
.endc

.end
