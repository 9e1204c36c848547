ml_delay: single-bit mismatch at the far bit, EVAL to SO, one word

vdd vdd 0 {vdd}

* the stored level of bit 15 in this transient, 1 or 0; the control block runs both
.param d15=1

* hold the idle bit lines high from their own source: ngspice renames a node name
* that equals a .param (vdd) from position 100 of an X line on
vbl bl_hi 0 {vdd}

* drive the phases, WRITE idle high: a matching search evaluates from 6.1 ns, the measured
* search from 16.1 ns, and the precharge from 21.1 ns shows the recharge and the closed latch.
* A search that follows a matching search is about 4 % slower than the first search after
* the operating point, so the measured search is the second.
vsearch search_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 16n 0 16.1n {vdd} 21n {vdd} 21.1n 0)
rsearch search_src search 500
rwrite vdd write 500
xphase search write pre_b eval lat blpre_b we wlen vddp 0 phase_driver

* hold standby off from the controller's side
vstby stby_src 0 0
rstby_p stby_src stby_p 500
rstby_a stby_src stby_a 500

* feed the drivers from the array's sixteen periphery switches, and the word from its footer
xsw0 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw1 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw2 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw3 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw4 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw5 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw6 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw7 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw8 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw9 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw10 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw11 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw12 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw13 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw14 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xsw15 vddp stby_p 0 wlen we eval lat vdd 0 periph_switch
xfoot vssa stby_a vdd 0 array_footer

* drive the search lines in the first halves, after EVAL is low: every bit matches from 3.5 ns,
* and bit 15 turns from the stored level d15 to its complement at 13.5 ns
vkey0 key0_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey0 key0_src key0 500
xsl0 key0 sl0 slb0 vddp 0 sl_driver
vkey1 key1_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey1 key1_src key1 500
xsl1 key1 sl1 slb1 vddp 0 sl_driver
vkey2 key2_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey2 key2_src key2 500
xsl2 key2 sl2 slb2 vddp 0 sl_driver
vkey3 key3_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey3 key3_src key3 500
xsl3 key3 sl3 slb3 vddp 0 sl_driver
vkey4 key4_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey4 key4_src key4 500
xsl4 key4 sl4 slb4 vddp 0 sl_driver
vkey5 key5_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey5 key5_src key5 500
xsl5 key5 sl5 slb5 vddp 0 sl_driver
vkey6 key6_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey6 key6_src key6 500
xsl6 key6 sl6 slb6 vddp 0 sl_driver
vkey7 key7_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey7 key7_src key7 500
xsl7 key7 sl7 slb7 vddp 0 sl_driver
vkey8 key8_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey8 key8_src key8 500
xsl8 key8 sl8 slb8 vddp 0 sl_driver
vkey9 key9_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey9 key9_src key9 500
xsl9 key9 sl9 slb9 vddp 0 sl_driver
vkey10 key10_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey10 key10_src key10 500
xsl10 key10 sl10 slb10 vddp 0 sl_driver
vkey11 key11_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey11 key11_src key11 500
xsl11 key11 sl11 slb11 vddp 0 sl_driver
vkey12 key12_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey12 key12_src key12 500
xsl12 key12 sl12 slb12 vddp 0 sl_driver
vkey13 key13_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey13 key13_src key13 500
xsl13 key13 sl13 slb13 vddp 0 sl_driver
vkey14 key14_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey14 key14_src key14 500
xsl14 key14 sl14 slb14 vddp 0 sl_driver
vkey15 key15_src 0 pwl(0 {d15*vdd} 13.5n {d15*vdd} 13.6n {(1-d15)*vdd})
rkey15 key15_src key15 500
xsl15 key15 sl15 slb15 vddp 0 sl_driver

* load each search line with the other 15 rows, a compare gate and 5 um of wire each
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

* load EVAL with the other 15 rows' 240 foot gates, 85 um of wire a row and 40 um of feed
xdeval 0 eval 0 0 sg13_lv_nmos w=96u l=0.13u ng=240
cdeval eval 0 264f
cspine_eval eval 0 2f

* load PRE_B and LAT with the gates of the other 15 rows and 5 um of spine a row
xdpre vdd pre_b vdd vdd sg13_lv_pmos w=15.0u l=0.13u ng=15
cdpre pre_b 0 17f
xdlatn 0 lat 0 0 sg13_lv_nmos w=6.75u l=0.13u ng=15
xdlatp vdd lat vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=15
cdlat lat 0 17f

* the word: even bits store 0 and odd bits 1, bit 15 stores d15, every bit compared
xa 0 eval pre_b lat ml so match vdd vddp vssa 0
+ bl_hi bl_hi bl_hi bl_hi sl0 slb0 bl_hi bl_hi bl_hi bl_hi sl1 slb1 bl_hi bl_hi bl_hi bl_hi sl2
+ slb2 bl_hi bl_hi bl_hi bl_hi sl3 slb3 bl_hi bl_hi bl_hi bl_hi sl4 slb4 bl_hi bl_hi bl_hi bl_hi
+ sl5 slb5 bl_hi bl_hi bl_hi bl_hi sl6 slb6 bl_hi bl_hi bl_hi bl_hi sl7 slb7 bl_hi bl_hi bl_hi
+ bl_hi sl8 slb8 bl_hi bl_hi bl_hi bl_hi sl9 slb9 bl_hi bl_hi bl_hi bl_hi sl10 slb10 bl_hi bl_hi
+ bl_hi bl_hi sl11 slb11 bl_hi bl_hi bl_hi bl_hi sl12 slb12 bl_hi bl_hi bl_hi bl_hi sl13 slb13
+ bl_hi bl_hi bl_hi bl_hi sl14 slb14 bl_hi bl_hi bl_hi bl_hi sl15 slb15 tcam_word

* load the match output with one inverter
xload nload match vdd 0 sg13g2_inv_1
.include spice/tcam_word.spice
.include spice/ml_stage.spice
.include spice/tcam_slice4.spice

.ic v(xa.xs0.xc0_d)=0 v(xa.xs0.xc0_db)={vdd} v(xa.xs0.xc0_c)={vdd} v(xa.xs0.xc0_cb)=0
.ic v(xa.xs0.xc1_d)={vdd} v(xa.xs0.xc1_db)=0 v(xa.xs0.xc1_c)={vdd} v(xa.xs0.xc1_cb)=0
.ic v(xa.xs0.xc2_d)=0 v(xa.xs0.xc2_db)={vdd} v(xa.xs0.xc2_c)={vdd} v(xa.xs0.xc2_cb)=0
.ic v(xa.xs0.xc3_d)={vdd} v(xa.xs0.xc3_db)=0 v(xa.xs0.xc3_c)={vdd} v(xa.xs0.xc3_cb)=0
.ic v(xa.xs1.xc0_d)=0 v(xa.xs1.xc0_db)={vdd} v(xa.xs1.xc0_c)={vdd} v(xa.xs1.xc0_cb)=0
.ic v(xa.xs1.xc1_d)={vdd} v(xa.xs1.xc1_db)=0 v(xa.xs1.xc1_c)={vdd} v(xa.xs1.xc1_cb)=0
.ic v(xa.xs1.xc2_d)=0 v(xa.xs1.xc2_db)={vdd} v(xa.xs1.xc2_c)={vdd} v(xa.xs1.xc2_cb)=0
.ic v(xa.xs1.xc3_d)={vdd} v(xa.xs1.xc3_db)=0 v(xa.xs1.xc3_c)={vdd} v(xa.xs1.xc3_cb)=0
.ic v(xa.xs2.xc0_d)=0 v(xa.xs2.xc0_db)={vdd} v(xa.xs2.xc0_c)={vdd} v(xa.xs2.xc0_cb)=0
.ic v(xa.xs2.xc1_d)={vdd} v(xa.xs2.xc1_db)=0 v(xa.xs2.xc1_c)={vdd} v(xa.xs2.xc1_cb)=0
.ic v(xa.xs2.xc2_d)=0 v(xa.xs2.xc2_db)={vdd} v(xa.xs2.xc2_c)={vdd} v(xa.xs2.xc2_cb)=0
.ic v(xa.xs2.xc3_d)={vdd} v(xa.xs2.xc3_db)=0 v(xa.xs2.xc3_c)={vdd} v(xa.xs2.xc3_cb)=0
.ic v(xa.xs3.xc0_d)=0 v(xa.xs3.xc0_db)={vdd} v(xa.xs3.xc0_c)={vdd} v(xa.xs3.xc0_cb)=0
.ic v(xa.xs3.xc1_d)={vdd} v(xa.xs3.xc1_db)=0 v(xa.xs3.xc1_c)={vdd} v(xa.xs3.xc1_cb)=0
.ic v(xa.xs3.xc2_d)=0 v(xa.xs3.xc2_db)={vdd} v(xa.xs3.xc2_c)={vdd} v(xa.xs3.xc2_cb)=0
.ic v(xa.xs3.xc3_d)={d15*vdd} v(xa.xs3.xc3_db)={(1-d15)*vdd} v(xa.xs3.xc3_c)={vdd} v(xa.xs3.xc3_cb)=0

* skip the plain Newton operating point
* With the stored states held by .ic it never converges and costs about 4 CPU-seconds before gmin stepping takes over.
.option noopiter

.control
set num_threads=1
save v(vdd) v(vddp) v(vssa) v(eval) v(pre_b) v(lat) v(ml) v(so) v(match) v(xa.xs0.xc0_d) v(xa.xs0.xc0_db)
+ v(xa.xs0.xc0_c) v(xa.xs0.xc0_cb) v(xa.xs0.xc1_d) v(xa.xs0.xc1_db) v(xa.xs0.xc1_c)
+ v(xa.xs0.xc1_cb) v(xa.xs0.xc2_d) v(xa.xs0.xc2_db) v(xa.xs0.xc2_c) v(xa.xs0.xc2_cb)
+ v(xa.xs0.xc3_d) v(xa.xs0.xc3_db) v(xa.xs0.xc3_c) v(xa.xs0.xc3_cb) v(xa.xs1.xc0_d)
+ v(xa.xs1.xc0_db) v(xa.xs1.xc0_c) v(xa.xs1.xc0_cb) v(xa.xs1.xc1_d) v(xa.xs1.xc1_db)
+ v(xa.xs1.xc1_c) v(xa.xs1.xc1_cb) v(xa.xs1.xc2_d) v(xa.xs1.xc2_db) v(xa.xs1.xc2_c)
+ v(xa.xs1.xc2_cb) v(xa.xs1.xc3_d) v(xa.xs1.xc3_db) v(xa.xs1.xc3_c) v(xa.xs1.xc3_cb)
+ v(xa.xs2.xc0_d) v(xa.xs2.xc0_db) v(xa.xs2.xc0_c) v(xa.xs2.xc0_cb) v(xa.xs2.xc1_d)
+ v(xa.xs2.xc1_db) v(xa.xs2.xc1_c) v(xa.xs2.xc1_cb) v(xa.xs2.xc2_d) v(xa.xs2.xc2_db)
+ v(xa.xs2.xc2_c) v(xa.xs2.xc2_cb) v(xa.xs2.xc3_d) v(xa.xs2.xc3_db) v(xa.xs2.xc3_c)
+ v(xa.xs2.xc3_cb) v(xa.xs3.xc0_d) v(xa.xs3.xc0_db) v(xa.xs3.xc0_c) v(xa.xs3.xc0_cb)
+ v(xa.xs3.xc1_d) v(xa.xs3.xc1_db) v(xa.xs3.xc1_c) v(xa.xs3.xc1_cb) v(xa.xs3.xc2_d)
+ v(xa.xs3.xc2_db) v(xa.xs3.xc2_c) v(xa.xs3.xc2_cb) v(xa.xs3.xc3_d) v(xa.xs3.xc3_db)
+ v(xa.xs3.xc3_c) v(xa.xs3.xc3_cb)

* run 1 stores 1 in bit 15 and then searches with 0 (the SLB-D path discharges);
* run 2 stores 0 and then searches with 1 (the SL-DB path)
let run = 1
while run le 2
  if run eq 2
    alterparam d15=0
    reset
  end
  tran 100p 24n 0 100p

  * report the cost of the transient
  rusage time tranpoints traniter
  let tran_points = length(time)
  echo "tran_points = $&tran_points"

  * keep the first transient's match line for the datasheet plot
  if run eq 1
    set wr_singlescale
    set wr_vecnames
    wrdata ml_wave.dat v(eval) v(ml) v(so) v(match)
  end

  let vhalf = v(vdd)[0]/2
  let vhigh = 0.95*v(vdd)[0]
  let t_stop = time[length(time)-1]

  * find the evaluate windows
  meas tran t_match_close when v(eval)=$&vhalf fall=2
  meas tran t_eval when v(eval)=$&vhalf rise=2
  meas tran t_close when v(eval)=$&vhalf fall=3
  meas tran t_pre when v(pre_b)=$&vhalf fall=3

  * the switched supply's lowest level while the measured search evaluates
  meas tran vddp_low min v(vddp) from=$&t_eval to=$&t_close

  * A discharge that never trips SO reports the whole window, so the delay rows fail by
  * their figure. The crossing is looked for first because a failed measure voids the run.
  let so_peak = vecmax(v(so)*(time ge t_eval)*(time le t_close))
  let so_rose = so_peak gt vhalf
  let delay = (t_close - t_eval)*1e9
  if so_rose
    meas tran t_so when v(so)=$&vhalf rise=1 td=$&t_eval
    let delay = (t_so - t_eval)*1e9
  end

  * the recharge after the search, from PRE_B falling to ML at 0.95 VDD
  meas tran ml_low find v(ml) at=$&t_pre
  let ml_peak = vecmax(v(ml)*(time ge t_pre))
  let recharge = (t_stop - t_pre)*1e9
  if ml_low ge vhigh
    let recharge = 0
  else
    if ml_peak gt vhigh
      meas tran t_ml_high when v(ml)=$&vhigh rise=1 td=$&t_pre
      let recharge = (t_ml_high - t_pre)*1e9
    end
  end

  * the latched results: high at the end of the matching search; low at the end of the
  * measured one and still low with the latch closed while ML recharges, a missing SO edge
  * counting as a wrong one
  let t_match_end = t_match_close - 0.1n
  meas tran match_first find v(match) at=$&t_match_end
  let t_end = t_close - 0.1n
  meas tran match_eval find v(match) at=$&t_end
  let t_held = t_stop - 0.1n
  meas tran match_held find v(match) at=$&t_held
  let miss = (match_first lt vhalf) + ((match_eval gt vhalf) or (match_held gt vhalf) or (so_rose eq 0))

  * the stored states over the whole run
  let bad = 0
  let bad = bad + vecmax((v(xa.xs0.xc0_db) lt vhalf) + (v(xa.xs0.xc0_d) gt vhalf) + (v(xa.xs0.xc0_c) lt vhalf) + (v(xa.xs0.xc0_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs0.xc1_d) lt vhalf) + (v(xa.xs0.xc1_db) gt vhalf) + (v(xa.xs0.xc1_c) lt vhalf) + (v(xa.xs0.xc1_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs0.xc2_db) lt vhalf) + (v(xa.xs0.xc2_d) gt vhalf) + (v(xa.xs0.xc2_c) lt vhalf) + (v(xa.xs0.xc2_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs0.xc3_d) lt vhalf) + (v(xa.xs0.xc3_db) gt vhalf) + (v(xa.xs0.xc3_c) lt vhalf) + (v(xa.xs0.xc3_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs1.xc0_db) lt vhalf) + (v(xa.xs1.xc0_d) gt vhalf) + (v(xa.xs1.xc0_c) lt vhalf) + (v(xa.xs1.xc0_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs1.xc1_d) lt vhalf) + (v(xa.xs1.xc1_db) gt vhalf) + (v(xa.xs1.xc1_c) lt vhalf) + (v(xa.xs1.xc1_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs1.xc2_db) lt vhalf) + (v(xa.xs1.xc2_d) gt vhalf) + (v(xa.xs1.xc2_c) lt vhalf) + (v(xa.xs1.xc2_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs1.xc3_d) lt vhalf) + (v(xa.xs1.xc3_db) gt vhalf) + (v(xa.xs1.xc3_c) lt vhalf) + (v(xa.xs1.xc3_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs2.xc0_db) lt vhalf) + (v(xa.xs2.xc0_d) gt vhalf) + (v(xa.xs2.xc0_c) lt vhalf) + (v(xa.xs2.xc0_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs2.xc1_d) lt vhalf) + (v(xa.xs2.xc1_db) gt vhalf) + (v(xa.xs2.xc1_c) lt vhalf) + (v(xa.xs2.xc1_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs2.xc2_db) lt vhalf) + (v(xa.xs2.xc2_d) gt vhalf) + (v(xa.xs2.xc2_c) lt vhalf) + (v(xa.xs2.xc2_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs2.xc3_d) lt vhalf) + (v(xa.xs2.xc3_db) gt vhalf) + (v(xa.xs2.xc3_c) lt vhalf) + (v(xa.xs2.xc3_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs3.xc0_db) lt vhalf) + (v(xa.xs3.xc0_d) gt vhalf) + (v(xa.xs3.xc0_c) lt vhalf) + (v(xa.xs3.xc0_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs3.xc1_d) lt vhalf) + (v(xa.xs3.xc1_db) gt vhalf) + (v(xa.xs3.xc1_c) lt vhalf) + (v(xa.xs3.xc1_cb) gt vhalf))
  let bad = bad + vecmax((v(xa.xs3.xc2_db) lt vhalf) + (v(xa.xs3.xc2_d) gt vhalf) + (v(xa.xs3.xc2_c) lt vhalf) + (v(xa.xs3.xc2_cb) gt vhalf))
  if run eq 1
    let bad = bad + vecmax((v(xa.xs3.xc3_d) lt vhalf) + (v(xa.xs3.xc3_db) gt vhalf) + (v(xa.xs3.xc3_c) lt vhalf) + (v(xa.xs3.xc3_cb) gt vhalf))
  else
    let bad = bad + vecmax((v(xa.xs3.xc3_db) lt vhalf) + (v(xa.xs3.xc3_d) gt vhalf) + (v(xa.xs3.xc3_c) lt vhalf) + (v(xa.xs3.xc3_cb) gt vhalf))
  end

  * keep this run's figures past the next transient
  if run eq 1
    set delay_d1 = "$&delay"
    set recharge_d1 = "$&recharge"
    set ml_low_d1 = "$&ml_low"
    set miss_d1 = "$&miss"
    set bad_d1 = "$&bad"
    set vddp_low_d1 = "$&vddp_low"
  else
    set delay_d0 = "$&delay"
    set recharge_d0 = "$&recharge"
    set ml_low_d0 = "$&ml_low"
    set miss_d0 = "$&miss"
    set bad_d0 = "$&bad"
    set vddp_low_d0 = "$&vddp_low"
  end
  let run = run + 1
end

* report the worse polarity
let delay_d1_ns = $delay_d1
let delay_d0_ns = $delay_d0
let delay_ns = (delay_d1_ns + delay_d0_ns + abs(delay_d1_ns - delay_d0_ns))/2
let recharge_d1_ns = $recharge_d1
let recharge_d0_ns = $recharge_d0
let recharge_ns = (recharge_d1_ns + recharge_d0_ns + abs(recharge_d1_ns - recharge_d0_ns))/2
let ml_low_v = ($ml_low_d1 + $ml_low_d0 + abs($ml_low_d1 - $ml_low_d0))/2
let match_errors = $miss_d1 + $miss_d0
let stored_errors = $bad_d1 + $bad_d0
echo "delay_ns = $&delay_ns"
echo "delay_d1_ns = $&delay_d1_ns"
echo "delay_d0_ns = $&delay_d0_ns"
echo "recharge_ns = $&recharge_ns"
echo "ml_low_v = $&ml_low_v"
let vddp_low_v = ($vddp_low_d1 + $vddp_low_d0 - abs($vddp_low_d1 - $vddp_low_d0))/2
let vddp_droop_mv = (v(vdd)[0] - vddp_low_v)*1000
echo "vddp_low_v = $&vddp_low_v"
echo "vddp_droop_mv = $&vddp_droop_mv"
echo "match_errors = $&match_errors"
echo "stored_errors = $&stored_errors"
.endc

.end
