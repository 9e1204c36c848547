* top, extracted by Magic
.subckt top A B VSS
X0 n0 A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 n0 B VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 A VSS 12e-15
Cw1 B VSS 2.0e-15
Cw2 n0 VSS 7.0f
Cw3 A n0 0.5e-15
Cw4 B n0 0.5e-15
.ends
