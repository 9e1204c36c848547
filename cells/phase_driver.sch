v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {phase_driver: search and write phase generator} 0 -520 0 0 0.4 0.4 {}
T {search delay units} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MPSEARCHB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l_MPSEARCHB_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -340 0 0 {name=l_MPSEARCHB_1 sig_type=std_logic lab=SEARCH}
C {lab_pin.sym} 20 -310 0 1 {name=l_MPSEARCHB_2 sig_type=std_logic lab=search_b}
C {lab_pin.sym} 20 -340 0 1 {name=l_MPSEARCHB_3 sig_type=std_logic lab=VDD}
T {input stage behind the controller} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 0 0 {name=MNSEARCHB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -260 0 1 {name=l_MNSEARCHB_0 sig_type=std_logic lab=search_b}
C {lab_pin.sym} -20 -230 0 0 {name=l_MNSEARCHB_1 sig_type=std_logic lab=SEARCH}
C {lab_pin.sym} 20 -200 0 1 {name=l_MNSEARCHB_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -230 0 1 {name=l_MNSEARCHB_3 sig_type=std_logic lab=VSS}
T {as above} 60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPSEARCH0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l_MPSEARCH0_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l_MPSEARCH0_1 sig_type=std_logic lab=search_b}
C {lab_pin.sym} 20 -90 0 1 {name=l_MPSEARCH0_2 sig_type=std_logic lab=search_0}
C {lab_pin.sym} 20 -120 0 1 {name=l_MPSEARCH0_3 sig_type=std_logic lab=VDD}
T {drives both gates and the first unit} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -10 0 0 {name=MNSEARCH0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -40 0 1 {name=l_MNSEARCH0_0 sig_type=std_logic lab=search_0}
C {lab_pin.sym} -20 -10 0 0 {name=l_MNSEARCH0_1 sig_type=std_logic lab=search_b}
C {lab_pin.sym} 20 20 0 1 {name=l_MNSEARCH0_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -10 0 1 {name=l_MNSEARCH0_3 sig_type=std_logic lab=VSS}
T {as above} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPSEARCHU1A l=0.3u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l_MPSEARCHU1A_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l_MPSEARCHU1A_1 sig_type=std_logic lab=search_0}
C {lab_pin.sym} 20 130 0 1 {name=l_MPSEARCHU1A_2 sig_type=std_logic lab=search_1a}
C {lab_pin.sym} 20 100 0 1 {name=l_MPSEARCHU1A_3 sig_type=std_logic lab=VDD}
T {long channel holds the gap across corners} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=MNSEARCHU1A l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l_MNSEARCHU1A_0 sig_type=std_logic lab=search_1a}
C {lab_pin.sym} -20 210 0 0 {name=l_MNSEARCHU1A_1 sig_type=std_logic lab=search_0}
C {lab_pin.sym} 20 240 0 1 {name=l_MNSEARCHU1A_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 210 0 1 {name=l_MNSEARCHU1A_3 sig_type=std_logic lab=VSS}
T {P three times N evens the long-channel edges} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPSEARCHU1B l=0.3u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l_MPSEARCHU1B_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l_MPSEARCHU1B_1 sig_type=std_logic lab=search_1a}
C {lab_pin.sym} 20 350 0 1 {name=l_MPSEARCHU1B_2 sig_type=std_logic lab=search_1}
C {lab_pin.sym} 20 320 0 1 {name=l_MPSEARCHU1B_3 sig_type=std_logic lab=VDD}
T {as above} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=MNSEARCHU1B l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 400 0 1 {name=l_MNSEARCHU1B_0 sig_type=std_logic lab=search_1}
C {lab_pin.sym} -20 430 0 0 {name=l_MNSEARCHU1B_1 sig_type=std_logic lab=search_1a}
C {lab_pin.sym} 20 460 0 1 {name=l_MNSEARCHU1B_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 430 0 1 {name=l_MNSEARCHU1B_3 sig_type=std_logic lab=VSS}
T {as above} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MPSEARCHU2A l=0.3u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l_MPSEARCHU2A_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l_MPSEARCHU2A_1 sig_type=std_logic lab=search_1}
C {lab_pin.sym} 20 570 0 1 {name=l_MPSEARCHU2A_2 sig_type=std_logic lab=search_2a}
C {lab_pin.sym} 20 540 0 1 {name=l_MPSEARCHU2A_3 sig_type=std_logic lab=VDD}
T {long channel holds the gap across corners} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MNSEARCHU2A l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l_MNSEARCHU2A_0 sig_type=std_logic lab=search_2a}
C {lab_pin.sym} -20 650 0 0 {name=l_MNSEARCHU2A_1 sig_type=std_logic lab=search_1}
C {lab_pin.sym} 20 680 0 1 {name=l_MNSEARCHU2A_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l_MNSEARCHU2A_3 sig_type=std_logic lab=VSS}
T {P three times N evens the long-channel edges} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MPSEARCHU2B l=0.3u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l_MPSEARCHU2B_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 760 0 0 {name=l_MPSEARCHU2B_1 sig_type=std_logic lab=search_2a}
C {lab_pin.sym} 20 790 0 1 {name=l_MPSEARCHU2B_2 sig_type=std_logic lab=search_2}
C {lab_pin.sym} 20 760 0 1 {name=l_MPSEARCHU2B_3 sig_type=std_logic lab=VDD}
T {as above} 60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 870 0 0 {name=MNSEARCHU2B l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 840 0 1 {name=l_MNSEARCHU2B_0 sig_type=std_logic lab=search_2}
C {lab_pin.sym} -20 870 0 0 {name=l_MNSEARCHU2B_1 sig_type=std_logic lab=search_2a}
C {lab_pin.sym} 20 900 0 1 {name=l_MNSEARCHU2B_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 870 0 1 {name=l_MNSEARCHU2B_3 sig_type=std_logic lab=VSS}
T {as above} 60 860 0 0 0.2 0.2 {}
T {LAT = SEARCH and delayed twice} 700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -340 0 0 {name=MNLATGA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l_MNLATGA_0 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 680 -340 0 0 {name=l_MNLATGA_1 sig_type=std_logic lab=search_2}
C {lab_pin.sym} 720 -310 0 1 {name=l_MNLATGA_2 sig_type=std_logic lab=lat_mid}
C {lab_pin.sym} 720 -340 0 1 {name=l_MNLATGA_3 sig_type=std_logic lab=VSS}
T {late input next to the output} 760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -230 0 0 {name=MNLATGB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -260 0 1 {name=l_MNLATGB_0 sig_type=std_logic lab=lat_mid}
C {lab_pin.sym} 680 -230 0 0 {name=l_MNLATGB_1 sig_type=std_logic lab=search_0}
C {lab_pin.sym} 720 -200 0 1 {name=l_MNLATGB_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -230 0 1 {name=l_MNLATGB_3 sig_type=std_logic lab=VSS}
T {as above} 760 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=MPLATGA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l_MPLATGA_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -120 0 0 {name=l_MPLATGA_1 sig_type=std_logic lab=search_2}
C {lab_pin.sym} 720 -90 0 1 {name=l_MPLATGA_2 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 720 -120 0 1 {name=l_MPLATGA_3 sig_type=std_logic lab=VDD}
T {parallel pull-up} 760 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -10 0 0 {name=MPLATGB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -40 0 1 {name=l_MPLATGB_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -10 0 0 {name=l_MPLATGB_1 sig_type=std_logic lab=search_0}
C {lab_pin.sym} 720 20 0 1 {name=l_MPLATGB_2 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 720 -10 0 1 {name=l_MPLATGB_3 sig_type=std_logic lab=VDD}
T {as above} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MPLAT1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l_MPLAT1_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l_MPLAT1_1 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 720 130 0 1 {name=l_MPLAT1_2 sig_type=std_logic lab=lat_1}
C {lab_pin.sym} 720 100 0 1 {name=l_MPLAT1_3 sig_type=std_logic lab=VDD}
T {small, to match the EVAL path} 760 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 210 0 0 {name=MNLAT1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 180 0 1 {name=l_MNLAT1_0 sig_type=std_logic lab=lat_1}
C {lab_pin.sym} 680 210 0 0 {name=l_MNLAT1_1 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 720 240 0 1 {name=l_MNLAT1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 210 0 1 {name=l_MNLAT1_3 sig_type=std_logic lab=VSS}
T {as above} 760 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=MPLAT2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l_MPLAT2_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 320 0 0 {name=l_MPLAT2_1 sig_type=std_logic lab=lat_1}
C {lab_pin.sym} 720 350 0 1 {name=l_MPLAT2_2 sig_type=std_logic lab=lat_2}
C {lab_pin.sym} 720 320 0 1 {name=l_MPLAT2_3 sig_type=std_logic lab=VDD}
T {fanout about three} 760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 430 0 0 {name=MNLAT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 400 0 1 {name=l_MNLAT2_0 sig_type=std_logic lab=lat_2}
C {lab_pin.sym} 680 430 0 0 {name=l_MNLAT2_1 sig_type=std_logic lab=lat_1}
C {lab_pin.sym} 720 460 0 1 {name=l_MNLAT2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 430 0 1 {name=l_MNLAT2_3 sig_type=std_logic lab=VSS}
T {as above} 760 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 540 0 0 {name=MPLAT l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l_MPLAT_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 540 0 0 {name=l_MPLAT_1 sig_type=std_logic lab=lat_2}
C {lab_pin.sym} 720 570 0 1 {name=l_MPLAT_2 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 720 540 0 1 {name=l_MPLAT_3 sig_type=std_logic lab=VDD}
T {16 latches and 400 um of wire} 760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 650 0 0 {name=MNLAT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 620 0 1 {name=l_MNLAT_0 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 680 650 0 0 {name=l_MNLAT_1 sig_type=std_logic lab=lat_2}
C {lab_pin.sym} 720 680 0 1 {name=l_MNLAT_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 650 0 1 {name=l_MNLAT_3 sig_type=std_logic lab=VSS}
T {as above} 760 640 0 0 0.2 0.2 {}
T {EVAL = SEARCH delayed once} 1400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -340 0 0 {name=MPEVAL1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l_MPEVAL1_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -340 0 0 {name=l_MPEVAL1_1 sig_type=std_logic lab=search_1}
C {lab_pin.sym} 1420 -310 0 1 {name=l_MPEVAL1_2 sig_type=std_logic lab=eval_1}
C {lab_pin.sym} 1420 -340 0 1 {name=l_MPEVAL1_3 sig_type=std_logic lab=VDD}
T {light load on the delay unit} 1460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -230 0 0 {name=MNEVAL1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -260 0 1 {name=l_MNEVAL1_0 sig_type=std_logic lab=eval_1}
C {lab_pin.sym} 1380 -230 0 0 {name=l_MNEVAL1_1 sig_type=std_logic lab=search_1}
C {lab_pin.sym} 1420 -200 0 1 {name=l_MNEVAL1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -230 0 1 {name=l_MNEVAL1_3 sig_type=std_logic lab=VSS}
T {as above} 1460 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -120 0 0 {name=MPEVAL2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l_MPEVAL2_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -120 0 0 {name=l_MPEVAL2_1 sig_type=std_logic lab=eval_1}
C {lab_pin.sym} 1420 -90 0 1 {name=l_MPEVAL2_2 sig_type=std_logic lab=eval_2}
C {lab_pin.sym} 1420 -120 0 1 {name=l_MPEVAL2_3 sig_type=std_logic lab=VDD}
T {fanout about three} 1460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -10 0 0 {name=MNEVAL2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -40 0 1 {name=l_MNEVAL2_0 sig_type=std_logic lab=eval_2}
C {lab_pin.sym} 1380 -10 0 0 {name=l_MNEVAL2_1 sig_type=std_logic lab=eval_1}
C {lab_pin.sym} 1420 20 0 1 {name=l_MNEVAL2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -10 0 1 {name=l_MNEVAL2_3 sig_type=std_logic lab=VSS}
T {as above} 1460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPEVAL3 l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l_MPEVAL3_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l_MPEVAL3_1 sig_type=std_logic lab=eval_2}
C {lab_pin.sym} 1420 130 0 1 {name=l_MPEVAL3_2 sig_type=std_logic lab=eval_3}
C {lab_pin.sym} 1420 100 0 1 {name=l_MPEVAL3_3 sig_type=std_logic lab=VDD}
T {fanout about three} 1460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 210 0 0 {name=MNEVAL3 l=0.13u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 180 0 1 {name=l_MNEVAL3_0 sig_type=std_logic lab=eval_3}
C {lab_pin.sym} 1380 210 0 0 {name=l_MNEVAL3_1 sig_type=std_logic lab=eval_2}
C {lab_pin.sym} 1420 240 0 1 {name=l_MNEVAL3_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 210 0 1 {name=l_MNEVAL3_3 sig_type=std_logic lab=VSS}
T {as above} 1460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MPEVAL l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l_MPEVAL_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 320 0 0 {name=l_MPEVAL_1 sig_type=std_logic lab=eval_3}
C {lab_pin.sym} 1420 350 0 1 {name=l_MPEVAL_2 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 1420 320 0 1 {name=l_MPEVAL_3 sig_type=std_logic lab=VDD}
T {0.45 pF EVAL net} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 430 0 0 {name=MNEVAL l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 400 0 1 {name=l_MNEVAL_0 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 1380 430 0 0 {name=l_MNEVAL_1 sig_type=std_logic lab=eval_3}
C {lab_pin.sym} 1420 460 0 1 {name=l_MNEVAL_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 430 0 1 {name=l_MNEVAL_3 sig_type=std_logic lab=VSS}
T {as above} 1460 420 0 0 0.2 0.2 {}
T {PRE_B = SEARCH or delayed twice} 2100 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -340 0 0 {name=MPPREGA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -370 0 1 {name=l_MPPREGA_0 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 2080 -340 0 0 {name=l_MPPREGA_1 sig_type=std_logic lab=search_2}
C {lab_pin.sym} 2120 -310 0 1 {name=l_MPPREGA_2 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 2120 -340 0 1 {name=l_MPPREGA_3 sig_type=std_logic lab=VDD}
T {late input next to the output} 2160 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -230 0 0 {name=MPPREGB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -260 0 1 {name=l_MPPREGB_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -230 0 0 {name=l_MPPREGB_1 sig_type=std_logic lab=search_0}
C {lab_pin.sym} 2120 -200 0 1 {name=l_MPPREGB_2 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 2120 -230 0 1 {name=l_MPPREGB_3 sig_type=std_logic lab=VDD}
T {as above} 2160 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -120 0 0 {name=MNPREGA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -150 0 1 {name=l_MNPREGA_0 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 2080 -120 0 0 {name=l_MNPREGA_1 sig_type=std_logic lab=search_2}
C {lab_pin.sym} 2120 -90 0 1 {name=l_MNPREGA_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -120 0 1 {name=l_MNPREGA_3 sig_type=std_logic lab=VSS}
T {parallel pull-down} 2160 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -10 0 0 {name=MNPREGB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -40 0 1 {name=l_MNPREGB_0 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 2080 -10 0 0 {name=l_MNPREGB_1 sig_type=std_logic lab=search_0}
C {lab_pin.sym} 2120 20 0 1 {name=l_MNPREGB_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -10 0 1 {name=l_MNPREGB_3 sig_type=std_logic lab=VSS}
T {as above} 2160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=MPPRE1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l_MPPRE1_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 100 0 0 {name=l_MPPRE1_1 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 2120 130 0 1 {name=l_MPPRE1_2 sig_type=std_logic lab=pre_1}
C {lab_pin.sym} 2120 100 0 1 {name=l_MPPRE1_3 sig_type=std_logic lab=VDD}
T {small, to match the EVAL path} 2160 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 210 0 0 {name=MNPRE1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 180 0 1 {name=l_MNPRE1_0 sig_type=std_logic lab=pre_1}
C {lab_pin.sym} 2080 210 0 0 {name=l_MNPRE1_1 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 2120 240 0 1 {name=l_MNPRE1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 210 0 1 {name=l_MNPRE1_3 sig_type=std_logic lab=VSS}
T {as above} 2160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=MPPRE2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l_MPPRE2_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 320 0 0 {name=l_MPPRE2_1 sig_type=std_logic lab=pre_1}
C {lab_pin.sym} 2120 350 0 1 {name=l_MPPRE2_2 sig_type=std_logic lab=pre_2}
C {lab_pin.sym} 2120 320 0 1 {name=l_MPPRE2_3 sig_type=std_logic lab=VDD}
T {fanout about three} 2160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 430 0 0 {name=MNPRE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 400 0 1 {name=l_MNPRE2_0 sig_type=std_logic lab=pre_2}
C {lab_pin.sym} 2080 430 0 0 {name=l_MNPRE2_1 sig_type=std_logic lab=pre_1}
C {lab_pin.sym} 2120 460 0 1 {name=l_MNPRE2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 430 0 1 {name=l_MNPRE2_3 sig_type=std_logic lab=VSS}
T {as above} 2160 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 540 0 0 {name=MPPREB l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 510 0 1 {name=l_MPPREB_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 540 0 0 {name=l_MPPREB_1 sig_type=std_logic lab=pre_2}
C {lab_pin.sym} 2120 570 0 1 {name=l_MPPREB_2 sig_type=std_logic lab=PRE_B}
C {lab_pin.sym} 2120 540 0 1 {name=l_MPPREB_3 sig_type=std_logic lab=VDD}
T {16 precharge gates and 400 um of wire} 2160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 650 0 0 {name=MNPREB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 620 0 1 {name=l_MNPREB_0 sig_type=std_logic lab=PRE_B}
C {lab_pin.sym} 2080 650 0 0 {name=l_MNPREB_1 sig_type=std_logic lab=pre_2}
C {lab_pin.sym} 2120 680 0 1 {name=l_MNPREB_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 650 0 1 {name=l_MNPREB_3 sig_type=std_logic lab=VSS}
T {as above} 2160 640 0 0 0.2 0.2 {}
T {write delay units} 2800 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -340 0 0 {name=MPWRITEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 1 {name=l_MPWRITEB_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -340 0 0 {name=l_MPWRITEB_1 sig_type=std_logic lab=WRITE}
C {lab_pin.sym} 2820 -310 0 1 {name=l_MPWRITEB_2 sig_type=std_logic lab=write_b}
C {lab_pin.sym} 2820 -340 0 1 {name=l_MPWRITEB_3 sig_type=std_logic lab=VDD}
T {input stage behind the controller} 2860 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -230 0 0 {name=MNWRITEB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -260 0 1 {name=l_MNWRITEB_0 sig_type=std_logic lab=write_b}
C {lab_pin.sym} 2780 -230 0 0 {name=l_MNWRITEB_1 sig_type=std_logic lab=WRITE}
C {lab_pin.sym} 2820 -200 0 1 {name=l_MNWRITEB_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -230 0 1 {name=l_MNWRITEB_3 sig_type=std_logic lab=VSS}
T {as above} 2860 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -120 0 0 {name=MPWRITE0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -150 0 1 {name=l_MPWRITE0_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -120 0 0 {name=l_MPWRITE0_1 sig_type=std_logic lab=write_b}
C {lab_pin.sym} 2820 -90 0 1 {name=l_MPWRITE0_2 sig_type=std_logic lab=write_0}
C {lab_pin.sym} 2820 -120 0 1 {name=l_MPWRITE0_3 sig_type=std_logic lab=VDD}
T {drives both gates and the first unit} 2860 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -10 0 0 {name=MNWRITE0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -40 0 1 {name=l_MNWRITE0_0 sig_type=std_logic lab=write_0}
C {lab_pin.sym} 2780 -10 0 0 {name=l_MNWRITE0_1 sig_type=std_logic lab=write_b}
C {lab_pin.sym} 2820 20 0 1 {name=l_MNWRITE0_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -10 0 1 {name=l_MNWRITE0_3 sig_type=std_logic lab=VSS}
T {as above} 2860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 100 0 0 {name=MPWRITEU1A l=0.3u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l_MPWRITEU1A_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 100 0 0 {name=l_MPWRITEU1A_1 sig_type=std_logic lab=write_0}
C {lab_pin.sym} 2820 130 0 1 {name=l_MPWRITEU1A_2 sig_type=std_logic lab=write_1a}
C {lab_pin.sym} 2820 100 0 1 {name=l_MPWRITEU1A_3 sig_type=std_logic lab=VDD}
T {long channel holds the gap across corners} 2860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 210 0 0 {name=MNWRITEU1A l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 180 0 1 {name=l_MNWRITEU1A_0 sig_type=std_logic lab=write_1a}
C {lab_pin.sym} 2780 210 0 0 {name=l_MNWRITEU1A_1 sig_type=std_logic lab=write_0}
C {lab_pin.sym} 2820 240 0 1 {name=l_MNWRITEU1A_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 210 0 1 {name=l_MNWRITEU1A_3 sig_type=std_logic lab=VSS}
T {P three times N evens the long-channel edges} 2860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 320 0 0 {name=MPWRITEU1B l=0.3u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l_MPWRITEU1B_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 320 0 0 {name=l_MPWRITEU1B_1 sig_type=std_logic lab=write_1a}
C {lab_pin.sym} 2820 350 0 1 {name=l_MPWRITEU1B_2 sig_type=std_logic lab=write_1}
C {lab_pin.sym} 2820 320 0 1 {name=l_MPWRITEU1B_3 sig_type=std_logic lab=VDD}
T {as above} 2860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 430 0 0 {name=MNWRITEU1B l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 400 0 1 {name=l_MNWRITEU1B_0 sig_type=std_logic lab=write_1}
C {lab_pin.sym} 2780 430 0 0 {name=l_MNWRITEU1B_1 sig_type=std_logic lab=write_1a}
C {lab_pin.sym} 2820 460 0 1 {name=l_MNWRITEU1B_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 430 0 1 {name=l_MNWRITEU1B_3 sig_type=std_logic lab=VSS}
T {as above} 2860 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 540 0 0 {name=MPWRITEU2A l=0.3u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 510 0 1 {name=l_MPWRITEU2A_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 540 0 0 {name=l_MPWRITEU2A_1 sig_type=std_logic lab=write_1}
C {lab_pin.sym} 2820 570 0 1 {name=l_MPWRITEU2A_2 sig_type=std_logic lab=write_2a}
C {lab_pin.sym} 2820 540 0 1 {name=l_MPWRITEU2A_3 sig_type=std_logic lab=VDD}
T {long channel holds the gap across corners} 2860 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 650 0 0 {name=MNWRITEU2A l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 620 0 1 {name=l_MNWRITEU2A_0 sig_type=std_logic lab=write_2a}
C {lab_pin.sym} 2780 650 0 0 {name=l_MNWRITEU2A_1 sig_type=std_logic lab=write_1}
C {lab_pin.sym} 2820 680 0 1 {name=l_MNWRITEU2A_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 650 0 1 {name=l_MNWRITEU2A_3 sig_type=std_logic lab=VSS}
T {P three times N evens the long-channel edges} 2860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 760 0 0 {name=MPWRITEU2B l=0.3u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l_MPWRITEU2B_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 760 0 0 {name=l_MPWRITEU2B_1 sig_type=std_logic lab=write_2a}
C {lab_pin.sym} 2820 790 0 1 {name=l_MPWRITEU2B_2 sig_type=std_logic lab=write_2}
C {lab_pin.sym} 2820 760 0 1 {name=l_MPWRITEU2B_3 sig_type=std_logic lab=VDD}
T {as above} 2860 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 870 0 0 {name=MNWRITEU2B l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 840 0 1 {name=l_MNWRITEU2B_0 sig_type=std_logic lab=write_2}
C {lab_pin.sym} 2780 870 0 0 {name=l_MNWRITEU2B_1 sig_type=std_logic lab=write_2a}
C {lab_pin.sym} 2820 900 0 1 {name=l_MNWRITEU2B_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 870 0 1 {name=l_MNWRITEU2B_3 sig_type=std_logic lab=VSS}
T {as above} 2860 860 0 0 0.2 0.2 {}
T {WLEN = WRITE and delayed twice} 3500 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -340 0 0 {name=MNWLENGA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -370 0 1 {name=l_MNWLENGA_0 sig_type=std_logic lab=wlen_n}
C {lab_pin.sym} 3480 -340 0 0 {name=l_MNWLENGA_1 sig_type=std_logic lab=write_2}
C {lab_pin.sym} 3520 -310 0 1 {name=l_MNWLENGA_2 sig_type=std_logic lab=wlen_mid}
C {lab_pin.sym} 3520 -340 0 1 {name=l_MNWLENGA_3 sig_type=std_logic lab=VSS}
T {late input next to the output} 3560 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -230 0 0 {name=MNWLENGB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -260 0 1 {name=l_MNWLENGB_0 sig_type=std_logic lab=wlen_mid}
C {lab_pin.sym} 3480 -230 0 0 {name=l_MNWLENGB_1 sig_type=std_logic lab=write_0}
C {lab_pin.sym} 3520 -200 0 1 {name=l_MNWLENGB_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 -230 0 1 {name=l_MNWLENGB_3 sig_type=std_logic lab=VSS}
T {as above} 3560 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -120 0 0 {name=MPWLENGA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -150 0 1 {name=l_MPWLENGA_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 -120 0 0 {name=l_MPWLENGA_1 sig_type=std_logic lab=write_2}
C {lab_pin.sym} 3520 -90 0 1 {name=l_MPWLENGA_2 sig_type=std_logic lab=wlen_n}
C {lab_pin.sym} 3520 -120 0 1 {name=l_MPWLENGA_3 sig_type=std_logic lab=VDD}
T {parallel pull-up} 3560 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -10 0 0 {name=MPWLENGB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -40 0 1 {name=l_MPWLENGB_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 -10 0 0 {name=l_MPWLENGB_1 sig_type=std_logic lab=write_0}
C {lab_pin.sym} 3520 20 0 1 {name=l_MPWLENGB_2 sig_type=std_logic lab=wlen_n}
C {lab_pin.sym} 3520 -10 0 1 {name=l_MPWLENGB_3 sig_type=std_logic lab=VDD}
T {as above} 3560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 100 0 0 {name=MPWLEN1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 70 0 1 {name=l_MPWLEN1_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 100 0 0 {name=l_MPWLEN1_1 sig_type=std_logic lab=wlen_n}
C {lab_pin.sym} 3520 130 0 1 {name=l_MPWLEN1_2 sig_type=std_logic lab=wlen_1}
C {lab_pin.sym} 3520 100 0 1 {name=l_MPWLEN1_3 sig_type=std_logic lab=VDD}
T {small, to match the EVAL path} 3560 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 210 0 0 {name=MNWLEN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 180 0 1 {name=l_MNWLEN1_0 sig_type=std_logic lab=wlen_1}
C {lab_pin.sym} 3480 210 0 0 {name=l_MNWLEN1_1 sig_type=std_logic lab=wlen_n}
C {lab_pin.sym} 3520 240 0 1 {name=l_MNWLEN1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 210 0 1 {name=l_MNWLEN1_3 sig_type=std_logic lab=VSS}
T {as above} 3560 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 320 0 0 {name=MPWLEN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 290 0 1 {name=l_MPWLEN2_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 320 0 0 {name=l_MPWLEN2_1 sig_type=std_logic lab=wlen_1}
C {lab_pin.sym} 3520 350 0 1 {name=l_MPWLEN2_2 sig_type=std_logic lab=wlen_2}
C {lab_pin.sym} 3520 320 0 1 {name=l_MPWLEN2_3 sig_type=std_logic lab=VDD}
T {fanout about three} 3560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 430 0 0 {name=MNWLEN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 400 0 1 {name=l_MNWLEN2_0 sig_type=std_logic lab=wlen_2}
C {lab_pin.sym} 3480 430 0 0 {name=l_MNWLEN2_1 sig_type=std_logic lab=wlen_1}
C {lab_pin.sym} 3520 460 0 1 {name=l_MNWLEN2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 430 0 1 {name=l_MNWLEN2_3 sig_type=std_logic lab=VSS}
T {as above} 3560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 540 0 0 {name=MPWLEN l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 510 0 1 {name=l_MPWLEN_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 540 0 0 {name=l_MPWLEN_1 sig_type=std_logic lab=wlen_2}
C {lab_pin.sym} 3520 570 0 1 {name=l_MPWLEN_2 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 3520 540 0 1 {name=l_MPWLEN_3 sig_type=std_logic lab=VDD}
T {16 word-line NANDs and 400 um of wire} 3560 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 650 0 0 {name=MNWLEN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 620 0 1 {name=l_MNWLEN_0 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 3480 650 0 0 {name=l_MNWLEN_1 sig_type=std_logic lab=wlen_2}
C {lab_pin.sym} 3520 680 0 1 {name=l_MNWLEN_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 650 0 1 {name=l_MNWLEN_3 sig_type=std_logic lab=VSS}
T {as above} 3560 640 0 0 0.2 0.2 {}
T {WE = WRITE delayed once} 4200 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -340 0 0 {name=MPWE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -370 0 1 {name=l_MPWE1_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 -340 0 0 {name=l_MPWE1_1 sig_type=std_logic lab=write_1}
C {lab_pin.sym} 4220 -310 0 1 {name=l_MPWE1_2 sig_type=std_logic lab=we_1}
C {lab_pin.sym} 4220 -340 0 1 {name=l_MPWE1_3 sig_type=std_logic lab=VDD}
T {light load on the delay unit} 4260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -230 0 0 {name=MNWE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -260 0 1 {name=l_MNWE1_0 sig_type=std_logic lab=we_1}
C {lab_pin.sym} 4180 -230 0 0 {name=l_MNWE1_1 sig_type=std_logic lab=write_1}
C {lab_pin.sym} 4220 -200 0 1 {name=l_MNWE1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 -230 0 1 {name=l_MNWE1_3 sig_type=std_logic lab=VSS}
T {as above} 4260 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -120 0 0 {name=MPWE2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -150 0 1 {name=l_MPWE2_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 -120 0 0 {name=l_MPWE2_1 sig_type=std_logic lab=we_1}
C {lab_pin.sym} 4220 -90 0 1 {name=l_MPWE2_2 sig_type=std_logic lab=we_2}
C {lab_pin.sym} 4220 -120 0 1 {name=l_MPWE2_3 sig_type=std_logic lab=VDD}
T {fanout about three} 4260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -10 0 0 {name=MNWE2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -40 0 1 {name=l_MNWE2_0 sig_type=std_logic lab=we_2}
C {lab_pin.sym} 4180 -10 0 0 {name=l_MNWE2_1 sig_type=std_logic lab=we_1}
C {lab_pin.sym} 4220 20 0 1 {name=l_MNWE2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 -10 0 1 {name=l_MNWE2_3 sig_type=std_logic lab=VSS}
T {as above} 4260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 100 0 0 {name=MPWE3 l=0.13u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 70 0 1 {name=l_MPWE3_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 100 0 0 {name=l_MPWE3_1 sig_type=std_logic lab=we_2}
C {lab_pin.sym} 4220 130 0 1 {name=l_MPWE3_2 sig_type=std_logic lab=we_3}
C {lab_pin.sym} 4220 100 0 1 {name=l_MPWE3_3 sig_type=std_logic lab=VDD}
T {fanout about three} 4260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 210 0 0 {name=MNWE3 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 180 0 1 {name=l_MNWE3_0 sig_type=std_logic lab=we_3}
C {lab_pin.sym} 4180 210 0 0 {name=l_MNWE3_1 sig_type=std_logic lab=we_2}
C {lab_pin.sym} 4220 240 0 1 {name=l_MNWE3_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 210 0 1 {name=l_MNWE3_3 sig_type=std_logic lab=VSS}
T {as above} 4260 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 320 0 0 {name=MPWE l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 290 0 1 {name=l_MPWE_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 320 0 0 {name=l_MPWE_1 sig_type=std_logic lab=we_3}
C {lab_pin.sym} 4220 350 0 1 {name=l_MPWE_2 sig_type=std_logic lab=WE}
C {lab_pin.sym} 4220 320 0 1 {name=l_MPWE_3 sig_type=std_logic lab=VDD}
T {16 write drivers and 400 um of wire} 4260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 430 0 0 {name=MNWE l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 400 0 1 {name=l_MNWE_0 sig_type=std_logic lab=WE}
C {lab_pin.sym} 4180 430 0 0 {name=l_MNWE_1 sig_type=std_logic lab=we_3}
C {lab_pin.sym} 4220 460 0 1 {name=l_MNWE_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 430 0 1 {name=l_MNWE_3 sig_type=std_logic lab=VSS}
T {as above} 4260 420 0 0 0.2 0.2 {}
T {BLPRE_B = WRITE or delayed twice} 4900 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -340 0 0 {name=MPBLPREGA l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -370 0 1 {name=l_MPBLPREGA_0 sig_type=std_logic lab=blpre_mid}
C {lab_pin.sym} 4880 -340 0 0 {name=l_MPBLPREGA_1 sig_type=std_logic lab=write_2}
C {lab_pin.sym} 4920 -310 0 1 {name=l_MPBLPREGA_2 sig_type=std_logic lab=blpre_n}
C {lab_pin.sym} 4920 -340 0 1 {name=l_MPBLPREGA_3 sig_type=std_logic lab=VDD}
T {late input next to the output} 4960 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -230 0 0 {name=MPBLPREGB l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -260 0 1 {name=l_MPBLPREGB_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4880 -230 0 0 {name=l_MPBLPREGB_1 sig_type=std_logic lab=write_0}
C {lab_pin.sym} 4920 -200 0 1 {name=l_MPBLPREGB_2 sig_type=std_logic lab=blpre_mid}
C {lab_pin.sym} 4920 -230 0 1 {name=l_MPBLPREGB_3 sig_type=std_logic lab=VDD}
T {as above} 4960 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -120 0 0 {name=MNBLPREGA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -150 0 1 {name=l_MNBLPREGA_0 sig_type=std_logic lab=blpre_n}
C {lab_pin.sym} 4880 -120 0 0 {name=l_MNBLPREGA_1 sig_type=std_logic lab=write_2}
C {lab_pin.sym} 4920 -90 0 1 {name=l_MNBLPREGA_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 -120 0 1 {name=l_MNBLPREGA_3 sig_type=std_logic lab=VSS}
T {parallel pull-down} 4960 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -10 0 0 {name=MNBLPREGB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -40 0 1 {name=l_MNBLPREGB_0 sig_type=std_logic lab=blpre_n}
C {lab_pin.sym} 4880 -10 0 0 {name=l_MNBLPREGB_1 sig_type=std_logic lab=write_0}
C {lab_pin.sym} 4920 20 0 1 {name=l_MNBLPREGB_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 -10 0 1 {name=l_MNBLPREGB_3 sig_type=std_logic lab=VSS}
T {as above} 4960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 100 0 0 {name=MPBLPRE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 70 0 1 {name=l_MPBLPRE1_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4880 100 0 0 {name=l_MPBLPRE1_1 sig_type=std_logic lab=blpre_n}
C {lab_pin.sym} 4920 130 0 1 {name=l_MPBLPRE1_2 sig_type=std_logic lab=blpre_1}
C {lab_pin.sym} 4920 100 0 1 {name=l_MPBLPRE1_3 sig_type=std_logic lab=VDD}
T {small, to match the EVAL path} 4960 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 210 0 0 {name=MNBLPRE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 180 0 1 {name=l_MNBLPRE1_0 sig_type=std_logic lab=blpre_1}
C {lab_pin.sym} 4880 210 0 0 {name=l_MNBLPRE1_1 sig_type=std_logic lab=blpre_n}
C {lab_pin.sym} 4920 240 0 1 {name=l_MNBLPRE1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 210 0 1 {name=l_MNBLPRE1_3 sig_type=std_logic lab=VSS}
T {as above} 4960 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 320 0 0 {name=MPBLPRE2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 290 0 1 {name=l_MPBLPRE2_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4880 320 0 0 {name=l_MPBLPRE2_1 sig_type=std_logic lab=blpre_1}
C {lab_pin.sym} 4920 350 0 1 {name=l_MPBLPRE2_2 sig_type=std_logic lab=blpre_2}
C {lab_pin.sym} 4920 320 0 1 {name=l_MPBLPRE2_3 sig_type=std_logic lab=VDD}
T {fanout about three} 4960 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 430 0 0 {name=MNBLPRE2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 400 0 1 {name=l_MNBLPRE2_0 sig_type=std_logic lab=blpre_2}
C {lab_pin.sym} 4880 430 0 0 {name=l_MNBLPRE2_1 sig_type=std_logic lab=blpre_1}
C {lab_pin.sym} 4920 460 0 1 {name=l_MNBLPRE2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 430 0 1 {name=l_MNBLPRE2_3 sig_type=std_logic lab=VSS}
T {as above} 4960 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 540 0 0 {name=MPBLPREB l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 510 0 1 {name=l_MPBLPREB_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4880 540 0 0 {name=l_MPBLPREB_1 sig_type=std_logic lab=blpre_2}
C {lab_pin.sym} 4920 570 0 1 {name=l_MPBLPREB_2 sig_type=std_logic lab=BLPRE_B}
C {lab_pin.sym} 4920 540 0 1 {name=l_MPBLPREB_3 sig_type=std_logic lab=VDD}
T {96 precharge gates and 400 um of wire} 4960 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 650 0 0 {name=MNBLPREB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 620 0 1 {name=l_MNBLPREB_0 sig_type=std_logic lab=BLPRE_B}
C {lab_pin.sym} 4880 650 0 0 {name=l_MNBLPREB_1 sig_type=std_logic lab=blpre_2}
C {lab_pin.sym} 4920 680 0 1 {name=l_MNBLPREB_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 650 0 1 {name=l_MNBLPREB_3 sig_type=std_logic lab=VSS}
T {as above} 4960 640 0 0 0.2 0.2 {}
C {ipin.sym} 0 400 0 0 {name=p1 lab=SEARCH}
C {ipin.sym} 0 430 0 0 {name=p2 lab=WRITE}
C {opin.sym} 200 460 0 0 {name=p3 lab=PRE_B}
C {opin.sym} 200 490 0 0 {name=p4 lab=EVAL}
C {opin.sym} 200 520 0 0 {name=p5 lab=LAT}
C {opin.sym} 200 550 0 0 {name=p6 lab=BLPRE_B}
C {opin.sym} 200 580 0 0 {name=p7 lab=WE}
C {opin.sym} 200 610 0 0 {name=p8 lab=WLEN}
C {iopin.sym} 200 640 0 0 {name=p9 lab=VDD}
C {iopin.sym} 200 670 0 0 {name=p10 lab=VSS}
