v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sl_driver: matched search-line buffers} 0 -520 0 0 0.4 0.4 {}
T {SL, two stages} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MPSL1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l_MPSL1_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -340 0 0 {name=l_MPSL1_1 sig_type=std_logic lab=KEY}
C {lab_pin.sym} 20 -310 0 1 {name=l_MPSL1_2 sig_type=std_logic lab=sl_drive_b}
C {lab_pin.sym} 20 -340 0 1 {name=l_MPSL1_3 sig_type=std_logic lab=VDD}
T {small, so SL keeps pace with three-stage SLB} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 0 0 {name=MNSL1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -260 0 1 {name=l_MNSL1_0 sig_type=std_logic lab=sl_drive_b}
C {lab_pin.sym} -20 -230 0 0 {name=l_MNSL1_1 sig_type=std_logic lab=KEY}
C {lab_pin.sym} 20 -200 0 1 {name=l_MNSL1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -230 0 1 {name=l_MNSL1_3 sig_type=std_logic lab=VSS}
T {as above} 60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPSL2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l_MPSL2_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l_MPSL2_1 sig_type=std_logic lab=sl_drive_b}
C {lab_pin.sym} 20 -90 0 1 {name=l_MPSL2_2 sig_type=std_logic lab=SL}
C {lab_pin.sym} 20 -120 0 1 {name=l_MPSL2_3 sig_type=std_logic lab=VDD}
T {16 stack gates and 80 um of wire} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -10 0 0 {name=MNSL2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -40 0 1 {name=l_MNSL2_0 sig_type=std_logic lab=SL}
C {lab_pin.sym} -20 -10 0 0 {name=l_MNSL2_1 sig_type=std_logic lab=sl_drive_b}
C {lab_pin.sym} 20 20 0 1 {name=l_MNSL2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -10 0 1 {name=l_MNSL2_3 sig_type=std_logic lab=VSS}
T {as above} 60 -20 0 0 0.2 0.2 {}
T {SLB, three stages} 700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=MPSLB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l_MPSLB1_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -340 0 0 {name=l_MPSLB1_1 sig_type=std_logic lab=KEY}
C {lab_pin.sym} 720 -310 0 1 {name=l_MPSLB1_2 sig_type=std_logic lab=slb_drive_a}
C {lab_pin.sym} 720 -340 0 1 {name=l_MPSLB1_3 sig_type=std_logic lab=VDD}
T {light load on KEY} 760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -230 0 0 {name=MNSLB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -260 0 1 {name=l_MNSLB1_0 sig_type=std_logic lab=slb_drive_a}
C {lab_pin.sym} 680 -230 0 0 {name=l_MNSLB1_1 sig_type=std_logic lab=KEY}
C {lab_pin.sym} 720 -200 0 1 {name=l_MNSLB1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -230 0 1 {name=l_MNSLB1_3 sig_type=std_logic lab=VSS}
T {as above} 760 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=MPSLB2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l_MPSLB2_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -120 0 0 {name=l_MPSLB2_1 sig_type=std_logic lab=slb_drive_a}
C {lab_pin.sym} 720 -90 0 1 {name=l_MPSLB2_2 sig_type=std_logic lab=slb_drive_b}
C {lab_pin.sym} 720 -120 0 1 {name=l_MPSLB2_3 sig_type=std_logic lab=VDD}
T {fanout under three} 760 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -10 0 0 {name=MNSLB2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -40 0 1 {name=l_MNSLB2_0 sig_type=std_logic lab=slb_drive_b}
C {lab_pin.sym} 680 -10 0 0 {name=l_MNSLB2_1 sig_type=std_logic lab=slb_drive_a}
C {lab_pin.sym} 720 20 0 1 {name=l_MNSLB2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -10 0 1 {name=l_MNSLB2_3 sig_type=std_logic lab=VSS}
T {as above} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MPSLB3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l_MPSLB3_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l_MPSLB3_1 sig_type=std_logic lab=slb_drive_b}
C {lab_pin.sym} 720 130 0 1 {name=l_MPSLB3_2 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 720 100 0 1 {name=l_MPSLB3_3 sig_type=std_logic lab=VDD}
T {as SL output stage} 760 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 210 0 0 {name=MNSLB3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 180 0 1 {name=l_MNSLB3_0 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 680 210 0 0 {name=l_MNSLB3_1 sig_type=std_logic lab=slb_drive_b}
C {lab_pin.sym} 720 240 0 1 {name=l_MNSLB3_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 210 0 1 {name=l_MNSLB3_3 sig_type=std_logic lab=VSS}
T {as above} 760 200 0 0 0.2 0.2 {}
C {ipin.sym} 0 400 0 0 {name=p1 lab=KEY}
C {opin.sym} 200 430 0 0 {name=p2 lab=SL}
C {opin.sym} 200 460 0 0 {name=p3 lab=SLB}
C {iopin.sym} 200 490 0 0 {name=p4 lab=VDD}
C {iopin.sym} 200 520 0 0 {name=p5 lab=VSS}
