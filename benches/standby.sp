standby: one word through entry, standby and exit on its footer and the periphery switches

* split the supplies: the word's cells, its stage, its footer, the sixteen switches, and the rest
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}
vddf vddf 0 {vdd}
vddsw vddsw 0 {vdd}

* the stored pattern of this transient, and its complement in the second
.param flip=0
.param tsleep_ns=6000
.param tmax_ns=20
.param t_entry={20n}
.param t_exit={40n + tsleep_ns*1n}
.csparam t_entry={t_entry}
.csparam t_exit={t_exit}
.csparam t_stop_run={t_exit + 40n}
.csparam tmax={tmax_ns*1n}

* enter and leave standby in the controller's order, one 10 ns operation a step
vstby_p stby_p_src 0 pwl(0 0 {t_entry} 0 {t_entry+0.1n} {vdd} {t_exit+10n} {vdd} {t_exit+10.1n} 0)
vstby_a stby_a_src 0 pwl(0 0 {t_entry+10n} 0 {t_entry+10.1n} {vdd} {t_exit} {vdd} {t_exit+0.1n} 0)
rstby_p stby_p_src stby_p 500
rstby_a stby_a_src stby_a 500

* hold the controller's other outputs idle: SEARCH, WRITE, keys, data and selects low
rsearch 0 search 500
rwrite 0 write 500
xphase search write pre_b eval lat blpre_b we wlen vddp 0 phase_driver

* the array's periphery switches, the first on this word's line
xsw0 vddp stby_p wl wlen we eval lat vddsw 0 periph_switch
xsw1 vddp stby_p wl_1 wlen we eval lat vddsw 0 periph_switch
xsw2 vddp stby_p wl_2 wlen we eval lat vddsw 0 periph_switch
xsw3 vddp stby_p wl_3 wlen we eval lat vddsw 0 periph_switch
xsw4 vddp stby_p wl_4 wlen we eval lat vddsw 0 periph_switch
xsw5 vddp stby_p wl_5 wlen we eval lat vddsw 0 periph_switch
xsw6 vddp stby_p wl_6 wlen we eval lat vddsw 0 periph_switch
xsw7 vddp stby_p wl_7 wlen we eval lat vddsw 0 periph_switch
xsw8 vddp stby_p wl_8 wlen we eval lat vddsw 0 periph_switch
xsw9 vddp stby_p wl_9 wlen we eval lat vddsw 0 periph_switch
xsw10 vddp stby_p wl_10 wlen we eval lat vddsw 0 periph_switch
xsw11 vddp stby_p wl_11 wlen we eval lat vddsw 0 periph_switch
xsw12 vddp stby_p wl_12 wlen we eval lat vddsw 0 periph_switch
xsw13 vddp stby_p wl_13 wlen we eval lat vddsw 0 periph_switch
xsw14 vddp stby_p wl_14 wlen we eval lat vddsw 0 periph_switch
xsw15 vddp stby_p wl_15 wlen we eval lat vddsw 0 periph_switch

* This word's footer, with 100 fF on VSSA beyond the rail that the extracted slices carry. The
* array has no such load, but with it cut to 10 fF some mismatch samples at ss_cold stop with a
* collapsed time step as the lift pulse ends (doc/design_notes.md); the pattern bench holds
* the array's own VSSA.
xfoot vssa stby_a vddf 0 array_footer
vsense_a vssa_cells vssa 0
cvssa vssa 0 100f

* column drivers, each bit line loaded with the other 15 rows and its wire
rkey0 0 key0 500
xsl0 key0 sl0 slb0 vddp 0 sl_driver
rdin0 0 din0 500
rcin0 0 cin0 500
xwd0 din0 cin0 we blpre_b bl0 blb0 mbl0 mblb0 vddp 0 write_driver
cbl0 bl0 0 30f
cblb0 blb0 0 30f
cmbl0 mbl0 0 30f
cmblb0 mblb0 0 30f
csl0 sl0 0 15f
cslb0 slb0 0 15f
rkey1 0 key1 500
xsl1 key1 sl1 slb1 vddp 0 sl_driver
rdin1 0 din1 500
rcin1 0 cin1 500
xwd1 din1 cin1 we blpre_b bl1 blb1 mbl1 mblb1 vddp 0 write_driver
cbl1 bl1 0 30f
cblb1 blb1 0 30f
cmbl1 mbl1 0 30f
cmblb1 mblb1 0 30f
csl1 sl1 0 15f
cslb1 slb1 0 15f
rkey2 0 key2 500
xsl2 key2 sl2 slb2 vddp 0 sl_driver
rdin2 0 din2 500
rcin2 0 cin2 500
xwd2 din2 cin2 we blpre_b bl2 blb2 mbl2 mblb2 vddp 0 write_driver
cbl2 bl2 0 30f
cblb2 blb2 0 30f
cmbl2 mbl2 0 30f
cmblb2 mblb2 0 30f
csl2 sl2 0 15f
cslb2 slb2 0 15f
rkey3 0 key3 500
xsl3 key3 sl3 slb3 vddp 0 sl_driver
rdin3 0 din3 500
rcin3 0 cin3 500
xwd3 din3 cin3 we blpre_b bl3 blb3 mbl3 mblb3 vddp 0 write_driver
cbl3 bl3 0 30f
cblb3 blb3 0 30f
cmbl3 mbl3 0 30f
cmblb3 mblb3 0 30f
csl3 sl3 0 15f
cslb3 slb3 0 15f
rkey4 0 key4 500
xsl4 key4 sl4 slb4 vddp 0 sl_driver
rdin4 0 din4 500
rcin4 0 cin4 500
xwd4 din4 cin4 we blpre_b bl4 blb4 mbl4 mblb4 vddp 0 write_driver
cbl4 bl4 0 30f
cblb4 blb4 0 30f
cmbl4 mbl4 0 30f
cmblb4 mblb4 0 30f
csl4 sl4 0 15f
cslb4 slb4 0 15f
rkey5 0 key5 500
xsl5 key5 sl5 slb5 vddp 0 sl_driver
rdin5 0 din5 500
rcin5 0 cin5 500
xwd5 din5 cin5 we blpre_b bl5 blb5 mbl5 mblb5 vddp 0 write_driver
cbl5 bl5 0 30f
cblb5 blb5 0 30f
cmbl5 mbl5 0 30f
cmblb5 mblb5 0 30f
csl5 sl5 0 15f
cslb5 slb5 0 15f
rkey6 0 key6 500
xsl6 key6 sl6 slb6 vddp 0 sl_driver
rdin6 0 din6 500
rcin6 0 cin6 500
xwd6 din6 cin6 we blpre_b bl6 blb6 mbl6 mblb6 vddp 0 write_driver
cbl6 bl6 0 30f
cblb6 blb6 0 30f
cmbl6 mbl6 0 30f
cmblb6 mblb6 0 30f
csl6 sl6 0 15f
cslb6 slb6 0 15f
rkey7 0 key7 500
xsl7 key7 sl7 slb7 vddp 0 sl_driver
rdin7 0 din7 500
rcin7 0 cin7 500
xwd7 din7 cin7 we blpre_b bl7 blb7 mbl7 mblb7 vddp 0 write_driver
cbl7 bl7 0 30f
cblb7 blb7 0 30f
cmbl7 mbl7 0 30f
cmblb7 mblb7 0 30f
csl7 sl7 0 15f
cslb7 slb7 0 15f
rkey8 0 key8 500
xsl8 key8 sl8 slb8 vddp 0 sl_driver
rdin8 0 din8 500
rcin8 0 cin8 500
xwd8 din8 cin8 we blpre_b bl8 blb8 mbl8 mblb8 vddp 0 write_driver
cbl8 bl8 0 30f
cblb8 blb8 0 30f
cmbl8 mbl8 0 30f
cmblb8 mblb8 0 30f
csl8 sl8 0 15f
cslb8 slb8 0 15f
rkey9 0 key9 500
xsl9 key9 sl9 slb9 vddp 0 sl_driver
rdin9 0 din9 500
rcin9 0 cin9 500
xwd9 din9 cin9 we blpre_b bl9 blb9 mbl9 mblb9 vddp 0 write_driver
cbl9 bl9 0 30f
cblb9 blb9 0 30f
cmbl9 mbl9 0 30f
cmblb9 mblb9 0 30f
csl9 sl9 0 15f
cslb9 slb9 0 15f
rkey10 0 key10 500
xsl10 key10 sl10 slb10 vddp 0 sl_driver
rdin10 0 din10 500
rcin10 0 cin10 500
xwd10 din10 cin10 we blpre_b bl10 blb10 mbl10 mblb10 vddp 0 write_driver
cbl10 bl10 0 30f
cblb10 blb10 0 30f
cmbl10 mbl10 0 30f
cmblb10 mblb10 0 30f
csl10 sl10 0 15f
cslb10 slb10 0 15f
rkey11 0 key11 500
xsl11 key11 sl11 slb11 vddp 0 sl_driver
rdin11 0 din11 500
rcin11 0 cin11 500
xwd11 din11 cin11 we blpre_b bl11 blb11 mbl11 mblb11 vddp 0 write_driver
cbl11 bl11 0 30f
cblb11 blb11 0 30f
cmbl11 mbl11 0 30f
cmblb11 mblb11 0 30f
csl11 sl11 0 15f
cslb11 slb11 0 15f
rkey12 0 key12 500
xsl12 key12 sl12 slb12 vddp 0 sl_driver
rdin12 0 din12 500
rcin12 0 cin12 500
xwd12 din12 cin12 we blpre_b bl12 blb12 mbl12 mblb12 vddp 0 write_driver
cbl12 bl12 0 30f
cblb12 blb12 0 30f
cmbl12 mbl12 0 30f
cmblb12 mblb12 0 30f
csl12 sl12 0 15f
cslb12 slb12 0 15f
rkey13 0 key13 500
xsl13 key13 sl13 slb13 vddp 0 sl_driver
rdin13 0 din13 500
rcin13 0 cin13 500
xwd13 din13 cin13 we blpre_b bl13 blb13 mbl13 mblb13 vddp 0 write_driver
cbl13 bl13 0 30f
cblb13 blb13 0 30f
cmbl13 mbl13 0 30f
cmblb13 mblb13 0 30f
csl13 sl13 0 15f
cslb13 slb13 0 15f
rkey14 0 key14 500
xsl14 key14 sl14 slb14 vddp 0 sl_driver
rdin14 0 din14 500
rcin14 0 cin14 500
xwd14 din14 cin14 we blpre_b bl14 blb14 mbl14 mblb14 vddp 0 write_driver
cbl14 bl14 0 30f
cblb14 blb14 0 30f
cmbl14 mbl14 0 30f
cmblb14 mblb14 0 30f
csl14 sl14 0 15f
cslb14 slb14 0 15f
rkey15 0 key15 500
xsl15 key15 sl15 slb15 vddp 0 sl_driver
rdin15 0 din15 500
rcin15 0 cin15 500
xwd15 din15 cin15 we blpre_b bl15 blb15 mbl15 mblb15 vddp 0 write_driver
cbl15 bl15 0 30f
cblb15 blb15 0 30f
cmbl15 mbl15 0 30f
cmblb15 mblb15 0 30f
csl15 sl15 0 15f
cslb15 slb15 0 15f

* word-line drivers: this row's and the other 15 on their row wires
rsel 0 sel 500
xwl0 sel wlen wl vddp 0 wl_driver
xwl1 sel wlen wl_1 vddp 0 wl_driver
cwl1 wl_1 0 30f
xwl2 sel wlen wl_2 vddp 0 wl_driver
cwl2 wl_2 0 30f
xwl3 sel wlen wl_3 vddp 0 wl_driver
cwl3 wl_3 0 30f
xwl4 sel wlen wl_4 vddp 0 wl_driver
cwl4 wl_4 0 30f
xwl5 sel wlen wl_5 vddp 0 wl_driver
cwl5 wl_5 0 30f
xwl6 sel wlen wl_6 vddp 0 wl_driver
cwl6 wl_6 0 30f
xwl7 sel wlen wl_7 vddp 0 wl_driver
cwl7 wl_7 0 30f
xwl8 sel wlen wl_8 vddp 0 wl_driver
cwl8 wl_8 0 30f
xwl9 sel wlen wl_9 vddp 0 wl_driver
cwl9 wl_9 0 30f
xwl10 sel wlen wl_10 vddp 0 wl_driver
cwl10 wl_10 0 30f
xwl11 sel wlen wl_11 vddp 0 wl_driver
cwl11 wl_11 0 30f
xwl12 sel wlen wl_12 vddp 0 wl_driver
cwl12 wl_12 0 30f
xwl13 sel wlen wl_13 vddp 0 wl_driver
cwl13 wl_13 0 30f
xwl14 sel wlen wl_14 vddp 0 wl_driver
cwl14 wl_14 0 30f
xwl15 sel wlen wl_15 vddp 0 wl_driver
cwl15 wl_15 0 30f

* the other 15 rows' stages on VDDP, and their share of the phase loads
xst1 ml_1 pre_b lat so_1 match_1 vddp vdd 0 ml_stage
cml1 ml_1 0 60f
xst2 ml_2 pre_b lat so_2 match_2 vddp vdd 0 ml_stage
cml2 ml_2 0 60f
xst3 ml_3 pre_b lat so_3 match_3 vddp vdd 0 ml_stage
cml3 ml_3 0 60f
xst4 ml_4 pre_b lat so_4 match_4 vddp vdd 0 ml_stage
cml4 ml_4 0 60f
xst5 ml_5 pre_b lat so_5 match_5 vddp vdd 0 ml_stage
cml5 ml_5 0 60f
xst6 ml_6 pre_b lat so_6 match_6 vddp vdd 0 ml_stage
cml6 ml_6 0 60f
xst7 ml_7 pre_b lat so_7 match_7 vddp vdd 0 ml_stage
cml7 ml_7 0 60f
xst8 ml_8 pre_b lat so_8 match_8 vddp vdd 0 ml_stage
cml8 ml_8 0 60f
xst9 ml_9 pre_b lat so_9 match_9 vddp vdd 0 ml_stage
cml9 ml_9 0 60f
xst10 ml_10 pre_b lat so_10 match_10 vddp vdd 0 ml_stage
cml10 ml_10 0 60f
xst11 ml_11 pre_b lat so_11 match_11 vddp vdd 0 ml_stage
cml11 ml_11 0 60f
xst12 ml_12 pre_b lat so_12 match_12 vddp vdd 0 ml_stage
cml12 ml_12 0 60f
xst13 ml_13 pre_b lat so_13 match_13 vddp vdd 0 ml_stage
cml13 ml_13 0 60f
xst14 ml_14 pre_b lat so_14 match_14 vddp vdd 0 ml_stage
cml14 ml_14 0 60f
xst15 ml_15 pre_b lat so_15 match_15 vddp vdd 0 ml_stage
cml15 ml_15 0 60f
xdeval 0 eval 0 0 sg13_lv_nmos w=96u l=0.13u ng=240
cdeval eval 0 264f

* the word: even bits store 0 and odd bits 1 in the data cells, the mask cells alternate the other way
xs0 bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1 mbl1 mblb1 sl1 slb1
+ bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 wl ml eval vddc vssa_cells 0 tcam_slice4
xs1 bl4 blb4 mbl4 mblb4 sl4 slb4 bl5 blb5 mbl5 mblb5 sl5 slb5
+ bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7 wl ml eval vddc vssa_cells 0 tcam_slice4
xs2 bl8 blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9
+ bl10 blb10 mbl10 mblb10 sl10 slb10 bl11 blb11 mbl11 mblb11 sl11 slb11 wl ml eval vddc vssa_cells 0 tcam_slice4
xs3 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13 slb13
+ bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 wl ml eval vddc vssa_cells 0 tcam_slice4
xst ml pre_b lat so match vddp vdds 0 ml_stage
xload nload match vdd 0 sg13g2_inv_1
.include spice/ml_stage.spice
.include spice/tcam_slice4.spice

.ic v(xs0.xc0_d)={flip*vdd} v(xs0.xc0_db)={(1-flip)*vdd} v(xs0.xc0_c)={(1-flip)*vdd} v(xs0.xc0_cb)={flip*vdd}
.ic v(xs0.xc1_d)={(1-flip)*vdd} v(xs0.xc1_db)={flip*vdd} v(xs0.xc1_c)={flip*vdd} v(xs0.xc1_cb)={(1-flip)*vdd}
.ic v(xs0.xc2_d)={flip*vdd} v(xs0.xc2_db)={(1-flip)*vdd} v(xs0.xc2_c)={(1-flip)*vdd} v(xs0.xc2_cb)={flip*vdd}
.ic v(xs0.xc3_d)={(1-flip)*vdd} v(xs0.xc3_db)={flip*vdd} v(xs0.xc3_c)={flip*vdd} v(xs0.xc3_cb)={(1-flip)*vdd}
.ic v(xs1.xc0_d)={flip*vdd} v(xs1.xc0_db)={(1-flip)*vdd} v(xs1.xc0_c)={(1-flip)*vdd} v(xs1.xc0_cb)={flip*vdd}
.ic v(xs1.xc1_d)={(1-flip)*vdd} v(xs1.xc1_db)={flip*vdd} v(xs1.xc1_c)={flip*vdd} v(xs1.xc1_cb)={(1-flip)*vdd}
.ic v(xs1.xc2_d)={flip*vdd} v(xs1.xc2_db)={(1-flip)*vdd} v(xs1.xc2_c)={(1-flip)*vdd} v(xs1.xc2_cb)={flip*vdd}
.ic v(xs1.xc3_d)={(1-flip)*vdd} v(xs1.xc3_db)={flip*vdd} v(xs1.xc3_c)={flip*vdd} v(xs1.xc3_cb)={(1-flip)*vdd}
.ic v(xs2.xc0_d)={flip*vdd} v(xs2.xc0_db)={(1-flip)*vdd} v(xs2.xc0_c)={(1-flip)*vdd} v(xs2.xc0_cb)={flip*vdd}
.ic v(xs2.xc1_d)={(1-flip)*vdd} v(xs2.xc1_db)={flip*vdd} v(xs2.xc1_c)={flip*vdd} v(xs2.xc1_cb)={(1-flip)*vdd}
.ic v(xs2.xc2_d)={flip*vdd} v(xs2.xc2_db)={(1-flip)*vdd} v(xs2.xc2_c)={(1-flip)*vdd} v(xs2.xc2_cb)={flip*vdd}
.ic v(xs2.xc3_d)={(1-flip)*vdd} v(xs2.xc3_db)={flip*vdd} v(xs2.xc3_c)={flip*vdd} v(xs2.xc3_cb)={(1-flip)*vdd}
.ic v(xs3.xc0_d)={flip*vdd} v(xs3.xc0_db)={(1-flip)*vdd} v(xs3.xc0_c)={(1-flip)*vdd} v(xs3.xc0_cb)={flip*vdd}
.ic v(xs3.xc1_d)={(1-flip)*vdd} v(xs3.xc1_db)={flip*vdd} v(xs3.xc1_c)={flip*vdd} v(xs3.xc1_cb)={(1-flip)*vdd}
.ic v(xs3.xc2_d)={flip*vdd} v(xs3.xc2_db)={(1-flip)*vdd} v(xs3.xc2_c)={(1-flip)*vdd} v(xs3.xc2_cb)={flip*vdd}
.ic v(xs3.xc3_d)={(1-flip)*vdd} v(xs3.xc3_db)={flip*vdd} v(xs3.xc3_c)={flip*vdd} v(xs3.xc3_cb)={(1-flip)*vdd}

* skip the plain Newton operating point, which never converges with the held states
.option noopiter

.control
set num_threads=1
save v(vdd) v(vddp) v(vssa) v(stby_p) v(stby_a) v(wl) v(wlen) v(we) v(eval) v(lat) v(match)
+ i(vdd) i(vddc) i(vdds) i(vddf) i(vddsw) i(vsense_a)
+ v(xs0.xc0_d) v(xs0.xc0_db) v(xs0.xc0_c) v(xs0.xc0_cb) v(xs0.xc1_d) v(xs0.xc1_db) v(xs0.xc1_c) v(xs0.xc1_cb)
+ v(xs0.xc2_d) v(xs0.xc2_db) v(xs0.xc2_c) v(xs0.xc2_cb) v(xs0.xc3_d) v(xs0.xc3_db) v(xs0.xc3_c) v(xs0.xc3_cb)
+ v(xs1.xc0_d) v(xs1.xc0_db) v(xs1.xc0_c) v(xs1.xc0_cb) v(xs1.xc1_d) v(xs1.xc1_db) v(xs1.xc1_c) v(xs1.xc1_cb)
+ v(xs1.xc2_d) v(xs1.xc2_db) v(xs1.xc2_c) v(xs1.xc2_cb) v(xs1.xc3_d) v(xs1.xc3_db) v(xs1.xc3_c) v(xs1.xc3_cb)
+ v(xs2.xc0_d) v(xs2.xc0_db) v(xs2.xc0_c) v(xs2.xc0_cb) v(xs2.xc1_d) v(xs2.xc1_db) v(xs2.xc1_c) v(xs2.xc1_cb)
+ v(xs2.xc2_d) v(xs2.xc2_db) v(xs2.xc2_c) v(xs2.xc2_cb) v(xs2.xc3_d) v(xs2.xc3_db) v(xs2.xc3_c) v(xs2.xc3_cb)
+ v(xs3.xc0_d) v(xs3.xc0_db) v(xs3.xc0_c) v(xs3.xc0_cb) v(xs3.xc1_d) v(xs3.xc1_db) v(xs3.xc1_c) v(xs3.xc1_cb)
+ v(xs3.xc2_d) v(xs3.xc2_db) v(xs3.xc2_c) v(xs3.xc2_cb) v(xs3.xc3_d) v(xs3.xc3_db) v(xs3.xc3_c) v(xs3.xc3_cb)

let run = 1
while run le 2
  if run eq 2
    alterparam flip=1
    reset
  end
  tran 100p $&t_stop_run 0 $&tmax

  * quit at a transient that stopped early, so that no figure of it is read
  let t_reached = time[length(time)-1]
  if t_reached lt t_stop_run - 1p
    echo "transient stopped at $&t_reached s"
    quit 1
  end

  * report the cost of the transient
  rusage time tranpoints traniter
  let tran_points = length(time)
  echo "tran_points = $&tran_points"

  let vsup = v(vdd)[0]
  let flip_v = run - 1
  let vhalf = vsup/2
  let t_quiet = t_exit - 50n
  let t_slope = t_exit - 150n

  * VSSA asleep, and its slope over the last 100 ns weighed with 250 fF a word, as in the pattern bench
  meas tran vssa_sleep avg v(vssa) from=$&t_quiet to=$&t_exit
  meas tran vssa_early avg v(vssa) from=$&t_slope to=$&t_quiet
  let cdvdt = abs(vssa_sleep - vssa_early)/100n*250f/16*1e9

  * standby current a ternary bit: the word's own supplies over 16 bits, the switches over 256
  meas tran i_cells avg i(vddc) from=$&t_quiet to=$&t_exit
  meas tran i_stage avg i(vdds) from=$&t_quiet to=$&t_exit
  meas tran i_footer avg i(vddf) from=$&t_quiet to=$&t_exit
  meas tran i_switch avg i(vddsw) from=$&t_quiet to=$&t_exit
  meas tran i_vssa avg i(vsense_a) from=$&t_quiet to=$&t_exit
  let vssa_share = i_vssa/16*1e9
  let vddp_share = -i_switch/256*1e9
  let total = -(i_cells + i_stage + i_footer)/16*1e9 + vddp_share
  let vdd_share = total - vssa_share - vddp_share

  * largest excursion of the array controls above VSS from entry to the end
  let t_from = t_entry - 1n
  meas tran wl_max max v(wl) from=$&t_from to=$&t_reached
  meas tran wlen_max max v(wlen) from=$&t_from to=$&t_reached
  meas tran we_max max v(we) from=$&t_from to=$&t_reached
  meas tran eval_max max v(eval) from=$&t_from to=$&t_reached
  let glitch = wl_max
  if wlen_max gt glitch
    let glitch = wlen_max
  end
  if we_max gt glitch
    let glitch = we_max
  end
  if eval_max gt glitch
    let glitch = eval_max
  end

  * stored states after waking, against the pattern of this run
  let t_end = t_reached - 1n
  let bad = 0
  meas tran d_0 find v(xs0.xc0_d) at=$&t_end
  meas tran c_0 find v(xs0.xc0_c) at=$&t_end
  let bad = bad + ((d_0 gt vhalf) ne flip_v) + ((c_0 gt vhalf) eq flip_v)
  meas tran d_1 find v(xs0.xc1_d) at=$&t_end
  meas tran c_1 find v(xs0.xc1_c) at=$&t_end
  let bad = bad + ((d_1 gt vhalf) ne (1-flip_v)) + ((c_1 gt vhalf) eq (1-flip_v))
  meas tran d_2 find v(xs0.xc2_d) at=$&t_end
  meas tran c_2 find v(xs0.xc2_c) at=$&t_end
  let bad = bad + ((d_2 gt vhalf) ne flip_v) + ((c_2 gt vhalf) eq flip_v)
  meas tran d_3 find v(xs0.xc3_d) at=$&t_end
  meas tran c_3 find v(xs0.xc3_c) at=$&t_end
  let bad = bad + ((d_3 gt vhalf) ne (1-flip_v)) + ((c_3 gt vhalf) eq (1-flip_v))
  meas tran d_4 find v(xs1.xc0_d) at=$&t_end
  meas tran c_4 find v(xs1.xc0_c) at=$&t_end
  let bad = bad + ((d_4 gt vhalf) ne flip_v) + ((c_4 gt vhalf) eq flip_v)
  meas tran d_5 find v(xs1.xc1_d) at=$&t_end
  meas tran c_5 find v(xs1.xc1_c) at=$&t_end
  let bad = bad + ((d_5 gt vhalf) ne (1-flip_v)) + ((c_5 gt vhalf) eq (1-flip_v))
  meas tran d_6 find v(xs1.xc2_d) at=$&t_end
  meas tran c_6 find v(xs1.xc2_c) at=$&t_end
  let bad = bad + ((d_6 gt vhalf) ne flip_v) + ((c_6 gt vhalf) eq flip_v)
  meas tran d_7 find v(xs1.xc3_d) at=$&t_end
  meas tran c_7 find v(xs1.xc3_c) at=$&t_end
  let bad = bad + ((d_7 gt vhalf) ne (1-flip_v)) + ((c_7 gt vhalf) eq (1-flip_v))
  meas tran d_8 find v(xs2.xc0_d) at=$&t_end
  meas tran c_8 find v(xs2.xc0_c) at=$&t_end
  let bad = bad + ((d_8 gt vhalf) ne flip_v) + ((c_8 gt vhalf) eq flip_v)
  meas tran d_9 find v(xs2.xc1_d) at=$&t_end
  meas tran c_9 find v(xs2.xc1_c) at=$&t_end
  let bad = bad + ((d_9 gt vhalf) ne (1-flip_v)) + ((c_9 gt vhalf) eq (1-flip_v))
  meas tran d_10 find v(xs2.xc2_d) at=$&t_end
  meas tran c_10 find v(xs2.xc2_c) at=$&t_end
  let bad = bad + ((d_10 gt vhalf) ne flip_v) + ((c_10 gt vhalf) eq flip_v)
  meas tran d_11 find v(xs2.xc3_d) at=$&t_end
  meas tran c_11 find v(xs2.xc3_c) at=$&t_end
  let bad = bad + ((d_11 gt vhalf) ne (1-flip_v)) + ((c_11 gt vhalf) eq (1-flip_v))
  meas tran d_12 find v(xs3.xc0_d) at=$&t_end
  meas tran c_12 find v(xs3.xc0_c) at=$&t_end
  let bad = bad + ((d_12 gt vhalf) ne flip_v) + ((c_12 gt vhalf) eq flip_v)
  meas tran d_13 find v(xs3.xc1_d) at=$&t_end
  meas tran c_13 find v(xs3.xc1_c) at=$&t_end
  let bad = bad + ((d_13 gt vhalf) ne (1-flip_v)) + ((c_13 gt vhalf) eq (1-flip_v))
  meas tran d_14 find v(xs3.xc2_d) at=$&t_end
  meas tran c_14 find v(xs3.xc2_c) at=$&t_end
  let bad = bad + ((d_14 gt vhalf) ne flip_v) + ((c_14 gt vhalf) eq flip_v)
  meas tran d_15 find v(xs3.xc3_d) at=$&t_end
  meas tran c_15 find v(xs3.xc3_c) at=$&t_end
  let bad = bad + ((d_15 gt vhalf) ne (1-flip_v)) + ((c_15 gt vhalf) eq (1-flip_v))

  * a run whose VSSA still moves reports nothing
  if cdvdt gt 0.1
    echo "VSSA still moving: C dV/dt = $&cdvdt nA a bit at the end of standby"
    quit 1
  end

  * keep this run's figures past the next transient
  if run eq 1
    set vssa_1 = "$&vssa_sleep"
    set cdvdt_1 = "$&cdvdt"
    set total_1 = "$&total"
    set vdd_share_1 = "$&vdd_share"
    set vddp_share_1 = "$&vddp_share"
    set vssa_share_1 = "$&vssa_share"
    set glitch_1 = "$&glitch"
    set bad_1 = "$&bad"
  else
    set vssa_2 = "$&vssa_sleep"
    set cdvdt_2 = "$&cdvdt"
    set total_2 = "$&total"
    set vdd_share_2 = "$&vdd_share"
    set vddp_share_2 = "$&vddp_share"
    set vssa_share_2 = "$&vssa_share"
    set glitch_2 = "$&glitch"
    set bad_2 = "$&bad"
  end
  let run = run + 1
end

* report the worse of the two stored patterns
let vssa_low_v = ($vssa_1 + $vssa_2 - abs($vssa_1 - $vssa_2))/2
let vssa_high_v = ($vssa_1 + $vssa_2 + abs($vssa_1 - $vssa_2))/2
let vssa_headroom_v = vsup - vssa_high_v
let vssa_cdvdt_na = ($cdvdt_1 + $cdvdt_2 + abs($cdvdt_1 - $cdvdt_2))/2
let standby_na_per_bit = ($total_1 + $total_2 + abs($total_1 - $total_2))/2
let vdd_share_na = ($vdd_share_1 + $vdd_share_2 + abs($vdd_share_1 - $vdd_share_2))/2
let vddp_share_na = ($vddp_share_1 + $vddp_share_2 + abs($vddp_share_1 - $vddp_share_2))/2
let vssa_share_na = ($vssa_share_1 + $vssa_share_2 + abs($vssa_share_1 - $vssa_share_2))/2
let glitch_mv = 1000*($glitch_1 + $glitch_2 + abs($glitch_1 - $glitch_2))/2
let state_errors = $bad_1 + $bad_2
echo "vssa_low_v = $&vssa_low_v"
echo "vssa_high_v = $&vssa_high_v"
echo "vssa_headroom_v = $&vssa_headroom_v"
echo "vssa_cdvdt_na = $&vssa_cdvdt_na"
echo "standby_na_per_bit = $&standby_na_per_bit"
echo "vdd_share_na = $&vdd_share_na"
echo "vddp_share_na = $&vddp_share_na"
echo "vssa_share_na = $&vssa_share_na"
echo "glitch_mv = $&glitch_mv"
echo "state_errors = $&state_errors"
.endc

.end
