* two-level test netlist: an array of two rows, each row one block
.subckt top A B VSS
xr0 A n0 VSS row
xr1 B n0 VSS row
.ends top

.subckt row IN OUT VSS
xb IN OUT VSS blk
.ends row
