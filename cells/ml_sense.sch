v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ml_sense: skewed sense inverter on VDDP, match latch and MATCH driver on VDD} 0 -520 0 0 0.4 0.4 {}
T {sense inverter} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MSENSEP l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l_MSENSEP_0 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -20 -340 0 0 {name=l_MSENSEP_1 sig_type=std_logic lab=ML}
C {lab_pin.sym} 20 -310 0 1 {name=l_MSENSEP_2 sig_type=std_logic lab=SO}
C {lab_pin.sym} 20 -340 0 1 {name=l_MSENSEP_3 sig_type=std_logic lab=VDD}
T {wide, lifts the trip and charges SO fast at ss_cold; on the switched VDDP, since off it leaks about 23 nA at ff_hot} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=MSENSEN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l_MSENSEN_0 sig_type=std_logic lab=SO}
C {lab_pin.sym} -20 -220 0 0 {name=l_MSENSEN_1 sig_type=std_logic lab=ML}
C {lab_pin.sym} 20 -190 0 1 {name=l_MSENSEN_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -220 0 1 {name=l_MSENSEN_3 sig_type=std_logic lab=VSS}
T {narrow pull-down, trip near 0.58 VDD} 60 -230 0 0 0.2 0.2 {}
T {latch clock} 700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=MLATP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l_MLATP_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -340 0 0 {name=l_MLATP_1 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 720 -310 0 1 {name=l_MLATP_2 sig_type=std_logic lab=LAT_B}
C {lab_pin.sym} 720 -340 0 1 {name=l_MLATP_3 sig_type=std_logic lab=VDD}
T {local complement only} 760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -220 0 0 {name=MLATN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -250 0 1 {name=l_MLATN_0 sig_type=std_logic lab=LAT_B}
C {lab_pin.sym} 680 -220 0 0 {name=l_MLATN_1 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 720 -190 0 1 {name=l_MLATN_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -220 0 1 {name=l_MLATN_3 sig_type=std_logic lab=VSS}
T {minimum} 760 -230 0 0 0.2 0.2 {}
T {pass gate, open while LAT is high} 1400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -340 0 0 {name=MPASSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l_MPASSN_0 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1380 -340 0 0 {name=l_MPASSN_1 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 1420 -310 0 1 {name=l_MPASSN_2 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1420 -340 0 1 {name=l_MPASSN_3 sig_type=std_logic lab=VSS}
T {passes the low level of SO} 1460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -220 0 0 {name=MPASSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -250 0 1 {name=l_MPASSP_0 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1380 -220 0 0 {name=l_MPASSP_1 sig_type=std_logic lab=LAT_B}
C {lab_pin.sym} 1420 -190 0 1 {name=l_MPASSP_2 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1420 -220 0 1 {name=l_MPASSP_3 sig_type=std_logic lab=VDD}
T {passes the high level of SO} 1460 -230 0 0 0.2 0.2 {}
T {output inverter} 2100 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -340 0 0 {name=MOUTP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -370 0 1 {name=l_MOUTP_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -340 0 0 {name=l_MOUTP_1 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2120 -310 0 1 {name=l_MOUTP_2 sig_type=std_logic lab=MATCH}
C {lab_pin.sym} 2120 -340 0 1 {name=l_MOUTP_3 sig_type=std_logic lab=VDD}
T {drives one inverter and the row wire} 2160 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -220 0 0 {name=MOUTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -250 0 1 {name=l_MOUTN_0 sig_type=std_logic lab=MATCH}
C {lab_pin.sym} 2080 -220 0 0 {name=l_MOUTN_1 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2120 -190 0 1 {name=l_MOUTN_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -220 0 1 {name=l_MOUTN_3 sig_type=std_logic lab=VSS}
T {as MOUTP} 2160 -230 0 0 0.2 0.2 {}
T {feedback, on while LAT is low} 2800 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -340 0 0 {name=MFBP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 1 {name=l_MFBP1_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -340 0 0 {name=l_MFBP1_1 sig_type=std_logic lab=MATCH}
C {lab_pin.sym} 2820 -310 0 1 {name=l_MFBP1_2 sig_type=std_logic lab=FB_P}
C {lab_pin.sym} 2820 -340 0 1 {name=l_MFBP1_3 sig_type=std_logic lab=VDD}
T {minimum, never fights the pass gate} 2860 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -220 0 0 {name=MFBP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -250 0 1 {name=l_MFBP2_0 sig_type=std_logic lab=FB_P}
C {lab_pin.sym} 2780 -220 0 0 {name=l_MFBP2_1 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 2820 -190 0 1 {name=l_MFBP2_2 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2820 -220 0 1 {name=l_MFBP2_3 sig_type=std_logic lab=VDD}
T {minimum} 2860 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=MFBN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l_MFBN2_0 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2780 -100 0 0 {name=l_MFBN2_1 sig_type=std_logic lab=LAT_B}
C {lab_pin.sym} 2820 -70 0 1 {name=l_MFBN2_2 sig_type=std_logic lab=FB_N}
C {lab_pin.sym} 2820 -100 0 1 {name=l_MFBN2_3 sig_type=std_logic lab=VSS}
T {minimum} 2860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 20 0 0 {name=MFBN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -10 0 1 {name=l_MFBN1_0 sig_type=std_logic lab=FB_N}
C {lab_pin.sym} 2780 20 0 0 {name=l_MFBN1_1 sig_type=std_logic lab=MATCH}
C {lab_pin.sym} 2820 50 0 1 {name=l_MFBN1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 20 0 1 {name=l_MFBN1_3 sig_type=std_logic lab=VSS}
T {minimum} 2860 10 0 0 0.2 0.2 {}
C {ipin.sym} 0 880 0 0 {name=p1 lab=ML}
C {ipin.sym} 0 910 0 0 {name=p2 lab=LAT}
C {opin.sym} 200 940 0 0 {name=p3 lab=SO}
C {opin.sym} 200 970 0 0 {name=p4 lab=MATCH}
C {iopin.sym} 200 1000 0 0 {name=p7 lab=VDDP}
C {iopin.sym} 200 1030 0 0 {name=p5 lab=VDD}
C {iopin.sym} 200 1060 0 0 {name=p6 lab=VSS}
