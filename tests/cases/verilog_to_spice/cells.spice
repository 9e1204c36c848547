* kit excerpt: pin orders as in sg13g2_stdcell.spice
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.120u l=130.00n ng=1
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.120u l=130.00n ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.120u l=130.00n ng=1
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
.ends

.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420.00n l=1.000u ng=1
.ends

.subckt sg13g2_fill_1 VDD VSS
.ends
