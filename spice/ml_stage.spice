* ml_stage: match-line precharge and sense

.subckt ml_stage ML PRE_B LAT SO MATCH VDD VSS

* precharge and keeper
xpre ML PRE_B SO VDD VSS ml_precharge

* sense inverter and latch
xsense ML LAT SO MATCH VDD VSS ml_sense

* local wires, 0.2 fF/um
* ML stub from bit 0 to the sense gate, 5 um
cml ML VSS 1f
* SO from the sense inverter back to the keeper gate, 10 um
cso SO VSS 2f

.ends ml_stage
