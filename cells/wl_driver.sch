v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {wl_driver: word-line AND gate} 0 -520 0 0 0.4 0.4 {}
T {NAND} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=MNWLEN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l_MNWLEN_0 sig_type=std_logic lab=wl_b}
C {lab_pin.sym} -20 -340 0 0 {name=l_MNWLEN_1 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 20 -310 0 1 {name=l_MNWLEN_2 sig_type=std_logic lab=wl_mid}
C {lab_pin.sym} 20 -340 0 1 {name=l_MNWLEN_3 sig_type=std_logic lab=VSS}
T {late input next to the output} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 0 0 {name=MNSEL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -260 0 1 {name=l_MNSEL_0 sig_type=std_logic lab=wl_mid}
C {lab_pin.sym} -20 -230 0 0 {name=l_MNSEL_1 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 20 -200 0 1 {name=l_MNSEL_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -230 0 1 {name=l_MNSEL_3 sig_type=std_logic lab=VSS}
T {as MNWLEN} 60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPWLEN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l_MPWLEN_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l_MPWLEN_1 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 20 -90 0 1 {name=l_MPWLEN_2 sig_type=std_logic lab=wl_b}
C {lab_pin.sym} 20 -120 0 1 {name=l_MPWLEN_3 sig_type=std_logic lab=VDD}
T {small WLEN load for 16 rows} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -10 0 0 {name=MPSEL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -40 0 1 {name=l_MPSEL_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -10 0 0 {name=l_MPSEL_1 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 20 20 0 1 {name=l_MPSEL_2 sig_type=std_logic lab=wl_b}
C {lab_pin.sym} 20 -10 0 1 {name=l_MPSEL_3 sig_type=std_logic lab=VDD}
T {as MPWLEN} 60 -20 0 0 0.2 0.2 {}
T {output} 700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=MPWL l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l_MPWL_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -340 0 0 {name=l_MPWL_1 sig_type=std_logic lab=wl_b}
C {lab_pin.sym} 720 -310 0 1 {name=l_MPWL_2 sig_type=std_logic lab=WL}
C {lab_pin.sym} 720 -340 0 1 {name=l_MPWL_3 sig_type=std_logic lab=VDD}
T {64 access gates and 80 um of row wire} 760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -230 0 0 {name=MNWL l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -260 0 1 {name=l_MNWL_0 sig_type=std_logic lab=WL}
C {lab_pin.sym} 680 -230 0 0 {name=l_MNWL_1 sig_type=std_logic lab=wl_b}
C {lab_pin.sym} 720 -200 0 1 {name=l_MNWL_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -230 0 1 {name=l_MNWL_3 sig_type=std_logic lab=VSS}
T {as above} 760 -240 0 0 0.2 0.2 {}
C {ipin.sym} 0 400 0 0 {name=p1 lab=SEL}
C {ipin.sym} 0 430 0 0 {name=p2 lab=WLEN}
C {opin.sym} 200 460 0 0 {name=p3 lab=WL}
C {iopin.sym} 200 490 0 0 {name=p4 lab=VDD}
C {iopin.sym} 200 520 0 0 {name=p5 lab=VSS}
