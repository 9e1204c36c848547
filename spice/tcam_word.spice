* tcam_word: one 16-bit row on its match line

.subckt tcam_word WL EVAL PRE_B LAT ML SO MATCH VDD VDDP VSSA VSS BL0 BLB0 MBL0 MBLB0 SL0 SLB0 BL1 BLB1 MBL1
+ MBLB1 SL1 SLB1 BL2 BLB2 MBL2 MBLB2 SL2 SLB2 BL3 BLB3 MBL3 MBLB3 SL3 SLB3 BL4 BLB4 MBL4 MBLB4 SL4
+ SLB4 BL5 BLB5 MBL5 MBLB5 SL5 SLB5 BL6 BLB6 MBL6 MBLB6 SL6 SLB6 BL7 BLB7 MBL7 MBLB7 SL7 SLB7 BL8
+ BLB8 MBL8 MBLB8 SL8 SLB8 BL9 BLB9 MBL9 MBLB9 SL9 SLB9 BL10 BLB10 MBL10 MBLB10 SL10 SLB10 BL11
+ BLB11 MBL11 MBLB11 SL11 SLB11 BL12 BLB12 MBL12 MBLB12 SL12 SLB12 BL13 BLB13 MBL13 MBLB13 SL13
+ SLB13 BL14 BLB14 MBL14 MBLB14 SL14 SLB14 BL15 BLB15 MBL15 MBLB15 SL15 SLB15

* slices, bit 15 farthest from the sense stage
xs0 BL0 BLB0 MBL0 MBLB0 SL0 SLB0 BL1 BLB1 MBL1 MBLB1 SL1 SLB1 BL2 BLB2 MBL2 MBLB2 SL2 SLB2 BL3 BLB3
+ MBL3 MBLB3 SL3 SLB3 WL ML EVAL VDD VSSA VSS tcam_slice4
xs1 BL4 BLB4 MBL4 MBLB4 SL4 SLB4 BL5 BLB5 MBL5 MBLB5 SL5 SLB5 BL6 BLB6 MBL6 MBLB6 SL6 SLB6 BL7 BLB7
+ MBL7 MBLB7 SL7 SLB7 WL ML EVAL VDD VSSA VSS tcam_slice4
xs2 BL8 BLB8 MBL8 MBLB8 SL8 SLB8 BL9 BLB9 MBL9 MBLB9 SL9 SLB9 BL10 BLB10 MBL10 MBLB10 SL10 SLB10
+ BL11 BLB11 MBL11 MBLB11 SL11 SLB11 WL ML EVAL VDD VSSA VSS tcam_slice4
xs3 BL12 BLB12 MBL12 MBLB12 SL12 SLB12 BL13 BLB13 MBL13 MBLB13 SL13 SLB13 BL14 BLB14 MBL14 MBLB14
+ SL14 SLB14 BL15 BLB15 MBL15 MBLB15 SL15 SLB15 WL ML EVAL VDD VSSA VSS tcam_slice4

* precharge, keeper and sense at the bit-0 end
xst ML PRE_B LAT SO MATCH VDDP VDD VSS ml_stage

.ends tcam_word
