* tcam_slice4, ml_stage and periph_switch, cut down, with the extracted node names and wiring
.subckt tcam_slice4 BL0 BLB0 MBL0 MBLB0 SL0 SLB0 BL1 BLB1 MBL1 MBLB1 SL1 SLB1 BL2 BLB2 MBL2 MBLB2 SL2 SLB2
+ BL3 BLB3 MBL3 MBLB3 SL3 SLB3 WL ML EVAL VDD VSSA VSS
X0 xc0_db xc0_d VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X1 xc0_n2 SLB0 ML VSS sg13_lv_nmos w=0.4u l=0.13u
Cw0 EVAL ML 1.1f
Cw1 ML VSS 0.9e-15
Cw2 SL0
+ ML 100a
Cw3 EVAL VSS 2f
.ends tcam_slice4
.subckt ml_stage ML PRE_B LAT SO MATCH VDDP VDD VSS
X0 VDD SO ML VDD sg13_lv_pmos w=0.15u l=2u
Cw0 ML SO 0.5f
Cw1 VDD ml 2.2e-15
Cw2 SO VSS 1f
.ends ml_stage
.subckt periph_switch VDDP STBY_P WL WLEN WE EVAL LAT VDD VSS
X0 awake STBY_P VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X2 VDDP VSS cap_cmim l=4u w=24.5u
X3 VDDP STBY_P VDD VDD sg13_lv_pmos w=1u l=0.5u
X5 VDDP VSS cap_cmim l=4u w=24.5u
Cw32 VDDP VSS 7.36164e-15
.ends periph_switch
