write_driver: one column overwrites a cell stored opposite through the drawn write driver

* power the column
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

* launch data and row select while the bit lines precharge
vdin din_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
vcin cin_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vsel sel_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
rdin din_src din 500
rcin cin_src cin 500
rsel sel_src sel 500

* open the write in phase order, hold it for the 5 ns half, then close it
* The 200 ps gaps stand in for the phase driver's gaps at the far end of its nets.
vblpre blpre_src 0 pwl(0 0 1.5n 0 1.6n {vdd} 6.9n {vdd} 7.0n 0)
vwe we_src 0 pwl(0 0 1.7n 0 1.8n {vdd} 6.7n {vdd} 6.8n 0)
vwlen wlen_src 0 pwl(0 0 1.9n 0 2.0n {vdd} 6.5n {vdd} 6.6n 0)
rblpre blpre_src blpre_b 500
rwe we_src we 500
rwlen wlen_src wlen 500

* place the write driver and the word-line driver of row 0
xwrite din cin we blpre_b bl_0 blb_0 mbl_0 mblb_0 vdd 0 write_driver
xword sel wlen wl vdd 0 wl_driver

* load the word line with 80 um of wire and 63 other access gates, this cell at the far end
xwl_wire wl wl_far 0 wire c=16f r=20
xwl_gates 0 wl_far 0 0 sg13_lv_nmos w=12.6u l=0.13u ng=63 m=1

* Split 92 um of Metal4 (0.2 um wide, 88 mohm/sq, 0.2 fF/um) into four sections
* of four cells each, row 0 at the far end.
rbl1 bl_0 bl_1 10
rbl2 bl_1 bl_2 10
rbl3 bl_2 bl_3 10
rbl4 bl_3 bl_4 10
rblb1 blb_0 blb_1 10
rblb2 blb_1 blb_2 10
rblb3 blb_2 blb_3 10
rblb4 blb_3 blb_4 10
rmbl1 mbl_0 mbl_1 10
rmbl2 mbl_1 mbl_2 10
rmbl3 mbl_2 mbl_3 10
rmbl4 mbl_3 mbl_4 10
rmblb1 mblb_0 mblb_1 10
rmblb2 mblb_1 mblb_2 10
rmblb3 mblb_2 mblb_3 10
rmblb4 mblb_3 mblb_4 10

* place the column cells, other rows with WL at 0, search lines low, match lines precharged
xrow15 bl_1 blb_1 mbl_1 mblb_1 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow14 bl_1 blb_1 mbl_1 mblb_1 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow13 bl_1 blb_1 mbl_1 mblb_1 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow12 bl_1 blb_1 mbl_1 mblb_1 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow11 bl_2 blb_2 mbl_2 mblb_2 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow10 bl_2 blb_2 mbl_2 mblb_2 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow9 bl_2 blb_2 mbl_2 mblb_2 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow8 bl_2 blb_2 mbl_2 mblb_2 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow7 bl_3 blb_3 mbl_3 mblb_3 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow6 bl_3 blb_3 mbl_3 mblb_3 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow5 bl_3 blb_3 mbl_3 mblb_3 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow4 bl_3 blb_3 mbl_3 mblb_3 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow3 bl_4 blb_4 mbl_4 mblb_4 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow2 bl_4 blb_4 mbl_4 mblb_4 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow1 bl_4 blb_4 mbl_4 mblb_4 0 0 0 vdd 0 vdd 0 0 tcam_cell
xrow0 bl_4 blb_4 mbl_4 mblb_4 0 0 wl_far vdd 0 vdd 0 0 tcam_cell

* add the column wire capacitance, half a section at each end
cbl0 bl_0 0 2.3f
cbl1 bl_1 0 4.6f
cbl2 bl_2 0 4.6f
cbl3 bl_3 0 4.6f
cbl4 bl_4 0 2.3f
cblb0 blb_0 0 2.3f
cblb1 blb_1 0 4.6f
cblb2 blb_2 0 4.6f
cblb3 blb_3 0 4.6f
cblb4 blb_4 0 2.3f
cmbl0 mbl_0 0 2.3f
cmbl1 mbl_1 0 4.6f
cmbl2 mbl_2 0 4.6f
cmbl3 mbl_3 0 4.6f
cmbl4 mbl_4 0 2.3f
cmblb0 mblb_0 0 2.3f
cmblb1 mblb_1 0 4.6f
cmblb2 mblb_2 0 4.6f
cmblb3 mblb_3 0 4.6f
cmblb4 mblb_4 0 2.3f

* store row 0 opposite to the write (D=0, C=1) and the other rows mixed
.ic v(xrow0.d)=0 v(xrow0.db)={vdd} v(xrow0.c)={vdd} v(xrow0.cb)=0
.ic v(xrow1.db)=0 v(xrow1.cb)=0 v(xrow2.d)=0 v(xrow2.c)=0 v(xrow3.db)=0 v(xrow3.c)=0
.ic v(xrow4.d)=0 v(xrow4.cb)=0 v(xrow5.db)=0 v(xrow5.cb)=0 v(xrow6.d)=0 v(xrow6.c)=0
.ic v(xrow7.db)=0 v(xrow7.c)=0 v(xrow8.d)=0 v(xrow8.cb)=0 v(xrow9.db)=0 v(xrow9.cb)=0
.ic v(xrow10.d)=0 v(xrow10.c)=0 v(xrow11.db)=0 v(xrow11.c)=0 v(xrow12.d)=0 v(xrow12.cb)=0
.ic v(xrow13.db)=0 v(xrow13.cb)=0 v(xrow14.d)=0 v(xrow14.c)=0 v(xrow15.db)=0 v(xrow15.c)=0

.include build/cells/tcam_cell.spice
.include build/cells/wl_driver.spice

.control
set num_threads=1
save v(vdd) v(wl_far) v(bl_4) v(blb_4) v(xrow0.d) v(xrow0.db) v(xrow0.c) v(xrow0.cb)
echo "running one column write"
tran 10p 8n 0 20p

* report the cost of the transient
rusage time tranpoints traniter
let tran_points = length(time)
echo "tran_points = $&tran_points"

let vsupply = v(vdd)[0]
let vhalf = vsupply/2

* check the stored cell before the write and after WLEN has fallen
meas tran d_start find v(xrow0.d) at=1n
meas tran c_start find v(xrow0.c) at=1n
meas tran d_end find v(xrow0.d) at=7.9n
meas tran db_end find v(xrow0.db) at=7.9n
meas tran c_end find v(xrow0.c) at=7.9n
meas tran cb_end find v(xrow0.cb) at=7.9n
let was_opposite = (d_start lt 0.1*vsupply) and (c_start gt 0.9*vsupply)
let d_written = (d_end gt 0.9*vsupply) and (db_end lt 0.1*vsupply)
let c_written = (c_end lt 0.1*vsupply) and (cb_end gt 0.9*vsupply)
let write_ok = was_opposite and d_written and c_written
echo "write_ok = $&write_ok"

* measure the word line at mid-supply to the later of the D and C flips
* A cell that does not flip leaves the time unmeasured, because a failed measure voids the run.
if write_ok
  meas tran t_wl when v(wl_far)=$&vhalf rise=1
  meas tran t_d when v(xrow0.d)=$&vhalf rise=1
  meas tran t_c when v(xrow0.c)=$&vhalf fall=1
  let write_ps = (t_d - t_wl)*1e12
  if (t_c - t_wl)*1e12 gt write_ps
    let write_ps = (t_c - t_wl)*1e12
  end
  echo "write_ps = $&write_ps"
end
.endc

.end
