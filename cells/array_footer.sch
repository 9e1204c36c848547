v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {array_footer: the raised source of one word} 0 -520 0 0 0.4 0.4 {}
T {footer} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=MFOOT l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l_MFOOT_0 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 -340 0 0 {name=l_MFOOT_1 sig_type=std_logic lab=STBY_B}
C {lab_pin.sym} 20 -310 0 1 {name=l_MFOOT_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -340 0 1 {name=l_MFOOT_3 sig_type=std_logic lab=VSS}
T {ties VSSA to VSS while awake; 2u keeps the write bump small and leaks 3 nA off at ff_hot} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -230 0 0 {name=MINVP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -260 0 1 {name=l_MINVP_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -230 0 0 {name=l_MINVP_1 sig_type=std_logic lab=STBY_A}
C {lab_pin.sym} 20 -200 0 1 {name=l_MINVP_2 sig_type=std_logic lab=STBY_B}
C {lab_pin.sym} 20 -230 0 1 {name=l_MINVP_3 sig_type=std_logic lab=VDD}
T {footer gate drive} 60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MINVN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l_MINVN_0 sig_type=std_logic lab=STBY_B}
C {lab_pin.sym} -20 -120 0 0 {name=l_MINVN_1 sig_type=std_logic lab=STBY_A}
C {lab_pin.sym} 20 -90 0 1 {name=l_MINVN_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l_MINVN_3 sig_type=std_logic lab=VSS}
T {0.2u at minimum length leaks least} 60 -130 0 0 0.2 0.2 {}
T {clamp} 700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -340 0 0 {name=MCLAMPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l_MCLAMPA_0 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 680 -340 0 0 {name=l_MCLAMPA_1 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 -310 0 1 {name=l_MCLAMPA_2 sig_type=std_logic lab=CLAMP_MID}
C {lab_pin.sym} 720 -340 0 1 {name=l_MCLAMPA_3 sig_type=std_logic lab=VSS}
T {two diodes in series sink the word's cell current near 0.3 V at ff_hot} 760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -230 0 0 {name=MCLAMPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -260 0 1 {name=l_MCLAMPB_0 sig_type=std_logic lab=CLAMP_MID}
C {lab_pin.sym} 680 -230 0 0 {name=l_MCLAMPB_1 sig_type=std_logic lab=CLAMP_MID}
C {lab_pin.sym} 720 -200 0 1 {name=l_MCLAMPB_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -230 0 1 {name=l_MCLAMPB_3 sig_type=std_logic lab=VSS}
T {one diode alone sinks twice the word's cell current at 0.2 V at ff_hot, and three in series let VSSA pass 0.45 V at ff and 1.08 V} 760 -240 0 0 0.2 0.2 {}
T {lift at entry} 1400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -340 0 0 {name=MD1P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l_MD1P_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -340 0 0 {name=l_MD1P_1 sig_type=std_logic lab=STBY_A}
C {lab_pin.sym} 1420 -310 0 1 {name=l_MD1P_2 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1420 -340 0 1 {name=l_MD1P_3 sig_type=std_logic lab=VDD}
T {inverters, short NMOS because a long one leaks more} 1460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -230 0 0 {name=MD1N l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -260 0 1 {name=l_MD1N_0 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1380 -230 0 0 {name=l_MD1N_1 sig_type=std_logic lab=STBY_A}
C {lab_pin.sym} 1420 -200 0 1 {name=l_MD1N_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -230 0 1 {name=l_MD1N_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -120 0 0 {name=MD2P l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l_MD2P_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -120 0 0 {name=l_MD2P_1 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1420 -90 0 1 {name=l_MD2P_2 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1420 -120 0 1 {name=l_MD2P_3 sig_type=std_logic lab=VDD}
T {slow rising edge sets the lift pulse, about 2 ns} 1460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -10 0 0 {name=MD2N l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -40 0 1 {name=l_MD2N_0 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1380 -10 0 0 {name=l_MD2N_1 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1420 20 0 1 {name=l_MD2N_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -10 0 1 {name=l_MD2N_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MD3P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l_MD3P_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l_MD3P_1 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1420 130 0 1 {name=l_MD3P_2 sig_type=std_logic lab=DLY3}
C {lab_pin.sym} 1420 100 0 1 {name=l_MD3P_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 210 0 0 {name=MD3N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 180 0 1 {name=l_MD3N_0 sig_type=std_logic lab=DLY3}
C {lab_pin.sym} 1380 210 0 0 {name=l_MD3N_1 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1420 240 0 1 {name=l_MD3N_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 210 0 1 {name=l_MD3N_3 sig_type=std_logic lab=VSS}
T {gate load for the slow stage} 1460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MLGP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l_MLGP1_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 320 0 0 {name=l_MLGP1_1 sig_type=std_logic lab=STBY_A}
C {lab_pin.sym} 1420 350 0 1 {name=l_MLGP1_2 sig_type=std_logic lab=LIFT_B}
C {lab_pin.sym} 1420 320 0 1 {name=l_MLGP1_3 sig_type=std_logic lab=VDD}
T {LIFT_B low for the delay of three stages after STBY_A rises} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 430 0 0 {name=MLGP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 400 0 1 {name=l_MLGP2_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 430 0 0 {name=l_MLGP2_1 sig_type=std_logic lab=DLY3}
C {lab_pin.sym} 1420 460 0 1 {name=l_MLGP2_2 sig_type=std_logic lab=LIFT_B}
C {lab_pin.sym} 1420 430 0 1 {name=l_MLGP2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=MLGN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l_MLGN1_0 sig_type=std_logic lab=LIFT_B}
C {lab_pin.sym} 1380 540 0 0 {name=l_MLGN1_1 sig_type=std_logic lab=STBY_A}
C {lab_pin.sym} 1420 570 0 1 {name=l_MLGN1_2 sig_type=std_logic lab=LIFT_MID}
C {lab_pin.sym} 1420 540 0 1 {name=l_MLGN1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 650 0 0 {name=MLGN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 620 0 1 {name=l_MLGN2_0 sig_type=std_logic lab=LIFT_MID}
C {lab_pin.sym} 1380 650 0 0 {name=l_MLGN2_1 sig_type=std_logic lab=DLY3}
C {lab_pin.sym} 1420 680 0 1 {name=l_MLGN2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 650 0 1 {name=l_MLGN2_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 760 0 0 {name=MLIFT l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l_MLIFT_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 760 0 0 {name=l_MLIFT_1 sig_type=std_logic lab=LIFT_B}
C {lab_pin.sym} 1420 790 0 1 {name=l_MLIFT_2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 760 0 1 {name=l_MLIFT_3 sig_type=std_logic lab=VDD}
T {0.25u long: with 0.13u the pulse overshot to 0.51 V and with 0.5u it fell short at 0.21 V at ff_hot} 1460 750 0 0 0.2 0.2 {}
C {iopin.sym} 200 400 0 0 {name=p1 lab=VSSA}
C {ipin.sym} 0 430 0 0 {name=p2 lab=STBY_A}
C {iopin.sym} 200 460 0 0 {name=p3 lab=VDD}
C {iopin.sym} 200 490 0 0 {name=p4 lab=VSS}
