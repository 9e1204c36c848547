* pattern macro: the array, its controller, its loads and the checker's columns
.include spice/tcam_slice4.spice
.include spice/ml_stage.spice
.include spice/tcam_word.spice
* the hand-written array with the drawn array's wire loads (make array)
.include build/array/tcam_array.spice

* supplies: the analog macro, and the controller apart. The core's output buffers and
* MATCH loads sit on VDDL behind the drawn header, and the sequencer's on VDDC.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
xswitch vddl stby_l vddc 0 logic_switch

* macro
xarr
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ cin0 cin1 cin2 cin3 cin4 cin5 cin6 cin7 cin8 cin9 cin10 cin11 cin12 cin13 cin14 cin15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ search write stby_p stby_a
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ vdd 0 tcam_array

* one kit inverter on each MATCH output
xload0 nload0 match0 vddl 0 sg13g2_inv_1
xload1 nload1 match1 vddl 0 sg13g2_inv_1
xload2 nload2 match2 vddl 0 sg13g2_inv_1
xload3 nload3 match3 vddl 0 sg13g2_inv_1
xload4 nload4 match4 vddl 0 sg13g2_inv_1
xload5 nload5 match5 vddl 0 sg13g2_inv_1
xload6 nload6 match6 vddl 0 sg13g2_inv_1
xload7 nload7 match7 vddl 0 sg13g2_inv_1
xload8 nload8 match8 vddl 0 sg13g2_inv_1
xload9 nload9 match9 vddl 0 sg13g2_inv_1
xload10 nload10 match10 vddl 0 sg13g2_inv_1
xload11 nload11 match11 vddl 0 sg13g2_inv_1
xload12 nload12 match12 vddl 0 sg13g2_inv_1
xload13 nload13 match13 vddl 0 sg13g2_inv_1
xload14 nload14 match14 vddl 0 sg13g2_inv_1
xload15 nload15 match15 vddl 0 sg13g2_inv_1

* Start VDDP and VDDL charged, as they are after any wake. From 0 V, its ramp through the headers at
* the uic start stalls the time step in the drawn drivers.
.ic v(xarr.vddp)={vdd} v(vddl)={vdd}

* controller: tcam_ctrl in Icarus, in order of its input and output vectors, MSB first
aadc_ctrl [
+ clk rst_n req_search req_write sleep user_key15 user_key14 user_key13 user_key12
+ user_key11 user_key10 user_key9 user_key8 user_key7 user_key6 user_key5 user_key4
+ user_key3 user_key2 user_key1 user_key0 user_din15 user_din14 user_din13 user_din12
+ user_din11 user_din10 user_din9 user_din8 user_din7 user_din6 user_din5 user_din4
+ user_din3 user_din2 user_din1 user_din0 user_cin15 user_cin14 user_cin13 user_cin12
+ user_cin11 user_cin10 user_cin9 user_cin8 user_cin7 user_cin6 user_cin5 user_cin4
+ user_cin3 user_cin2 user_cin1 user_cin0 waddr3 waddr2 waddr1 waddr0
+ match15 match14 match13 match12 match11 match10 match9 match8
+ match7 match6 match5 match4 match3 match2 match1 match0
+ ] [
+ d_clk d_rst_n d_req_search d_req_write d_sleep d_user_key15 d_user_key14 d_user_key13 d_user_key12
+ d_user_key11 d_user_key10 d_user_key9 d_user_key8 d_user_key7 d_user_key6 d_user_key5 d_user_key4
+ d_user_key3 d_user_key2 d_user_key1 d_user_key0 d_user_din15 d_user_din14 d_user_din13 d_user_din12
+ d_user_din11 d_user_din10 d_user_din9 d_user_din8 d_user_din7 d_user_din6 d_user_din5 d_user_din4
+ d_user_din3 d_user_din2 d_user_din1 d_user_din0 d_user_cin15 d_user_cin14 d_user_cin13 d_user_cin12
+ d_user_cin11 d_user_cin10 d_user_cin9 d_user_cin8 d_user_cin7 d_user_cin6 d_user_cin5 d_user_cin4
+ d_user_cin3 d_user_cin2 d_user_cin1 d_user_cin0 d_waddr3 d_waddr2 d_waddr1 d_waddr0
+ d_match15 d_match14 d_match13 d_match12 d_match11 d_match10 d_match9 d_match8
+ d_match7 d_match6 d_match5 d_match4 d_match3 d_match2 d_match1 d_match0
+ ] ctrl_in
actrl [
+ d_clk d_rst_n d_req_search d_req_write d_sleep d_user_key15 d_user_key14 d_user_key13 d_user_key12
+ d_user_key11 d_user_key10 d_user_key9 d_user_key8 d_user_key7 d_user_key6 d_user_key5 d_user_key4
+ d_user_key3 d_user_key2 d_user_key1 d_user_key0 d_user_din15 d_user_din14 d_user_din13 d_user_din12
+ d_user_din11 d_user_din10 d_user_din9 d_user_din8 d_user_din7 d_user_din6 d_user_din5 d_user_din4
+ d_user_din3 d_user_din2 d_user_din1 d_user_din0 d_user_cin15 d_user_cin14 d_user_cin13 d_user_cin12
+ d_user_cin11 d_user_cin10 d_user_cin9 d_user_cin8 d_user_cin7 d_user_cin6 d_user_cin5 d_user_cin4
+ d_user_cin3 d_user_cin2 d_user_cin1 d_user_cin0 d_waddr3 d_waddr2 d_waddr1 d_waddr0
+ d_match15 d_match14 d_match13 d_match12 d_match11 d_match10 d_match9 d_match8
+ d_match7 d_match6 d_match5 d_match4 d_match3 d_match2 d_match1 d_match0
+ ] [
+ q_ready q_addr3 q_addr2 q_addr1 q_addr0 q_hit q_valid q_search
+ q_write q_stby_p q_stby_a q_stby_l q_key15 q_key14 q_key13 q_key12 q_key11 q_key10 q_key9
+ q_key8 q_key7 q_key6 q_key5 q_key4 q_key3 q_key2 q_key1
+ q_key0 q_din15 q_din14 q_din13 q_din12 q_din11 q_din10 q_din9
+ q_din8 q_din7 q_din6 q_din5 q_din4 q_din3 q_din2 q_din1
+ q_din0 q_cin15 q_cin14 q_cin13 q_cin12 q_cin11 q_cin10 q_cin9
+ q_cin8 q_cin7 q_cin6 q_cin5 q_cin4 q_cin3 q_cin2 q_cin1
+ q_cin0 q_sel15 q_sel14 q_sel13 q_sel12 q_sel11 q_sel10 q_sel9
+ q_sel8 q_sel7 q_sel6 q_sel5 q_sel4 q_sel3 q_sel2 q_sel1
+ q_sel0
+ ] null tcam_ctrl_sim
adac_ctrl [
+ q_ready q_addr3 q_addr2 q_addr1 q_addr0 q_hit q_valid q_search
+ q_write q_stby_p q_stby_a q_stby_l q_key15 q_key14 q_key13 q_key12 q_key11 q_key10 q_key9
+ q_key8 q_key7 q_key6 q_key5 q_key4 q_key3 q_key2 q_key1
+ q_key0 q_din15 q_din14 q_din13 q_din12 q_din11 q_din10 q_din9
+ q_din8 q_din7 q_din6 q_din5 q_din4 q_din3 q_din2 q_din1
+ q_din0 q_cin15 q_cin14 q_cin13 q_cin12 q_cin11 q_cin10 q_cin9
+ q_cin8 q_cin7 q_cin6 q_cin5 q_cin4 q_cin3 q_cin2 q_cin1
+ q_cin0 q_sel15 q_sel14 q_sel13 q_sel12 q_sel11 q_sel10 q_sel9
+ q_sel8 q_sel7 q_sel6 q_sel5 q_sel4 q_sel3 q_sel2 q_sel1
+ q_sel0
+ ] [
+ c_ready c_addr3 c_addr2 c_addr1 c_addr0 c_hit c_valid c_search
+ c_write c_stby_p c_stby_a c_stby_l c_key15 c_key14 c_key13 c_key12 c_key11 c_key10 c_key9
+ c_key8 c_key7 c_key6 c_key5 c_key4 c_key3 c_key2 c_key1
+ c_key0 c_din15 c_din14 c_din13 c_din12 c_din11 c_din10 c_din9
+ c_din8 c_din7 c_din6 c_din5 c_din4 c_din3 c_din2 c_din1
+ c_din0 c_cin15 c_cin14 c_cin13 c_cin12 c_cin11 c_cin10 c_cin9
+ c_cin8 c_cin7 c_cin6 c_cin5 c_cin4 c_cin3 c_cin2 c_cin1
+ c_cin0 c_sel15 c_sel14 c_sel13 c_sel12 c_sel11 c_sel10 c_sel9
+ c_sel8 c_sel7 c_sel6 c_sel5 c_sel4 c_sel3 c_sel2 c_sel1
+ c_sel0
+ ] ctrl_out

* every controller output enters the analog side through a kit buffer on its block's supply
xbuf_ready ready c_ready vddc 0 sg13g2_buf_2
xbuf_addr3 addr3 c_addr3 vddc 0 sg13g2_buf_2
xbuf_addr2 addr2 c_addr2 vddc 0 sg13g2_buf_2
xbuf_addr1 addr1 c_addr1 vddc 0 sg13g2_buf_2
xbuf_addr0 addr0 c_addr0 vddc 0 sg13g2_buf_2
xbuf_hit hit c_hit vddc 0 sg13g2_buf_2
xbuf_valid valid c_valid vddc 0 sg13g2_buf_2
xbuf_search search c_search vddc 0 sg13g2_buf_2
xbuf_write write c_write vddc 0 sg13g2_buf_2
xbuf_stby_p stby_p c_stby_p vddc 0 sg13g2_buf_2
xbuf_stby_a stby_a c_stby_a vddc 0 sg13g2_buf_2
xbuf_stby_l stby_l c_stby_l vddc 0 sg13g2_buf_2
xbuf_key15 key15 c_key15 vddl 0 sg13g2_buf_2
xbuf_key14 key14 c_key14 vddl 0 sg13g2_buf_2
xbuf_key13 key13 c_key13 vddl 0 sg13g2_buf_2
xbuf_key12 key12 c_key12 vddl 0 sg13g2_buf_2
xbuf_key11 key11 c_key11 vddl 0 sg13g2_buf_2
xbuf_key10 key10 c_key10 vddl 0 sg13g2_buf_2
xbuf_key9 key9 c_key9 vddl 0 sg13g2_buf_2
xbuf_key8 key8 c_key8 vddl 0 sg13g2_buf_2
xbuf_key7 key7 c_key7 vddl 0 sg13g2_buf_2
xbuf_key6 key6 c_key6 vddl 0 sg13g2_buf_2
xbuf_key5 key5 c_key5 vddl 0 sg13g2_buf_2
xbuf_key4 key4 c_key4 vddl 0 sg13g2_buf_2
xbuf_key3 key3 c_key3 vddl 0 sg13g2_buf_2
xbuf_key2 key2 c_key2 vddl 0 sg13g2_buf_2
xbuf_key1 key1 c_key1 vddl 0 sg13g2_buf_2
xbuf_key0 key0 c_key0 vddl 0 sg13g2_buf_2
xbuf_din15 din15 c_din15 vddl 0 sg13g2_buf_2
xbuf_din14 din14 c_din14 vddl 0 sg13g2_buf_2
xbuf_din13 din13 c_din13 vddl 0 sg13g2_buf_2
xbuf_din12 din12 c_din12 vddl 0 sg13g2_buf_2
xbuf_din11 din11 c_din11 vddl 0 sg13g2_buf_2
xbuf_din10 din10 c_din10 vddl 0 sg13g2_buf_2
xbuf_din9 din9 c_din9 vddl 0 sg13g2_buf_2
xbuf_din8 din8 c_din8 vddl 0 sg13g2_buf_2
xbuf_din7 din7 c_din7 vddl 0 sg13g2_buf_2
xbuf_din6 din6 c_din6 vddl 0 sg13g2_buf_2
xbuf_din5 din5 c_din5 vddl 0 sg13g2_buf_2
xbuf_din4 din4 c_din4 vddl 0 sg13g2_buf_2
xbuf_din3 din3 c_din3 vddl 0 sg13g2_buf_2
xbuf_din2 din2 c_din2 vddl 0 sg13g2_buf_2
xbuf_din1 din1 c_din1 vddl 0 sg13g2_buf_2
xbuf_din0 din0 c_din0 vddl 0 sg13g2_buf_2
xbuf_cin15 cin15 c_cin15 vddl 0 sg13g2_buf_2
xbuf_cin14 cin14 c_cin14 vddl 0 sg13g2_buf_2
xbuf_cin13 cin13 c_cin13 vddl 0 sg13g2_buf_2
xbuf_cin12 cin12 c_cin12 vddl 0 sg13g2_buf_2
xbuf_cin11 cin11 c_cin11 vddl 0 sg13g2_buf_2
xbuf_cin10 cin10 c_cin10 vddl 0 sg13g2_buf_2
xbuf_cin9 cin9 c_cin9 vddl 0 sg13g2_buf_2
xbuf_cin8 cin8 c_cin8 vddl 0 sg13g2_buf_2
xbuf_cin7 cin7 c_cin7 vddl 0 sg13g2_buf_2
xbuf_cin6 cin6 c_cin6 vddl 0 sg13g2_buf_2
xbuf_cin5 cin5 c_cin5 vddl 0 sg13g2_buf_2
xbuf_cin4 cin4 c_cin4 vddl 0 sg13g2_buf_2
xbuf_cin3 cin3 c_cin3 vddl 0 sg13g2_buf_2
xbuf_cin2 cin2 c_cin2 vddl 0 sg13g2_buf_2
xbuf_cin1 cin1 c_cin1 vddl 0 sg13g2_buf_2
xbuf_cin0 cin0 c_cin0 vddl 0 sg13g2_buf_2
xbuf_sel15 sel15 c_sel15 vddl 0 sg13g2_buf_2
xbuf_sel14 sel14 c_sel14 vddl 0 sg13g2_buf_2
xbuf_sel13 sel13 c_sel13 vddl 0 sg13g2_buf_2
xbuf_sel12 sel12 c_sel12 vddl 0 sg13g2_buf_2
xbuf_sel11 sel11 c_sel11 vddl 0 sg13g2_buf_2
xbuf_sel10 sel10 c_sel10 vddl 0 sg13g2_buf_2
xbuf_sel9 sel9 c_sel9 vddl 0 sg13g2_buf_2
xbuf_sel8 sel8 c_sel8 vddl 0 sg13g2_buf_2
xbuf_sel7 sel7 c_sel7 vddl 0 sg13g2_buf_2
xbuf_sel6 sel6 c_sel6 vddl 0 sg13g2_buf_2
xbuf_sel5 sel5 c_sel5 vddl 0 sg13g2_buf_2
xbuf_sel4 sel4 c_sel4 vddl 0 sg13g2_buf_2
xbuf_sel3 sel3 c_sel3 vddl 0 sg13g2_buf_2
xbuf_sel2 sel2 c_sel2 vddl 0 sg13g2_buf_2
xbuf_sel1 sel1 c_sel1 vddl 0 sg13g2_buf_2
xbuf_sel0 sel0 c_sel0 vddl 0 sg13g2_buf_2

* Bridges switch at half the corner's supply; the controller's outputs leave 150 ps after
* a clock edge, about a kit flip-flop's clock-to-output delay, with 100 ps ramps.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model tcam_ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tcam_ctrl_cosim.vvp"] delay=150p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p

.csparam tstop={tstop_ns*1e-9}
.csparam supply={vdd}

.control
set num_threads=1
option klu

* keep only what the checker reads
save v(vdd) i(vdd) i(vddc) v(ready) v(addr0) v(addr1) v(addr2) v(addr3) v(hit) v(valid)
* and the waveform plot's interface nets
save v(clk) v(req_search) v(req_write) v(search) v(write) v(sel15) v(key0) v(xarr.ml0)
save v(match0) v(match1) v(match2) v(match3) v(match4) v(match5)
save v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13)
save v(match14) v(match15) v(xarr.eval) v(xarr.lat) v(xarr.pre_b) v(xarr.sl0) v(xarr.sl1) v(xarr.sl2)
save v(xarr.sl3) v(xarr.sl4) v(xarr.sl5) v(xarr.sl6) v(xarr.sl7) v(xarr.sl8) v(xarr.sl9) v(xarr.sl10)
save v(xarr.sl11) v(xarr.sl12) v(xarr.sl13) v(xarr.sl14) v(xarr.sl15) v(xarr.slb0) v(xarr.slb1) v(xarr.slb2)
save v(xarr.slb3) v(xarr.slb4) v(xarr.slb5) v(xarr.slb6) v(xarr.slb7) v(xarr.slb8) v(xarr.slb9) v(xarr.slb10)
save v(xarr.slb11) v(xarr.slb12) v(xarr.slb13) v(xarr.slb14) v(xarr.slb15) v(dcode0) v(dcode1) v(dcode2)
save v(dcode3) v(dcode4) v(dcode5) v(dcode6) v(dcode7) v(dcode8) v(dcode9) v(dcode10)
save v(dcode11) v(dcode12) v(dcode13) v(dcode14) v(dcode15) v(ccode0) v(ccode1) v(ccode2)
save v(ccode3) v(ccode4) v(ccode5) v(ccode6) v(ccode7) v(ccode8) v(ccode9) v(ccode10)
save v(ccode11) v(ccode12) v(ccode13) v(ccode14) v(ccode15)
* and the standby nets
save v(xarr.wl0) v(xarr.wl1) v(xarr.wl2) v(xarr.wl3) v(xarr.wl4) v(xarr.wl5) v(xarr.wl6) v(xarr.wl7) v(xarr.wl8) v(xarr.wl9) v(xarr.wl10) v(xarr.wl11) v(xarr.wl12) v(xarr.wl13) v(xarr.wl14) v(xarr.wl15)
save v(sleep) v(stby_p) v(stby_a) v(stby_l) v(vddl) v(xarr.vddp) v(xarr.vssa0) v(xarr.vssa1) v(xarr.vssa2) v(xarr.vssa3)
save v(xarr.vssa4) v(xarr.vssa5) v(xarr.vssa6) v(xarr.vssa7) v(xarr.vssa8) v(xarr.vssa9) v(xarr.vssa10)
save v(xarr.vssa11) v(xarr.vssa12) v(xarr.vssa13) v(xarr.vssa14) v(xarr.vssa15)

* Run gear through the operations, because trapezoidal steps ring point to point on the stiff
* outputs of the controller's buffers. At the low supply the written cells flip late and sharply,
* and a step that carried a row through its flip collapsed the time step, so the truncation
* tolerance is tighter there. The quiet span, from the idle before the measured sleep to the
* clock's restart in it, runs trtol 0.1, where only slow leakage tails move and TMAX sets the
* steps (doc/simulation_cost.md). ngspice drops trtol to 1 for a circuit with XSPICE devices
* unless xtrtol says otherwise.
if $&supply < 1.14
  let trtol_ops = low_supply_trtol
else
  let trtol_ops = ops_trtol
end
option method=gear trtol=$&trtol_ops
set xtrtol=$&trtol_ops

* stop at a failed analysis: a resumed run would go on without its co-simulated controller
if tquiet < tstop
  stop when time > $&tquiet
  run
  let t_end = time[length(time) - 1]
  if t_end < tquiet
    echo "pattern: run stopped at $&t_end s, before the quiet span at $&tquiet s"
    quit 1
  end
  option trtol=0.1
  delete all
  stop when time > $&twake
  resume
  let t_end = time[length(time) - 1]
  if t_end < twake
    echo "pattern: run stopped at $&t_end s, before the wake at $&twake s"
    quit 1
  end
  option trtol=$&trtol_ops
  delete all
  resume
else
  run
end
let t_end = time[length(time) - 1]
if t_end < tstop - 1e-12
  echo "pattern: run stopped at $&t_end s, before the stop time $&tstop s"
  quit 1
end

* name the checker's columns
let idd = -i(vdd)
let idd_logic = -i(vddc)
let ml0 = v(xarr.ml0)
let eval_far = v(xarr.eval)
let lat_far = v(xarr.lat)
let pre_b_far = v(xarr.pre_b)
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
let vddp = v(xarr.vddp)
let wl0 = v(xarr.wl0)
let wl1 = v(xarr.wl1)
let wl2 = v(xarr.wl2)
let wl3 = v(xarr.wl3)
let wl4 = v(xarr.wl4)
let wl5 = v(xarr.wl5)
let wl6 = v(xarr.wl6)
let wl7 = v(xarr.wl7)
let wl8 = v(xarr.wl8)
let wl9 = v(xarr.wl9)
let wl10 = v(xarr.wl10)
let wl11 = v(xarr.wl11)
let wl12 = v(xarr.wl12)
let wl13 = v(xarr.wl13)
let wl14 = v(xarr.wl14)
let wl15 = v(xarr.wl15)
let vssa0 = v(xarr.vssa0)
let vssa1 = v(xarr.vssa1)
let vssa2 = v(xarr.vssa2)
let vssa3 = v(xarr.vssa3)
let vssa4 = v(xarr.vssa4)
let vssa5 = v(xarr.vssa5)
let vssa6 = v(xarr.vssa6)
let vssa7 = v(xarr.vssa7)
let vssa8 = v(xarr.vssa8)
let vssa9 = v(xarr.vssa9)
let vssa10 = v(xarr.vssa10)
let vssa11 = v(xarr.vssa11)
let vssa12 = v(xarr.vssa12)
let vssa13 = v(xarr.vssa13)
let vssa14 = v(xarr.vssa14)
let vssa15 = v(xarr.vssa15)
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(vdd) idd idd_logic clk req_search req_write search write sel15 key0 ml0 ready addr0 addr1 addr2 addr3 hit valid match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 eval_far lat_far pre_b_far sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dcode10 dcode11 dcode12 dcode13 dcode14 dcode15 ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 ccode7 ccode8 ccode9 ccode10 ccode11 ccode12 ccode13 ccode14 ccode15 sleep stby_p stby_a stby_l vddl vddp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vssa0 vssa1 vssa2 vssa3 vssa4 vssa5 vssa6 vssa7 vssa8 vssa9 vssa10 vssa11 vssa12 vssa13 vssa14 vssa15

* report the run's cost
rusage time totiter tranpoints accept rejected
let points = length(time)
echo "time_points = $&points"
.endc

