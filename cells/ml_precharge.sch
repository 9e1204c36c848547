v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ml_precharge: match-line precharge and keeper} 0 -520 0 0 0.4 0.4 {}
T {precharge} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MPRE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l_MPRE_0 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -20 -340 0 0 {name=l_MPRE_1 sig_type=std_logic lab=PRE_B}
C {lab_pin.sym} 20 -310 0 1 {name=l_MPRE_2 sig_type=std_logic lab=ML}
C {lab_pin.sym} 20 -340 0 1 {name=l_MPRE_3 sig_type=std_logic lab=VDD}
T {0 V to 0.95 VDD in 0.6 ns at ss_cold; source on the switched VDDP, body on VDD} 60 -350 0 0 0.2 0.2 {}
T {keeper} 700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=MKEEP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l_MKEEP_0 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 680 -340 0 0 {name=l_MKEEP_1 sig_type=std_logic lab=SO}
C {lab_pin.sym} 720 -310 0 1 {name=l_MKEEP_2 sig_type=std_logic lab=ML}
C {lab_pin.sym} 720 -340 0 1 {name=l_MKEEP_3 sig_type=std_logic lab=VDD}
T {12% of one stack at sf_cold, 70x word leakage at ff_hot} 760 -350 0 0 0.2 0.2 {}
C {iopin.sym} 200 520 0 0 {name=p1 lab=ML}
C {ipin.sym} 0 550 0 0 {name=p2 lab=PRE_B}
C {ipin.sym} 0 580 0 0 {name=p3 lab=SO}
C {iopin.sym} 200 610 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 200 640 0 0 {name=p6 lab=VDD}
C {iopin.sym} 200 670 0 0 {name=p5 lab=VSS}
