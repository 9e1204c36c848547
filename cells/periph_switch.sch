v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {periph_switch: one word's share of the VDDP header, decoupling and clamps} 0 -520 0 0 0.4 0.4 {}
T {header} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MHEAD l=0.5u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l_MHEAD_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -340 0 0 {name=l_MHEAD_1 sig_type=std_logic lab=STBY_P}
C {lab_pin.sym} 20 -310 0 1 {name=l_MHEAD_2 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 -340 0 1 {name=l_MHEAD_3 sig_type=std_logic lab=VDD}
T {0.5u long leaks a sixth of a 0.13u device of the same width when off; sixteen keep VDDP within 81 mV of VDD in an evaluate at ss_cold} 60 -350 0 0 0.2 0.2 {}
T {clamp enable} 700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=MENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l_MENP_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -340 0 0 {name=l_MENP_1 sig_type=std_logic lab=STBY_P}
C {lab_pin.sym} 720 -310 0 1 {name=l_MENP_2 sig_type=std_logic lab=AWAKE}
C {lab_pin.sym} 720 -340 0 1 {name=l_MENP_3 sig_type=std_logic lab=VDD}
T {AWAKE is STBY_P inverted} 760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -230 0 0 {name=MENN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -260 0 1 {name=l_MENN_0 sig_type=std_logic lab=AWAKE}
C {lab_pin.sym} 680 -230 0 0 {name=l_MENN_1 sig_type=std_logic lab=STBY_P}
C {lab_pin.sym} 720 -200 0 1 {name=l_MENN_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -230 0 1 {name=l_MENN_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=MCLP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l_MCLP1_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -120 0 0 {name=l_MCLP1_1 sig_type=std_logic lab=AWAKE}
C {lab_pin.sym} 720 -90 0 1 {name=l_MCLP1_2 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 720 -120 0 1 {name=l_MCLP1_3 sig_type=std_logic lab=VDD}
T {CLAMP is high while asleep or while VDDP is still low} 760 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -10 0 0 {name=MCLP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -40 0 1 {name=l_MCLP2_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -10 0 0 {name=l_MCLP2_1 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 720 20 0 1 {name=l_MCLP2_2 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 720 -10 0 1 {name=l_MCLP2_3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MCLN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l_MCLN1_0 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 680 100 0 0 {name=l_MCLN1_1 sig_type=std_logic lab=AWAKE}
C {lab_pin.sym} 720 130 0 1 {name=l_MCLN1_2 sig_type=std_logic lab=CLAMP_MID}
C {lab_pin.sym} 720 100 0 1 {name=l_MCLN1_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 210 0 0 {name=MCLN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 180 0 1 {name=l_MCLN2_0 sig_type=std_logic lab=CLAMP_MID}
C {lab_pin.sym} 680 210 0 0 {name=l_MCLN2_1 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 720 240 0 1 {name=l_MCLN2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 210 0 1 {name=l_MCLN2_3 sig_type=std_logic lab=VSS}
T {clamps} 1400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -340 0 0 {name=MCWL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l_MCWL_0 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1380 -340 0 0 {name=l_MCWL_1 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1420 -310 0 1 {name=l_MCWL_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -340 0 1 {name=l_MCWL_3 sig_type=std_logic lab=VSS}
T {holds the word line low through the VDDP ramp} 1460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -230 0 0 {name=MCWLEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -260 0 1 {name=l_MCWLEN_0 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1380 -230 0 0 {name=l_MCWLEN_1 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1420 -200 0 1 {name=l_MCWLEN_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -230 0 1 {name=l_MCWLEN_3 sig_type=std_logic lab=VSS}
T {one of sixteen along each phase spine} 1460 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=MCWE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l_MCWE_0 sig_type=std_logic lab=WE}
C {lab_pin.sym} 1380 -120 0 0 {name=l_MCWE_1 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1420 -90 0 1 {name=l_MCWE_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -120 0 1 {name=l_MCWE_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -10 0 0 {name=MCEVAL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -40 0 1 {name=l_MCEVAL_0 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 1380 -10 0 0 {name=l_MCEVAL_1 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1420 20 0 1 {name=l_MCEVAL_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -10 0 1 {name=l_MCEVAL_3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MCLAT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l_MCLAT_0 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 1380 100 0 0 {name=l_MCLAT_1 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1420 130 0 1 {name=l_MCLAT_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l_MCLAT_3 sig_type=std_logic lab=VSS}
C {iopin.sym} 200 400 0 0 {name=p1 lab=VDDP}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=CDECAP model=cap_cmim w=24.5e-6 l=4.0e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 1 {name=l_CDECAP_0 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 0 -90 0 1 {name=l_CDECAP_1 sig_type=std_logic lab=VSS}
T {MIM over the drivers, about 0.3 pF a word; a MOS capacitor of about the same capacitance leaks about 100 nA at ff_hot. Two units of 24.5 x 4 um replace one of 14 x 14 um (the same 196 um2), so that the MIM lies along a 5.75 um row.} 60 -130 0 0 0.2 0.2 {}
C {ipin.sym} 0 430 0 0 {name=p2 lab=STBY_P}
C {iopin.sym} 200 460 0 0 {name=p3 lab=WL}
C {iopin.sym} 200 490 0 0 {name=p4 lab=WLEN}
C {iopin.sym} 200 520 0 0 {name=p5 lab=WE}
C {iopin.sym} 200 550 0 0 {name=p6 lab=EVAL}
C {iopin.sym} 200 580 0 0 {name=p7 lab=LAT}
C {iopin.sym} 200 610 0 0 {name=p8 lab=VDD}
C {iopin.sym} 200 640 0 0 {name=p9 lab=VSS}
