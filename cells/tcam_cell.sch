v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tcam_cell: data and mask 6T on the raised source VSSA, NOR compare stack and every body on VSS} 0 -520 0 0 0.4 0.4 {}
T {data 6T} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MPD l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l_MPD_0 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 -340 0 0 {name=l_MPD_1 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 -370 0 1 {name=l_MPD_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -340 0 1 {name=l_MPD_3 sig_type=std_logic lab=VDD}
T {narrow and 0.5u long: the access device wins a write at sf_cold, and on a raised VSSA the off pull-up leaks a third of a 0.13u one} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MND l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l_MND_0 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 -240 0 0 {name=l_MND_1 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 -210 0 1 {name=l_MND_2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 -240 0 1 {name=l_MND_3 sig_type=std_logic lab=VSS}
T {holds only gate loads, no read path; 0.2u at minimum length leaks least, source on VSSA and body on VSS} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPDB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l_MPDB_0 sig_type=std_logic lab=DB}
C {lab_pin.sym} -20 -100 0 0 {name=l_MPDB_1 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -130 0 1 {name=l_MPDB_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l_MPDB_3 sig_type=std_logic lab=VDD}
T {as MPD} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNDB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MNDB_0 sig_type=std_logic lab=DB}
C {lab_pin.sym} -20 0 0 0 {name=l_MNDB_1 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l_MNDB_2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l_MNDB_3 sig_type=std_logic lab=VSS}
T {as MND} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MAD l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l_MAD_0 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 120 0 0 {name=l_MAD_1 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 150 0 1 {name=l_MAD_2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 120 0 1 {name=l_MAD_3 sig_type=std_logic lab=VSS}
T {access 1.3x the pull-up for write margin} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MADB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l_MADB_0 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -20 220 0 0 {name=l_MADB_1 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 250 0 1 {name=l_MADB_2 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 220 0 1 {name=l_MADB_3 sig_type=std_logic lab=VSS}
T {as MAD} 60 210 0 0 0.2 0.2 {}
T {mask 6T (C is Mask_bar)} 700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=MPC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -310 0 1 {name=l_MPC_0 sig_type=std_logic lab=C}
C {lab_pin.sym} 680 -340 0 0 {name=l_MPC_1 sig_type=std_logic lab=CB}
C {lab_pin.sym} 720 -370 0 1 {name=l_MPC_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -340 0 1 {name=l_MPC_3 sig_type=std_logic lab=VDD}
T {as MPD} 760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -240 0 0 {name=MNC l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l_MNC_0 sig_type=std_logic lab=C}
C {lab_pin.sym} 680 -240 0 0 {name=l_MNC_1 sig_type=std_logic lab=CB}
C {lab_pin.sym} 720 -210 0 1 {name=l_MNC_2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 -240 0 1 {name=l_MNC_3 sig_type=std_logic lab=VSS}
T {as MND} 760 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPCB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l_MPCB_0 sig_type=std_logic lab=CB}
C {lab_pin.sym} 680 -100 0 0 {name=l_MPCB_1 sig_type=std_logic lab=C}
C {lab_pin.sym} 720 -130 0 1 {name=l_MPCB_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -100 0 1 {name=l_MPCB_3 sig_type=std_logic lab=VDD}
T {as MPD} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNCB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l_MNCB_0 sig_type=std_logic lab=CB}
C {lab_pin.sym} 680 0 0 0 {name=l_MNCB_1 sig_type=std_logic lab=C}
C {lab_pin.sym} 720 30 0 1 {name=l_MNCB_2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 0 0 1 {name=l_MNCB_3 sig_type=std_logic lab=VSS}
T {as MND} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MAC l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l_MAC_0 sig_type=std_logic lab=MBL}
C {lab_pin.sym} 680 120 0 0 {name=l_MAC_1 sig_type=std_logic lab=WL}
C {lab_pin.sym} 720 150 0 1 {name=l_MAC_2 sig_type=std_logic lab=C}
C {lab_pin.sym} 720 120 0 1 {name=l_MAC_3 sig_type=std_logic lab=VSS}
T {as MAD} 760 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MACB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l_MACB_0 sig_type=std_logic lab=MBLB}
C {lab_pin.sym} 680 220 0 0 {name=l_MACB_1 sig_type=std_logic lab=WL}
C {lab_pin.sym} 720 250 0 1 {name=l_MACB_2 sig_type=std_logic lab=CB}
C {lab_pin.sym} 720 220 0 1 {name=l_MACB_3 sig_type=std_logic lab=VSS}
T {as MAD} 760 210 0 0 0.2 0.2 {}
T {compare stack, ML-SL-DB-X and ML-SLB-D-X, then X-C-Y-EVAL} 1400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -340 0 0 {name=MSL l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l_MSL_0 sig_type=std_logic lab=ML}
C {lab_pin.sym} 1380 -340 0 0 {name=l_MSL_1 sig_type=std_logic lab=SL}
C {lab_pin.sym} 1420 -310 0 1 {name=l_MSL_2 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1420 -340 0 1 {name=l_MSL_3 sig_type=std_logic lab=VSS}
T {four-high stack, 0.4u gives 1.5 ns at ss_cold} 1460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -240 0 0 {name=MDB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l_MDB_0 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1380 -240 0 0 {name=l_MDB_1 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1420 -210 0 1 {name=l_MDB_2 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 -240 0 1 {name=l_MDB_3 sig_type=std_logic lab=VSS}
T {as MSL} 1460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MSLB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l_MSLB_0 sig_type=std_logic lab=ML}
C {lab_pin.sym} 1380 -100 0 0 {name=l_MSLB_1 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 1420 -70 0 1 {name=l_MSLB_2 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1420 -100 0 1 {name=l_MSLB_3 sig_type=std_logic lab=VSS}
T {as MSL} 1460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MD l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l_MD_0 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1380 0 0 0 {name=l_MD_1 sig_type=std_logic lab=D}
C {lab_pin.sym} 1420 30 0 1 {name=l_MD_2 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 0 0 1 {name=l_MD_3 sig_type=std_logic lab=VSS}
T {as MSL} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MMASK l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l_MMASK_0 sig_type=std_logic lab=X}
C {lab_pin.sym} 1380 120 0 0 {name=l_MMASK_1 sig_type=std_logic lab=C}
C {lab_pin.sym} 1420 150 0 1 {name=l_MMASK_2 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1420 120 0 1 {name=l_MMASK_3 sig_type=std_logic lab=VSS}
T {Mask_bar device, as MSL} 1460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=MEVAL l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l_MEVAL_0 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1380 220 0 0 {name=l_MEVAL_1 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 1420 250 0 1 {name=l_MEVAL_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 220 0 1 {name=l_MEVAL_3 sig_type=std_logic lab=VSS}
T {ML_Eval device at the foot, source at ground} 1460 210 0 0 0.2 0.2 {}
C {iopin.sym} 200 400 0 0 {name=p1 lab=BL}
C {iopin.sym} 200 430 0 0 {name=p2 lab=BLB}
C {iopin.sym} 200 460 0 0 {name=p3 lab=MBL}
C {iopin.sym} 200 490 0 0 {name=p4 lab=MBLB}
C {ipin.sym} 0 520 0 0 {name=p5 lab=SL}
C {ipin.sym} 0 550 0 0 {name=p6 lab=SLB}
C {ipin.sym} 0 580 0 0 {name=p7 lab=WL}
C {iopin.sym} 200 610 0 0 {name=p8 lab=ML}
C {ipin.sym} 0 640 0 0 {name=p9 lab=EVAL}
C {iopin.sym} 200 670 0 0 {name=p10 lab=VDD}
C {iopin.sym} 200 700 0 0 {name=p11 lab=VSSA}
C {iopin.sym} 200 730 0 0 {name=p12 lab=VSS}
