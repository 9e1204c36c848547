* ml_stage: match-line precharge and sense

.subckt ml_stage ML PRE_B LAT SO MATCH VDD VSS

* precharge and keeper
xpre ML PRE_B SO VDD VSS ml_precharge

* sense inverter and latch
xsense ML LAT SO MATCH VDD VSS ml_sense

.ends ml_stage
