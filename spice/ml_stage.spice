* ml_stage: match-line precharge, keeper and sense inverter on the switched VDDP; latch and MATCH driver on VDD

.subckt ml_stage ML PRE_B LAT SO MATCH VDDP VDD VSS

* precharge and keeper
xpre ML PRE_B SO VDDP VDD VSS ml_precharge

* sense inverter and latch
xsense ML LAT SO MATCH VDDP VDD VSS ml_sense

.ends ml_stage
