* blk, extracted by Magic
.subckt blk IN OUT VSS
X0 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 IN VSS 2e-15
Cw1 OUT VSS 1e-15
Cw2 IN OUT 0.5e-15
.ends
