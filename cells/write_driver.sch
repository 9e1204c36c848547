v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {write_driver: bit-line precharge and write pull-downs} 0 -520 0 0 0.4 0.4 {}
T {data inverters} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MPDIN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l_MPDIN_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -340 0 0 {name=l_MPDIN_1 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 20 -310 0 1 {name=l_MPDIN_2 sig_type=std_logic lab=din_b}
C {lab_pin.sym} 20 -340 0 1 {name=l_MPDIN_3 sig_type=std_logic lab=VDD}
T {drives one stack gate} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 0 0 {name=MNDIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -260 0 1 {name=l_MNDIN_0 sig_type=std_logic lab=din_b}
C {lab_pin.sym} -20 -230 0 0 {name=l_MNDIN_1 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 20 -200 0 1 {name=l_MNDIN_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -230 0 1 {name=l_MNDIN_3 sig_type=std_logic lab=VSS}
T {as above} 60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPCIN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l_MPCIN_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l_MPCIN_1 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 20 -90 0 1 {name=l_MPCIN_2 sig_type=std_logic lab=cin_b}
C {lab_pin.sym} 20 -120 0 1 {name=l_MPCIN_3 sig_type=std_logic lab=VDD}
T {drives one stack gate} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -10 0 0 {name=MNCIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -40 0 1 {name=l_MNCIN_0 sig_type=std_logic lab=cin_b}
C {lab_pin.sym} -20 -10 0 0 {name=l_MNCIN_1 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 20 20 0 1 {name=l_MNCIN_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -10 0 1 {name=l_MNCIN_3 sig_type=std_logic lab=VSS}
T {as above} 60 -20 0 0 0.2 0.2 {}
T {write pull-downs} 700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -340 0 0 {name=MNBLWE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l_MNBLWE_0 sig_type=std_logic lab=BL}
C {lab_pin.sym} 680 -340 0 0 {name=l_MNBLWE_1 sig_type=std_logic lab=WE}
C {lab_pin.sym} 720 -310 0 1 {name=l_MNBLWE_2 sig_type=std_logic lab=bl_pull}
C {lab_pin.sym} 720 -340 0 1 {name=l_MNBLWE_3 sig_type=std_logic lab=VSS}
T {stack beats the cell pull-up at sf_cold} 760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -230 0 0 {name=MNBLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -260 0 1 {name=l_MNBLD_0 sig_type=std_logic lab=bl_pull}
C {lab_pin.sym} 680 -230 0 0 {name=l_MNBLD_1 sig_type=std_logic lab=din_b}
C {lab_pin.sym} 720 -200 0 1 {name=l_MNBLD_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -230 0 1 {name=l_MNBLD_3 sig_type=std_logic lab=VSS}
T {as MNBLWE} 760 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=MNBLBWE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l_MNBLBWE_0 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 680 -120 0 0 {name=l_MNBLBWE_1 sig_type=std_logic lab=WE}
C {lab_pin.sym} 720 -90 0 1 {name=l_MNBLBWE_2 sig_type=std_logic lab=blb_pull}
C {lab_pin.sym} 720 -120 0 1 {name=l_MNBLBWE_3 sig_type=std_logic lab=VSS}
T {as MNBLWE} 760 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -10 0 0 {name=MNBLBD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -40 0 1 {name=l_MNBLBD_0 sig_type=std_logic lab=blb_pull}
C {lab_pin.sym} 680 -10 0 0 {name=l_MNBLBD_1 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 720 20 0 1 {name=l_MNBLBD_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -10 0 1 {name=l_MNBLBD_3 sig_type=std_logic lab=VSS}
T {as MNBLWE} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNMBLWE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l_MNMBLWE_0 sig_type=std_logic lab=MBL}
C {lab_pin.sym} 680 100 0 0 {name=l_MNMBLWE_1 sig_type=std_logic lab=WE}
C {lab_pin.sym} 720 130 0 1 {name=l_MNMBLWE_2 sig_type=std_logic lab=mbl_pull}
C {lab_pin.sym} 720 100 0 1 {name=l_MNMBLWE_3 sig_type=std_logic lab=VSS}
T {as MNBLWE} 760 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 210 0 0 {name=MNMBLC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 180 0 1 {name=l_MNMBLC_0 sig_type=std_logic lab=mbl_pull}
C {lab_pin.sym} 680 210 0 0 {name=l_MNMBLC_1 sig_type=std_logic lab=cin_b}
C {lab_pin.sym} 720 240 0 1 {name=l_MNMBLC_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 210 0 1 {name=l_MNMBLC_3 sig_type=std_logic lab=VSS}
T {as MNBLWE} 760 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MNMBLBWE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l_MNMBLBWE_0 sig_type=std_logic lab=MBLB}
C {lab_pin.sym} 680 320 0 0 {name=l_MNMBLBWE_1 sig_type=std_logic lab=WE}
C {lab_pin.sym} 720 350 0 1 {name=l_MNMBLBWE_2 sig_type=std_logic lab=mblb_pull}
C {lab_pin.sym} 720 320 0 1 {name=l_MNMBLBWE_3 sig_type=std_logic lab=VSS}
T {as MNBLWE} 760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 430 0 0 {name=MNMBLBC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 400 0 1 {name=l_MNMBLBC_0 sig_type=std_logic lab=mblb_pull}
C {lab_pin.sym} 680 430 0 0 {name=l_MNMBLBC_1 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 720 460 0 1 {name=l_MNMBLBC_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 430 0 1 {name=l_MNMBLBC_3 sig_type=std_logic lab=VSS}
T {as MNBLWE} 760 420 0 0 0.2 0.2 {}
T {precharge and equalise} 1400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -340 0 0 {name=MPBL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l_MPBL_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -340 0 0 {name=l_MPBL_1 sig_type=std_logic lab=BLPRE_B}
C {lab_pin.sym} 1420 -310 0 1 {name=l_MPBL_2 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1420 -340 0 1 {name=l_MPBL_3 sig_type=std_logic lab=VDD}
T {recharges 25 fF well within a half} 1460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -230 0 0 {name=MPBLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -260 0 1 {name=l_MPBLB_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -230 0 0 {name=l_MPBLB_1 sig_type=std_logic lab=BLPRE_B}
C {lab_pin.sym} 1420 -200 0 1 {name=l_MPBLB_2 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1420 -230 0 1 {name=l_MPBLB_3 sig_type=std_logic lab=VDD}
T {as MPBL} 1460 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -120 0 0 {name=MPBLEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l_MPBLEQ_0 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1380 -120 0 0 {name=l_MPBLEQ_1 sig_type=std_logic lab=BLPRE_B}
C {lab_pin.sym} 1420 -90 0 1 {name=l_MPBLEQ_2 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1420 -120 0 1 {name=l_MPBLEQ_3 sig_type=std_logic lab=VDD}
T {equaliser, small gate load on BLPRE_B} 1460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -10 0 0 {name=MPMBL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -40 0 1 {name=l_MPMBL_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -10 0 0 {name=l_MPMBL_1 sig_type=std_logic lab=BLPRE_B}
C {lab_pin.sym} 1420 20 0 1 {name=l_MPMBL_2 sig_type=std_logic lab=MBL}
C {lab_pin.sym} 1420 -10 0 1 {name=l_MPMBL_3 sig_type=std_logic lab=VDD}
T {as MPBL} 1460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPMBLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l_MPMBLB_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l_MPMBLB_1 sig_type=std_logic lab=BLPRE_B}
C {lab_pin.sym} 1420 130 0 1 {name=l_MPMBLB_2 sig_type=std_logic lab=MBLB}
C {lab_pin.sym} 1420 100 0 1 {name=l_MPMBLB_3 sig_type=std_logic lab=VDD}
T {as MPBL} 1460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 210 0 0 {name=MPMBLEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 180 0 1 {name=l_MPMBLEQ_0 sig_type=std_logic lab=MBL}
C {lab_pin.sym} 1380 210 0 0 {name=l_MPMBLEQ_1 sig_type=std_logic lab=BLPRE_B}
C {lab_pin.sym} 1420 240 0 1 {name=l_MPMBLEQ_2 sig_type=std_logic lab=MBLB}
C {lab_pin.sym} 1420 210 0 1 {name=l_MPMBLEQ_3 sig_type=std_logic lab=VDD}
T {as MPBLEQ} 1460 200 0 0 0.2 0.2 {}
C {ipin.sym} 0 400 0 0 {name=p1 lab=DIN}
C {ipin.sym} 0 430 0 0 {name=p2 lab=CIN}
C {ipin.sym} 0 460 0 0 {name=p3 lab=WE}
C {ipin.sym} 0 490 0 0 {name=p4 lab=BLPRE_B}
C {iopin.sym} 200 520 0 0 {name=p5 lab=BL}
C {iopin.sym} 200 550 0 0 {name=p6 lab=BLB}
C {iopin.sym} 200 580 0 0 {name=p7 lab=MBL}
C {iopin.sym} 200 610 0 0 {name=p8 lab=MBLB}
C {iopin.sym} 200 640 0 0 {name=p9 lab=VDD}
C {iopin.sym} 200 670 0 0 {name=p10 lab=VSS}
