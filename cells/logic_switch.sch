v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {logic_switch: VDDL header of the controller core and its decoupling} 0 -520 0 0 0.4 0.4 {}
T {header} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=MHEAD l=0.4u w=630u ng=70 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l_MHEAD_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -340 0 0 {name=l_MHEAD_1 sig_type=std_logic lab=STBY_L}
C {lab_pin.sym} 20 -310 0 1 {name=l_MHEAD_2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 -340 0 1 {name=l_MHEAD_3 sig_type=std_logic lab=VDD}
T {Thick oxide, because 630 um of it leaks 24 nA at ff_hot when off. An LV header of 0.5 um at the 0.1 uA budget (about 60 um) drops VDDL 200 mV and ramps in 14 ns at ss_cold. Seventy 9 um fingers (about 40 ohm at ss_cold) sit near the least drop for the cell's area and bring VDDL within 5 % in 6.5 ns.} 60 -350 0 0 0.2 0.2 {}
T {decoupling} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MDECAP1 l=2u w=345u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l_MDECAP1_0 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 -120 0 0 {name=l_MDECAP1_1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -90 0 1 {name=l_MDECAP1_2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 -120 0 1 {name=l_MDECAP1_3 sig_type=std_logic lab=VDD}
T {PMOS gate capacitance, 12 fF/um2 with a tenth of the NMOS's gate leakage at ff_hot (0.45 against 4.3 nA/um2). The 2 um length keeps the channel charging well inside the 300 ps current pulse. The devices share the header's well on VDD, so their junctions add about 48 nA at ff_hot while the core is off.} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MDECAP2 l=2u w=345u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MDECAP2_0 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l_MDECAP2_1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l_MDECAP2_2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 0 0 1 {name=l_MDECAP2_3 sig_type=std_logic lab=VDD}
T {second row of the same decoupling} 60 -10 0 0 0.2 0.2 {}
T {MIM over the devices} 700 -200 0 0 0.3 0.3 {}
T {Four units over the whole cell on Metal5 and TopMetal1, 3.4 pF, about a sixth of the VDDL decoupling} 700 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -120 0 0 {name=CMIM1 model=cap_cmim w=27.3e-6 l=20.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -150 0 1 {name=l_CMIM1_0 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 700 -90 0 1 {name=l_CMIM1_1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -120 0 0 {name=CMIM2 model=cap_cmim w=27.3e-6 l=20.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -150 0 1 {name=l_CMIM2_0 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 900 -90 0 1 {name=l_CMIM2_1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -120 0 0 {name=CMIM3 model=cap_cmim w=27.3e-6 l=20.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -150 0 1 {name=l_CMIM3_0 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1100 -90 0 1 {name=l_CMIM3_1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -120 0 0 {name=CMIM4 model=cap_cmim w=27.3e-6 l=20.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -150 0 1 {name=l_CMIM4_0 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1300 -90 0 1 {name=l_CMIM4_1 sig_type=std_logic lab=VSS}
C {iopin.sym} 200 400 0 0 {name=p1 lab=VDDL}
C {ipin.sym} 0 430 0 0 {name=p2 lab=STBY_L}
C {iopin.sym} 200 460 0 0 {name=p3 lab=VDD}
C {iopin.sym} 200 490 0 0 {name=p4 lab=VSS}
