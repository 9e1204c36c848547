ml_delay: single-bit mismatch, EVAL to SO

vdd vdd 0 {vdd}

* hold the idle bit lines high from their own source: ngspice renames a node name
* that equals a .param (vdd) from position 100 of an X line on
vbl bl_hi 0 {vdd}

* drive the phases, WRITE idle high
vsearch search_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 16n 0 16.1n {vdd})
rsearch search_src search 500
rwrite vdd write 500
xphase search write pre_b eval lat blpre_b we wlen vdd 0 phase_driver

* drive the search lines
vkey0 key0_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey0 key0_src key0 500
xsl0 key0 sl0 slb0 vdd 0 sl_driver
vkey1 key1_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey1 key1_src key1 500
xsl1 key1 sl1 slb1 vdd 0 sl_driver
vkey2 key2_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey2 key2_src key2 500
xsl2 key2 sl2 slb2 vdd 0 sl_driver
vkey3 key3_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey3 key3_src key3 500
xsl3 key3 sl3 slb3 vdd 0 sl_driver
vkey4 key4_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey4 key4_src key4 500
xsl4 key4 sl4 slb4 vdd 0 sl_driver
vkey5 key5_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey5 key5_src key5 500
xsl5 key5 sl5 slb5 vdd 0 sl_driver
vkey6 key6_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey6 key6_src key6 500
xsl6 key6 sl6 slb6 vdd 0 sl_driver
vkey7 key7_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey7 key7_src key7 500
xsl7 key7 sl7 slb7 vdd 0 sl_driver
vkey8 key8_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey8 key8_src key8 500
xsl8 key8 sl8 slb8 vdd 0 sl_driver
vkey9 key9_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey9 key9_src key9 500
xsl9 key9 sl9 slb9 vdd 0 sl_driver
vkey10 key10_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey10 key10_src key10 500
xsl10 key10 sl10 slb10 vdd 0 sl_driver
vkey11 key11_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey11 key11_src key11 500
xsl11 key11 sl11 slb11 vdd 0 sl_driver
vkey12 key12_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey12 key12_src key12 500
xsl12 key12 sl12 slb12 vdd 0 sl_driver
vkey13 key13_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rkey13 key13_src key13 500
xsl13 key13 sl13 slb13 vdd 0 sl_driver
vkey14 key14_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
rkey14 key14_src key14 500
xsl14 key14 sl14 slb14 vdd 0 sl_driver
vkey15 key15_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0 13.5n 0 13.6n {vdd})
rkey15 key15_src key15 500
xsl15 key15 sl15 slb15 vdd 0 sl_driver

* load each search line with the other 14 rows, a compare gate and 5 um of wire each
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

* load EVAL with 224 foot gates, 85 um of wire a row and 40 um of feed
xdeval 0 eval 0 0 sg13_lv_nmos w=89.6u l=0.13u ng=224
cdeval eval 0 246f
cspine_eval eval 0 2f

* load PRE_B and LAT with the gates of the other rows and 5 um of spine a row
xdpre vdd pre_b vdd vdd sg13_lv_pmos w=14.0u l=0.13u ng=14
cdpre pre_b 0 16f
xdlatn 0 lat 0 0 sg13_lv_nmos w=6.30u l=0.13u ng=14
xdlatp vdd lat vdd vdd sg13_lv_pmos w=6.30u l=0.13u ng=14
cdlat lat 0 16f

* place two words that differ only in bit 15 (1 in word a, 0 in word b)
* Search 1 (key bit 15 = 0) misses on word a and search 2 (key bit 15 = 1) on word b,
* so one run measures both polarities with the array loads of 16 rows.
xa 0 eval pre_b lat ml_a so_a match_a vdd 0 bl_hi bl_hi bl_hi bl_hi sl0 slb0 bl_hi bl_hi bl_hi bl_hi
+ sl1 slb1 bl_hi bl_hi bl_hi bl_hi sl2 slb2 bl_hi bl_hi bl_hi bl_hi sl3 slb3 bl_hi bl_hi bl_hi bl_hi
+ sl4 slb4 bl_hi bl_hi bl_hi bl_hi sl5 slb5 bl_hi bl_hi bl_hi bl_hi sl6 slb6 bl_hi bl_hi bl_hi bl_hi
+ sl7 slb7 bl_hi bl_hi bl_hi bl_hi sl8 slb8 bl_hi bl_hi bl_hi bl_hi sl9 slb9 bl_hi bl_hi bl_hi bl_hi
+ sl10 slb10 bl_hi bl_hi bl_hi bl_hi sl11 slb11 bl_hi bl_hi bl_hi bl_hi sl12 slb12 bl_hi bl_hi bl_hi
+ bl_hi sl13 slb13 bl_hi bl_hi bl_hi bl_hi sl14 slb14 bl_hi bl_hi bl_hi bl_hi sl15 slb15 tcam_word
xb 0 eval pre_b lat ml_b so_b match_b vdd 0 bl_hi bl_hi bl_hi bl_hi sl0 slb0 bl_hi bl_hi bl_hi bl_hi
+ sl1 slb1 bl_hi bl_hi bl_hi bl_hi sl2 slb2 bl_hi bl_hi bl_hi bl_hi sl3 slb3 bl_hi bl_hi bl_hi bl_hi
+ sl4 slb4 bl_hi bl_hi bl_hi bl_hi sl5 slb5 bl_hi bl_hi bl_hi bl_hi sl6 slb6 bl_hi bl_hi bl_hi bl_hi
+ sl7 slb7 bl_hi bl_hi bl_hi bl_hi sl8 slb8 bl_hi bl_hi bl_hi bl_hi sl9 slb9 bl_hi bl_hi bl_hi bl_hi
+ sl10 slb10 bl_hi bl_hi bl_hi bl_hi sl11 slb11 bl_hi bl_hi bl_hi bl_hi sl12 slb12 bl_hi bl_hi bl_hi
+ bl_hi sl13 slb13 bl_hi bl_hi bl_hi bl_hi sl14 slb14 bl_hi bl_hi bl_hi bl_hi sl15 slb15 tcam_word

* load each match output with one inverter
xloada nload_a match_a vdd 0 sg13g2_inv_1
xloadb nload_b match_b vdd 0 sg13g2_inv_1
.include spice/tcam_word.spice
.include spice/ml_stage.spice
.include spice/tcam_slice4.spice

* store the words, every bit compared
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
.ic v(xa.xs3.xc3_d)={vdd} v(xa.xs3.xc3_db)=0 v(xa.xs3.xc3_c)={vdd} v(xa.xs3.xc3_cb)=0
.ic v(xb.xs0.xc0_d)=0 v(xb.xs0.xc0_db)={vdd} v(xb.xs0.xc0_c)={vdd} v(xb.xs0.xc0_cb)=0
.ic v(xb.xs0.xc1_d)={vdd} v(xb.xs0.xc1_db)=0 v(xb.xs0.xc1_c)={vdd} v(xb.xs0.xc1_cb)=0
.ic v(xb.xs0.xc2_d)=0 v(xb.xs0.xc2_db)={vdd} v(xb.xs0.xc2_c)={vdd} v(xb.xs0.xc2_cb)=0
.ic v(xb.xs0.xc3_d)={vdd} v(xb.xs0.xc3_db)=0 v(xb.xs0.xc3_c)={vdd} v(xb.xs0.xc3_cb)=0
.ic v(xb.xs1.xc0_d)=0 v(xb.xs1.xc0_db)={vdd} v(xb.xs1.xc0_c)={vdd} v(xb.xs1.xc0_cb)=0
.ic v(xb.xs1.xc1_d)={vdd} v(xb.xs1.xc1_db)=0 v(xb.xs1.xc1_c)={vdd} v(xb.xs1.xc1_cb)=0
.ic v(xb.xs1.xc2_d)=0 v(xb.xs1.xc2_db)={vdd} v(xb.xs1.xc2_c)={vdd} v(xb.xs1.xc2_cb)=0
.ic v(xb.xs1.xc3_d)={vdd} v(xb.xs1.xc3_db)=0 v(xb.xs1.xc3_c)={vdd} v(xb.xs1.xc3_cb)=0
.ic v(xb.xs2.xc0_d)=0 v(xb.xs2.xc0_db)={vdd} v(xb.xs2.xc0_c)={vdd} v(xb.xs2.xc0_cb)=0
.ic v(xb.xs2.xc1_d)={vdd} v(xb.xs2.xc1_db)=0 v(xb.xs2.xc1_c)={vdd} v(xb.xs2.xc1_cb)=0
.ic v(xb.xs2.xc2_d)=0 v(xb.xs2.xc2_db)={vdd} v(xb.xs2.xc2_c)={vdd} v(xb.xs2.xc2_cb)=0
.ic v(xb.xs2.xc3_d)={vdd} v(xb.xs2.xc3_db)=0 v(xb.xs2.xc3_c)={vdd} v(xb.xs2.xc3_cb)=0
.ic v(xb.xs3.xc0_d)=0 v(xb.xs3.xc0_db)={vdd} v(xb.xs3.xc0_c)={vdd} v(xb.xs3.xc0_cb)=0
.ic v(xb.xs3.xc1_d)={vdd} v(xb.xs3.xc1_db)=0 v(xb.xs3.xc1_c)={vdd} v(xb.xs3.xc1_cb)=0
.ic v(xb.xs3.xc2_d)=0 v(xb.xs3.xc2_db)={vdd} v(xb.xs3.xc2_c)={vdd} v(xb.xs3.xc2_cb)=0
.ic v(xb.xs3.xc3_d)=0 v(xb.xs3.xc3_db)={vdd} v(xb.xs3.xc3_c)={vdd} v(xb.xs3.xc3_cb)=0

* skip the plain Newton operating point
* With the stored states held by .ic it never converges and costs about 4 CPU-seconds before gmin stepping takes over.
.option noopiter

.control
set num_threads=1
save v(vdd) v(eval) v(pre_b) v(lat) v(ml_a) v(ml_b) v(so_a) v(so_b) v(match_a) v(match_b)
+ v(xa.xs0.xc0_d) v(xa.xs0.xc0_db) v(xa.xs0.xc0_c) v(xa.xs0.xc0_cb) v(xa.xs0.xc1_d) v(xa.xs0.xc1_db)
+ v(xa.xs0.xc1_c) v(xa.xs0.xc1_cb) v(xa.xs0.xc2_d) v(xa.xs0.xc2_db) v(xa.xs0.xc2_c) v(xa.xs0.xc2_cb)
+ v(xa.xs0.xc3_d) v(xa.xs0.xc3_db) v(xa.xs0.xc3_c) v(xa.xs0.xc3_cb) v(xa.xs1.xc0_d) v(xa.xs1.xc0_db)
+ v(xa.xs1.xc0_c) v(xa.xs1.xc0_cb) v(xa.xs1.xc1_d) v(xa.xs1.xc1_db) v(xa.xs1.xc1_c) v(xa.xs1.xc1_cb)
+ v(xa.xs1.xc2_d) v(xa.xs1.xc2_db) v(xa.xs1.xc2_c) v(xa.xs1.xc2_cb) v(xa.xs1.xc3_d) v(xa.xs1.xc3_db)
+ v(xa.xs1.xc3_c) v(xa.xs1.xc3_cb) v(xa.xs2.xc0_d) v(xa.xs2.xc0_db) v(xa.xs2.xc0_c) v(xa.xs2.xc0_cb)
+ v(xa.xs2.xc1_d) v(xa.xs2.xc1_db) v(xa.xs2.xc1_c) v(xa.xs2.xc1_cb) v(xa.xs2.xc2_d) v(xa.xs2.xc2_db)
+ v(xa.xs2.xc2_c) v(xa.xs2.xc2_cb) v(xa.xs2.xc3_d) v(xa.xs2.xc3_db) v(xa.xs2.xc3_c) v(xa.xs2.xc3_cb)
+ v(xa.xs3.xc0_d) v(xa.xs3.xc0_db) v(xa.xs3.xc0_c) v(xa.xs3.xc0_cb) v(xa.xs3.xc1_d) v(xa.xs3.xc1_db)
+ v(xa.xs3.xc1_c) v(xa.xs3.xc1_cb) v(xa.xs3.xc2_d) v(xa.xs3.xc2_db) v(xa.xs3.xc2_c) v(xa.xs3.xc2_cb)
+ v(xa.xs3.xc3_d) v(xa.xs3.xc3_db) v(xa.xs3.xc3_c) v(xa.xs3.xc3_cb) v(xb.xs0.xc0_d) v(xb.xs0.xc0_db)
+ v(xb.xs0.xc0_c) v(xb.xs0.xc0_cb) v(xb.xs0.xc1_d) v(xb.xs0.xc1_db) v(xb.xs0.xc1_c) v(xb.xs0.xc1_cb)
+ v(xb.xs0.xc2_d) v(xb.xs0.xc2_db) v(xb.xs0.xc2_c) v(xb.xs0.xc2_cb) v(xb.xs0.xc3_d) v(xb.xs0.xc3_db)
+ v(xb.xs0.xc3_c) v(xb.xs0.xc3_cb) v(xb.xs1.xc0_d) v(xb.xs1.xc0_db) v(xb.xs1.xc0_c) v(xb.xs1.xc0_cb)
+ v(xb.xs1.xc1_d) v(xb.xs1.xc1_db) v(xb.xs1.xc1_c) v(xb.xs1.xc1_cb) v(xb.xs1.xc2_d) v(xb.xs1.xc2_db)
+ v(xb.xs1.xc2_c) v(xb.xs1.xc2_cb) v(xb.xs1.xc3_d) v(xb.xs1.xc3_db) v(xb.xs1.xc3_c) v(xb.xs1.xc3_cb)
+ v(xb.xs2.xc0_d) v(xb.xs2.xc0_db) v(xb.xs2.xc0_c) v(xb.xs2.xc0_cb) v(xb.xs2.xc1_d) v(xb.xs2.xc1_db)
+ v(xb.xs2.xc1_c) v(xb.xs2.xc1_cb) v(xb.xs2.xc2_d) v(xb.xs2.xc2_db) v(xb.xs2.xc2_c) v(xb.xs2.xc2_cb)
+ v(xb.xs2.xc3_d) v(xb.xs2.xc3_db) v(xb.xs2.xc3_c) v(xb.xs2.xc3_cb) v(xb.xs3.xc0_d) v(xb.xs3.xc0_db)
+ v(xb.xs3.xc0_c) v(xb.xs3.xc0_cb) v(xb.xs3.xc1_d) v(xb.xs3.xc1_db) v(xb.xs3.xc1_c) v(xb.xs3.xc1_cb)
+ v(xb.xs3.xc2_d) v(xb.xs3.xc2_db) v(xb.xs3.xc2_c) v(xb.xs3.xc2_cb) v(xb.xs3.xc3_d) v(xb.xs3.xc3_db)
+ v(xb.xs3.xc3_c) v(xb.xs3.xc3_cb)
tran 100p 21n 0 100p

* report the cost of the transient
rusage time tranpoints traniter
let tran_points = length(time)
echo "tran_points = $&tran_points"

let vhalf = v(vdd)[0]/2
let vhigh = 0.95*v(vdd)[0]
let t_stop = time[length(time)-1]

* find the two evaluate windows
meas tran t_eval1 when v(eval)=$&vhalf rise=1
meas tran t_close1 when v(eval)=$&vhalf fall=2
meas tran t_eval2 when v(eval)=$&vhalf rise=2

* measure search 1, word a misses
* A discharge that never trips SO reports the whole window, so the delay rows fail by
* their figure. The crossing is looked for first because a failed measure voids the run.
let so_a_peak = vecmax(v(so_a)*(time ge t_eval1)*(time le t_close1))
let so_a_rose = so_a_peak gt vhalf
let delay_d1_ns = (t_close1 - t_eval1)*1e9
if so_a_rose
  meas tran t_so_a when v(so_a)=$&vhalf rise=1 td=$&t_eval1
  let delay_d1_ns = (t_so_a - t_eval1)*1e9
end

* measure search 2, word b misses
let so_b_peak = vecmax(v(so_b)*(time ge t_eval2))
let so_b_rose = so_b_peak gt vhalf
let delay_d0_ns = (t_stop - t_eval2)*1e9
if so_b_rose
  meas tran t_so_b when v(so_b)=$&vhalf rise=1 td=$&t_eval2
  let delay_d0_ns = (t_so_b - t_eval2)*1e9
end

* measure the recharge of ml_a before search 2
meas tran t_pre2 when v(pre_b)=$&vhalf fall=2
meas tran ml_low_v find v(ml_a) at=$&t_pre2
let ml_a_peak = vecmax(v(ml_a)*(time ge t_pre2)*(time le t_eval2))
let recharge_ns = (t_eval2 - t_pre2)*1e9
if ml_low_v ge vhigh
  let recharge_ns = 0
else
  if ml_a_peak gt vhigh
    meas tran t_ml_high when v(ml_a)=$&vhigh rise=1 td=$&t_pre2
    let recharge_ns = (t_ml_high - t_pre2)*1e9
  end
end

* check the latched results, a missing SO edge counting as a wrong one
let t_end1 = t_eval2 - 1n
let t_end2 = t_stop - 0.1n
meas tran match_a1 find v(match_a) at=$&t_end1
meas tran match_b1 find v(match_b) at=$&t_end1
meas tran match_a2 find v(match_a) at=$&t_end2
meas tran match_b2 find v(match_b) at=$&t_end2
let miss_a1 = (match_a1 gt vhalf) or (so_a_rose eq 0)
let miss_b2 = (match_b2 gt vhalf) or (so_b_rose eq 0)
let match_errors = miss_a1 + (match_b1 lt vhalf) + (match_a2 lt vhalf) + miss_b2

* check the stored states over the whole run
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
let bad = bad + vecmax((v(xa.xs3.xc3_d) lt vhalf) + (v(xa.xs3.xc3_db) gt vhalf) + (v(xa.xs3.xc3_c) lt vhalf) + (v(xa.xs3.xc3_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs0.xc0_db) lt vhalf) + (v(xb.xs0.xc0_d) gt vhalf) + (v(xb.xs0.xc0_c) lt vhalf) + (v(xb.xs0.xc0_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs0.xc1_d) lt vhalf) + (v(xb.xs0.xc1_db) gt vhalf) + (v(xb.xs0.xc1_c) lt vhalf) + (v(xb.xs0.xc1_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs0.xc2_db) lt vhalf) + (v(xb.xs0.xc2_d) gt vhalf) + (v(xb.xs0.xc2_c) lt vhalf) + (v(xb.xs0.xc2_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs0.xc3_d) lt vhalf) + (v(xb.xs0.xc3_db) gt vhalf) + (v(xb.xs0.xc3_c) lt vhalf) + (v(xb.xs0.xc3_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs1.xc0_db) lt vhalf) + (v(xb.xs1.xc0_d) gt vhalf) + (v(xb.xs1.xc0_c) lt vhalf) + (v(xb.xs1.xc0_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs1.xc1_d) lt vhalf) + (v(xb.xs1.xc1_db) gt vhalf) + (v(xb.xs1.xc1_c) lt vhalf) + (v(xb.xs1.xc1_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs1.xc2_db) lt vhalf) + (v(xb.xs1.xc2_d) gt vhalf) + (v(xb.xs1.xc2_c) lt vhalf) + (v(xb.xs1.xc2_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs1.xc3_d) lt vhalf) + (v(xb.xs1.xc3_db) gt vhalf) + (v(xb.xs1.xc3_c) lt vhalf) + (v(xb.xs1.xc3_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs2.xc0_db) lt vhalf) + (v(xb.xs2.xc0_d) gt vhalf) + (v(xb.xs2.xc0_c) lt vhalf) + (v(xb.xs2.xc0_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs2.xc1_d) lt vhalf) + (v(xb.xs2.xc1_db) gt vhalf) + (v(xb.xs2.xc1_c) lt vhalf) + (v(xb.xs2.xc1_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs2.xc2_db) lt vhalf) + (v(xb.xs2.xc2_d) gt vhalf) + (v(xb.xs2.xc2_c) lt vhalf) + (v(xb.xs2.xc2_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs2.xc3_d) lt vhalf) + (v(xb.xs2.xc3_db) gt vhalf) + (v(xb.xs2.xc3_c) lt vhalf) + (v(xb.xs2.xc3_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs3.xc0_db) lt vhalf) + (v(xb.xs3.xc0_d) gt vhalf) + (v(xb.xs3.xc0_c) lt vhalf) + (v(xb.xs3.xc0_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs3.xc1_d) lt vhalf) + (v(xb.xs3.xc1_db) gt vhalf) + (v(xb.xs3.xc1_c) lt vhalf) + (v(xb.xs3.xc1_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs3.xc2_db) lt vhalf) + (v(xb.xs3.xc2_d) gt vhalf) + (v(xb.xs3.xc2_c) lt vhalf) + (v(xb.xs3.xc2_cb) gt vhalf))
let bad = bad + vecmax((v(xb.xs3.xc3_db) lt vhalf) + (v(xb.xs3.xc3_d) gt vhalf) + (v(xb.xs3.xc3_c) lt vhalf) + (v(xb.xs3.xc3_cb) gt vhalf))
let stored_errors = bad

* report the worse polarity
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
