* tcam_array: 16 words of 16 ternary bits with their drivers

.subckt tcam_array
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ CIN0 CIN1 CIN2 CIN3 CIN4 CIN5 CIN6 CIN7 CIN8 CIN9 CIN10 CIN11 CIN12 CIN13 CIN14 CIN15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEARCH WRITE STBY_P STBY_A
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ VDD VSS

* phase driver at the word 0 corner
xphase SEARCH WRITE pre_b eval lat blpre_b we wlen vddp VSS phase_driver

* column drivers
xsl0 KEY0 sl0 slb0 vddp VSS sl_driver
xwd0 DIN0 CIN0 we blpre_b bl0 blb0 mbl0 mblb0 vddp VSS write_driver
xsl1 KEY1 sl1 slb1 vddp VSS sl_driver
xwd1 DIN1 CIN1 we blpre_b bl1 blb1 mbl1 mblb1 vddp VSS write_driver
xsl2 KEY2 sl2 slb2 vddp VSS sl_driver
xwd2 DIN2 CIN2 we blpre_b bl2 blb2 mbl2 mblb2 vddp VSS write_driver
xsl3 KEY3 sl3 slb3 vddp VSS sl_driver
xwd3 DIN3 CIN3 we blpre_b bl3 blb3 mbl3 mblb3 vddp VSS write_driver
xsl4 KEY4 sl4 slb4 vddp VSS sl_driver
xwd4 DIN4 CIN4 we blpre_b bl4 blb4 mbl4 mblb4 vddp VSS write_driver
xsl5 KEY5 sl5 slb5 vddp VSS sl_driver
xwd5 DIN5 CIN5 we blpre_b bl5 blb5 mbl5 mblb5 vddp VSS write_driver
xsl6 KEY6 sl6 slb6 vddp VSS sl_driver
xwd6 DIN6 CIN6 we blpre_b bl6 blb6 mbl6 mblb6 vddp VSS write_driver
xsl7 KEY7 sl7 slb7 vddp VSS sl_driver
xwd7 DIN7 CIN7 we blpre_b bl7 blb7 mbl7 mblb7 vddp VSS write_driver
xsl8 KEY8 sl8 slb8 vddp VSS sl_driver
xwd8 DIN8 CIN8 we blpre_b bl8 blb8 mbl8 mblb8 vddp VSS write_driver
xsl9 KEY9 sl9 slb9 vddp VSS sl_driver
xwd9 DIN9 CIN9 we blpre_b bl9 blb9 mbl9 mblb9 vddp VSS write_driver
xsl10 KEY10 sl10 slb10 vddp VSS sl_driver
xwd10 DIN10 CIN10 we blpre_b bl10 blb10 mbl10 mblb10 vddp VSS write_driver
xsl11 KEY11 sl11 slb11 vddp VSS sl_driver
xwd11 DIN11 CIN11 we blpre_b bl11 blb11 mbl11 mblb11 vddp VSS write_driver
xsl12 KEY12 sl12 slb12 vddp VSS sl_driver
xwd12 DIN12 CIN12 we blpre_b bl12 blb12 mbl12 mblb12 vddp VSS write_driver
xsl13 KEY13 sl13 slb13 vddp VSS sl_driver
xwd13 DIN13 CIN13 we blpre_b bl13 blb13 mbl13 mblb13 vddp VSS write_driver
xsl14 KEY14 sl14 slb14 vddp VSS sl_driver
xwd14 DIN14 CIN14 we blpre_b bl14 blb14 mbl14 mblb14 vddp VSS write_driver
xsl15 KEY15 sl15 slb15 vddp VSS sl_driver
xwd15 DIN15 CIN15 we blpre_b bl15 blb15 mbl15 mblb15 vddp VSS write_driver

* word-line drivers
xwl0 SEL0 wlen wl0 vddp VSS wl_driver
xwl1 SEL1 wlen wl1 vddp VSS wl_driver
xwl2 SEL2 wlen wl2 vddp VSS wl_driver
xwl3 SEL3 wlen wl3 vddp VSS wl_driver
xwl4 SEL4 wlen wl4 vddp VSS wl_driver
xwl5 SEL5 wlen wl5 vddp VSS wl_driver
xwl6 SEL6 wlen wl6 vddp VSS wl_driver
xwl7 SEL7 wlen wl7 vddp VSS wl_driver
xwl8 SEL8 wlen wl8 vddp VSS wl_driver
xwl9 SEL9 wlen wl9 vddp VSS wl_driver
xwl10 SEL10 wlen wl10 vddp VSS wl_driver
xwl11 SEL11 wlen wl11 vddp VSS wl_driver
xwl12 SEL12 wlen wl12 vddp VSS wl_driver
xwl13 SEL13 wlen wl13 vddp VSS wl_driver
xwl14 SEL14 wlen wl14 vddp VSS wl_driver
xwl15 SEL15 wlen wl15 vddp VSS wl_driver

* words; the sense stage of each sits at its bit 0 end
xw0 wl0 eval pre_b lat ml0 so0 MATCH0 VDD vddp vssa0 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1 mbl1
+ mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4 sl4
+ slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7 bl8
+ blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw1 wl1 eval pre_b lat ml1 so1 MATCH1 VDD vddp vssa1 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1 mbl1
+ mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4 sl4
+ slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7 bl8
+ blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw2 wl2 eval pre_b lat ml2 so2 MATCH2 VDD vddp vssa2 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1 mbl1
+ mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4 sl4
+ slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7 bl8
+ blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw3 wl3 eval pre_b lat ml3 so3 MATCH3 VDD vddp vssa3 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1 mbl1
+ mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4 sl4
+ slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7 bl8
+ blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw4 wl4 eval pre_b lat ml4 so4 MATCH4 VDD vddp vssa4 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1 mbl1
+ mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4 sl4
+ slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7 bl8
+ blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw5 wl5 eval pre_b lat ml5 so5 MATCH5 VDD vddp vssa5 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1 mbl1
+ mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4 sl4
+ slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7 bl8
+ blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw6 wl6 eval pre_b lat ml6 so6 MATCH6 VDD vddp vssa6 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1 mbl1
+ mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4 sl4
+ slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7 bl8
+ blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw7 wl7 eval pre_b lat ml7 so7 MATCH7 VDD vddp vssa7 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1 mbl1
+ mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4 sl4
+ slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7 bl8
+ blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw8 wl8 eval pre_b lat ml8 so8 MATCH8 VDD vddp vssa8 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1 mbl1
+ mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4 sl4
+ slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7 bl8
+ blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw9 wl9 eval pre_b lat ml9 so9 MATCH9 VDD vddp vssa9 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1 mbl1
+ mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4 sl4
+ slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7 bl8
+ blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw10 wl10 eval pre_b lat ml10 so10 MATCH10 VDD vddp vssa10 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1
+ mbl1 mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4
+ sl4 slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7
+ bl8 blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw11 wl11 eval pre_b lat ml11 so11 MATCH11 VDD vddp vssa11 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1
+ mbl1 mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4
+ sl4 slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7
+ bl8 blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw12 wl12 eval pre_b lat ml12 so12 MATCH12 VDD vddp vssa12 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1
+ mbl1 mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4
+ sl4 slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7
+ bl8 blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw13 wl13 eval pre_b lat ml13 so13 MATCH13 VDD vddp vssa13 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1
+ mbl1 mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4
+ sl4 slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7
+ bl8 blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw14 wl14 eval pre_b lat ml14 so14 MATCH14 VDD vddp vssa14 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1
+ mbl1 mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4
+ sl4 slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7
+ bl8 blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word
xw15 wl15 eval pre_b lat ml15 so15 MATCH15 VDD vddp vssa15 VSS bl0 blb0 mbl0 mblb0 sl0 slb0 bl1 blb1
+ mbl1 mblb1 sl1 slb1 bl2 blb2 mbl2 mblb2 sl2 slb2 bl3 blb3 mbl3 mblb3 sl3 slb3 bl4 blb4 mbl4 mblb4
+ sl4 slb4 bl5 blb5 mbl5 mblb5 sl5 slb5 bl6 blb6 mbl6 mblb6 sl6 slb6 bl7 blb7 mbl7 mblb7 sl7 slb7
+ bl8 blb8 mbl8 mblb8 sl8 slb8 bl9 blb9 mbl9 mblb9 sl9 slb9 bl10 blb10 mbl10 mblb10 sl10 slb10 bl11
+ blb11 mbl11 mblb11 sl11 slb11 bl12 blb12 mbl12 mblb12 sl12 slb12 bl13 blb13 mbl13 mblb13 sl13
+ slb13 bl14 blb14 mbl14 mblb14 sl14 slb14 bl15 blb15 mbl15 mblb15 sl15 slb15 tcam_word

* periphery switches and raised-source footers, one of each a word
xsw0 vddp STBY_P wl0 wlen we eval lat VDD VSS periph_switch
xsw1 vddp STBY_P wl1 wlen we eval lat VDD VSS periph_switch
xsw2 vddp STBY_P wl2 wlen we eval lat VDD VSS periph_switch
xsw3 vddp STBY_P wl3 wlen we eval lat VDD VSS periph_switch
xsw4 vddp STBY_P wl4 wlen we eval lat VDD VSS periph_switch
xsw5 vddp STBY_P wl5 wlen we eval lat VDD VSS periph_switch
xsw6 vddp STBY_P wl6 wlen we eval lat VDD VSS periph_switch
xsw7 vddp STBY_P wl7 wlen we eval lat VDD VSS periph_switch
xsw8 vddp STBY_P wl8 wlen we eval lat VDD VSS periph_switch
xsw9 vddp STBY_P wl9 wlen we eval lat VDD VSS periph_switch
xsw10 vddp STBY_P wl10 wlen we eval lat VDD VSS periph_switch
xsw11 vddp STBY_P wl11 wlen we eval lat VDD VSS periph_switch
xsw12 vddp STBY_P wl12 wlen we eval lat VDD VSS periph_switch
xsw13 vddp STBY_P wl13 wlen we eval lat VDD VSS periph_switch
xsw14 vddp STBY_P wl14 wlen we eval lat VDD VSS periph_switch
xsw15 vddp STBY_P wl15 wlen we eval lat VDD VSS periph_switch
xfoot0 vssa0 STBY_A VDD VSS array_footer
xfoot1 vssa1 STBY_A VDD VSS array_footer
xfoot2 vssa2 STBY_A VDD VSS array_footer
xfoot3 vssa3 STBY_A VDD VSS array_footer
xfoot4 vssa4 STBY_A VDD VSS array_footer
xfoot5 vssa5 STBY_A VDD VSS array_footer
xfoot6 vssa6 STBY_A VDD VSS array_footer
xfoot7 vssa7 STBY_A VDD VSS array_footer
xfoot8 vssa8 STBY_A VDD VSS array_footer
xfoot9 vssa9 STBY_A VDD VSS array_footer
xfoot10 vssa10 STBY_A VDD VSS array_footer
xfoot11 vssa11 STBY_A VDD VSS array_footer
xfoot12 vssa12 STBY_A VDD VSS array_footer
xfoot13 vssa13 STBY_A VDD VSS array_footer
xfoot14 vssa14 STBY_A VDD VSS array_footer
xfoot15 vssa15 STBY_A VDD VSS array_footer

.ends tcam_array
