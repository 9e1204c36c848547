ml_hold: matching word against leakage for 5 ns

vdd vdd 0 {vdd}

* hold the idle bit lines high from their own source: ngspice renames a node name
* that equals a .param (vdd) from position 100 of an X line on
vbl bl_hi 0 {vdd}

* drive the phases, WRITE idle high
vsearch search_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd})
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

* drive the search lines
vkey0 key0_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey0 key0_src key0 500
xsl0 key0 sl0 slb0 vddp 0 sl_driver
vkey1 key1_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey1 key1_src key1 500
xsl1 key1 sl1 slb1 vddp 0 sl_driver
vkey2 key2_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey2 key2_src key2 500
xsl2 key2 sl2 slb2 vddp 0 sl_driver
vkey3 key3_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey3 key3_src key3 500
xsl3 key3 sl3 slb3 vddp 0 sl_driver
vkey4 key4_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey4 key4_src key4 500
xsl4 key4 sl4 slb4 vddp 0 sl_driver
vkey5 key5_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey5 key5_src key5 500
xsl5 key5 sl5 slb5 vddp 0 sl_driver
vkey6 key6_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey6 key6_src key6 500
xsl6 key6 sl6 slb6 vddp 0 sl_driver
vkey7 key7_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey7 key7_src key7 500
xsl7 key7 sl7 slb7 vddp 0 sl_driver
vkey8 key8_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey8 key8_src key8 500
xsl8 key8 sl8 slb8 vddp 0 sl_driver
vkey9 key9_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey9 key9_src key9 500
xsl9 key9 sl9 slb9 vddp 0 sl_driver
vkey10 key10_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey10 key10_src key10 500
xsl10 key10 sl10 slb10 vddp 0 sl_driver
vkey11 key11_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey11 key11_src key11 500
xsl11 key11 sl11 slb11 vddp 0 sl_driver
vkey12 key12_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey12 key12_src key12 500
xsl12 key12 sl12 slb12 vddp 0 sl_driver
vkey13 key13_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey13 key13_src key13 500
xsl13 key13 sl13 slb13 vddp 0 sl_driver
vkey14 key14_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey14 key14_src key14 500
xsl14 key14 sl14 slb14 vddp 0 sl_driver
vkey15 key15_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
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

* load EVAL with 240 foot gates, 85 um of wire a row and 40 um of feed
xdeval 0 eval 0 0 sg13_lv_nmos w=96.0u l=0.13u ng=240
cdeval eval 0 263f
cspine_eval eval 0 1f

* load PRE_B and LAT with the gates of the other rows and 5 um of spine a row
xdpre vdd pre_b vdd vdd sg13_lv_pmos w=15.0u l=0.13u ng=15
cdpre pre_b 0 16f
xdlatn 0 lat 0 0 sg13_lv_nmos w=6.75u l=0.13u ng=15
xdlatp vdd lat vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=15
cdlat lat 0 16f

* place the word
xw 0 eval pre_b lat ml so match vdd vddp vssa 0 bl_hi bl_hi bl_hi bl_hi sl0 slb0 bl_hi bl_hi bl_hi bl_hi sl1
+ slb1 bl_hi bl_hi bl_hi bl_hi sl2 slb2 bl_hi bl_hi bl_hi bl_hi sl3 slb3 bl_hi bl_hi bl_hi bl_hi sl4
+ slb4 bl_hi bl_hi bl_hi bl_hi sl5 slb5 bl_hi bl_hi bl_hi bl_hi sl6 slb6 bl_hi bl_hi bl_hi bl_hi sl7
+ slb7 bl_hi bl_hi bl_hi bl_hi sl8 slb8 bl_hi bl_hi bl_hi bl_hi sl9 slb9 bl_hi bl_hi bl_hi bl_hi
+ sl10 slb10 bl_hi bl_hi bl_hi bl_hi sl11 slb11 bl_hi bl_hi bl_hi bl_hi sl12 slb12 bl_hi bl_hi bl_hi
+ bl_hi sl13 slb13 bl_hi bl_hi bl_hi bl_hi sl14 slb14 bl_hi bl_hi bl_hi bl_hi sl15 slb15 tcam_word

* load the match output with one inverter
xload nload match vdd 0 sg13g2_inv_1
.include spice/tcam_word.spice
.include spice/ml_stage.spice
.include spice/tcam_slice4.spice

* force ML for the DC sweep of the word's own sense inverter
* 1 Tohm from a source at VDD leaves ML to the keeper and the stacks during the transient,
* and alter drops it to 1 mohm before the sweep. The sweep then sees the same devices and mismatch.
vforce force 0 {vdd}
rforce force ml 1e12

* store all ones and search for all ones, every bit compared
* Each matching bit leaks through one path whose search-line device is off under the
* full ML voltage and one whose data device is off, whatever it stores. All ones and all
* zeros gave the same ML at ff_hot. A masked bit would add a second off device in series.
.ic v(xw.xs0.xc0_d)={vdd} v(xw.xs0.xc0_db)=0 v(xw.xs0.xc0_c)={vdd} v(xw.xs0.xc0_cb)=0
.ic v(xw.xs0.xc1_d)={vdd} v(xw.xs0.xc1_db)=0 v(xw.xs0.xc1_c)={vdd} v(xw.xs0.xc1_cb)=0
.ic v(xw.xs0.xc2_d)={vdd} v(xw.xs0.xc2_db)=0 v(xw.xs0.xc2_c)={vdd} v(xw.xs0.xc2_cb)=0
.ic v(xw.xs0.xc3_d)={vdd} v(xw.xs0.xc3_db)=0 v(xw.xs0.xc3_c)={vdd} v(xw.xs0.xc3_cb)=0
.ic v(xw.xs1.xc0_d)={vdd} v(xw.xs1.xc0_db)=0 v(xw.xs1.xc0_c)={vdd} v(xw.xs1.xc0_cb)=0
.ic v(xw.xs1.xc1_d)={vdd} v(xw.xs1.xc1_db)=0 v(xw.xs1.xc1_c)={vdd} v(xw.xs1.xc1_cb)=0
.ic v(xw.xs1.xc2_d)={vdd} v(xw.xs1.xc2_db)=0 v(xw.xs1.xc2_c)={vdd} v(xw.xs1.xc2_cb)=0
.ic v(xw.xs1.xc3_d)={vdd} v(xw.xs1.xc3_db)=0 v(xw.xs1.xc3_c)={vdd} v(xw.xs1.xc3_cb)=0
.ic v(xw.xs2.xc0_d)={vdd} v(xw.xs2.xc0_db)=0 v(xw.xs2.xc0_c)={vdd} v(xw.xs2.xc0_cb)=0
.ic v(xw.xs2.xc1_d)={vdd} v(xw.xs2.xc1_db)=0 v(xw.xs2.xc1_c)={vdd} v(xw.xs2.xc1_cb)=0
.ic v(xw.xs2.xc2_d)={vdd} v(xw.xs2.xc2_db)=0 v(xw.xs2.xc2_c)={vdd} v(xw.xs2.xc2_cb)=0
.ic v(xw.xs2.xc3_d)={vdd} v(xw.xs2.xc3_db)=0 v(xw.xs2.xc3_c)={vdd} v(xw.xs2.xc3_cb)=0
.ic v(xw.xs3.xc0_d)={vdd} v(xw.xs3.xc0_db)=0 v(xw.xs3.xc0_c)={vdd} v(xw.xs3.xc0_cb)=0
.ic v(xw.xs3.xc1_d)={vdd} v(xw.xs3.xc1_db)=0 v(xw.xs3.xc1_c)={vdd} v(xw.xs3.xc1_cb)=0
.ic v(xw.xs3.xc2_d)={vdd} v(xw.xs3.xc2_db)=0 v(xw.xs3.xc2_c)={vdd} v(xw.xs3.xc2_cb)=0
.ic v(xw.xs3.xc3_d)={vdd} v(xw.xs3.xc3_db)=0 v(xw.xs3.xc3_c)={vdd} v(xw.xs3.xc3_cb)=0

* skip the plain Newton operating point
* With the stored states held by .ic it never converges and costs CPU-seconds before gmin stepping takes over.
.option noopiter

.control
set num_threads=1
save v(vdd) v(eval) v(pre_b) v(ml) v(so) v(match) v(xw.xs0.xc0_d) v(xw.xs0.xc0_db) v(xw.xs0.xc0_c)
+ v(xw.xs0.xc0_cb) v(xw.xs0.xc1_d) v(xw.xs0.xc1_db) v(xw.xs0.xc1_c) v(xw.xs0.xc1_cb) v(xw.xs0.xc2_d)
+ v(xw.xs0.xc2_db) v(xw.xs0.xc2_c) v(xw.xs0.xc2_cb) v(xw.xs0.xc3_d) v(xw.xs0.xc3_db) v(xw.xs0.xc3_c)
+ v(xw.xs0.xc3_cb) v(xw.xs1.xc0_d) v(xw.xs1.xc0_db) v(xw.xs1.xc0_c) v(xw.xs1.xc0_cb) v(xw.xs1.xc1_d)
+ v(xw.xs1.xc1_db) v(xw.xs1.xc1_c) v(xw.xs1.xc1_cb) v(xw.xs1.xc2_d) v(xw.xs1.xc2_db) v(xw.xs1.xc2_c)
+ v(xw.xs1.xc2_cb) v(xw.xs1.xc3_d) v(xw.xs1.xc3_db) v(xw.xs1.xc3_c) v(xw.xs1.xc3_cb) v(xw.xs2.xc0_d)
+ v(xw.xs2.xc0_db) v(xw.xs2.xc0_c) v(xw.xs2.xc0_cb) v(xw.xs2.xc1_d) v(xw.xs2.xc1_db) v(xw.xs2.xc1_c)
+ v(xw.xs2.xc1_cb) v(xw.xs2.xc2_d) v(xw.xs2.xc2_db) v(xw.xs2.xc2_c) v(xw.xs2.xc2_cb) v(xw.xs2.xc3_d)
+ v(xw.xs2.xc3_db) v(xw.xs2.xc3_c) v(xw.xs2.xc3_cb) v(xw.xs3.xc0_d) v(xw.xs3.xc0_db) v(xw.xs3.xc0_c)
+ v(xw.xs3.xc0_cb) v(xw.xs3.xc1_d) v(xw.xs3.xc1_db) v(xw.xs3.xc1_c) v(xw.xs3.xc1_cb) v(xw.xs3.xc2_d)
+ v(xw.xs3.xc2_db) v(xw.xs3.xc2_c) v(xw.xs3.xc2_cb) v(xw.xs3.xc3_d) v(xw.xs3.xc3_db) v(xw.xs3.xc3_c)
+ v(xw.xs3.xc3_cb)
tran 100p 13n 0 100p

* report the cost of the transient
rusage time tranpoints traniter
let tran_points = length(time)
echo "tran_points = $&tran_points"

let vhalf = v(vdd)[0]/2

* sample ML 5 ns after EVAL rises
meas tran t_eval when v(eval)=$&vhalf rise=1
let t_end = t_eval + 5n
meas tran ml_end_v find v(ml) at=$&t_end
meas tran match_end find v(match) at=$&t_end
let match_errors = match_end lt vhalf

* check the stored states over the whole run
let bad = 0
let bad = bad + vecmax((v(xw.xs0.xc0_d) lt vhalf) + (v(xw.xs0.xc0_db) gt vhalf) + (v(xw.xs0.xc0_c) lt vhalf) + (v(xw.xs0.xc0_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs0.xc1_d) lt vhalf) + (v(xw.xs0.xc1_db) gt vhalf) + (v(xw.xs0.xc1_c) lt vhalf) + (v(xw.xs0.xc1_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs0.xc2_d) lt vhalf) + (v(xw.xs0.xc2_db) gt vhalf) + (v(xw.xs0.xc2_c) lt vhalf) + (v(xw.xs0.xc2_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs0.xc3_d) lt vhalf) + (v(xw.xs0.xc3_db) gt vhalf) + (v(xw.xs0.xc3_c) lt vhalf) + (v(xw.xs0.xc3_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs1.xc0_d) lt vhalf) + (v(xw.xs1.xc0_db) gt vhalf) + (v(xw.xs1.xc0_c) lt vhalf) + (v(xw.xs1.xc0_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs1.xc1_d) lt vhalf) + (v(xw.xs1.xc1_db) gt vhalf) + (v(xw.xs1.xc1_c) lt vhalf) + (v(xw.xs1.xc1_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs1.xc2_d) lt vhalf) + (v(xw.xs1.xc2_db) gt vhalf) + (v(xw.xs1.xc2_c) lt vhalf) + (v(xw.xs1.xc2_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs1.xc3_d) lt vhalf) + (v(xw.xs1.xc3_db) gt vhalf) + (v(xw.xs1.xc3_c) lt vhalf) + (v(xw.xs1.xc3_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs2.xc0_d) lt vhalf) + (v(xw.xs2.xc0_db) gt vhalf) + (v(xw.xs2.xc0_c) lt vhalf) + (v(xw.xs2.xc0_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs2.xc1_d) lt vhalf) + (v(xw.xs2.xc1_db) gt vhalf) + (v(xw.xs2.xc1_c) lt vhalf) + (v(xw.xs2.xc1_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs2.xc2_d) lt vhalf) + (v(xw.xs2.xc2_db) gt vhalf) + (v(xw.xs2.xc2_c) lt vhalf) + (v(xw.xs2.xc2_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs2.xc3_d) lt vhalf) + (v(xw.xs2.xc3_db) gt vhalf) + (v(xw.xs2.xc3_c) lt vhalf) + (v(xw.xs2.xc3_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs3.xc0_d) lt vhalf) + (v(xw.xs3.xc0_db) gt vhalf) + (v(xw.xs3.xc0_c) lt vhalf) + (v(xw.xs3.xc0_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs3.xc1_d) lt vhalf) + (v(xw.xs3.xc1_db) gt vhalf) + (v(xw.xs3.xc1_c) lt vhalf) + (v(xw.xs3.xc1_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs3.xc2_d) lt vhalf) + (v(xw.xs3.xc2_db) gt vhalf) + (v(xw.xs3.xc2_c) lt vhalf) + (v(xw.xs3.xc2_cb) gt vhalf))
let bad = bad + vecmax((v(xw.xs3.xc3_d) lt vhalf) + (v(xw.xs3.xc3_db) gt vhalf) + (v(xw.xs3.xc3_c) lt vhalf) + (v(xw.xs3.xc3_cb) gt vhalf))
let stored_errors = bad

* keep the transient results across the sweeps
set ml_end_text = "$&ml_end_v"
set match_errors_text = "$&match_errors"
set stored_errors_text = "$&stored_errors"
set vhalf_text = "$&vhalf"
let sweep_top = v(vdd)[0]

* sweep ML of the word's own sense inverter, 10 mV steps then 0.5 mV around the trip
save v(vdd) v(ml) v(so)
alter rforce = 1e-3
dc vforce 0 $&sweep_top 0.01
meas dc trip_coarse_v find v(ml) when v(so)=$vhalf_text fall=1
let fine_low = trip_coarse_v - 0.015
let fine_high = trip_coarse_v + 0.015
dc vforce $&fine_low $&fine_high 0.0005
meas dc trip_v find v(ml) when v(so)=$vhalf_text fall=1
rusage time totiter

* report
let margin_mv = 1000*($ml_end_text - trip_v)
echo "margin_mv = $&margin_mv"
echo "trip_v = $&trip_v"
echo "ml_end_v = $ml_end_text"
echo "match_errors = $match_errors_text"
echo "stored_errors = $stored_errors_text"
.endc

.end
