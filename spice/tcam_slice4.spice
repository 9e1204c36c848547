* tcam_slice4: four TCAM cells on one match line; the 6T sources on VSSA, a rail with no substrate tap

.subckt tcam_slice4 BL0 BLB0 MBL0 MBLB0 SL0 SLB0 BL1 BLB1 MBL1 MBLB1 SL1 SLB1 BL2 BLB2 MBL2 MBLB2 SL2 SLB2 BL3 BLB3 MBL3 MBLB3 SL3 SLB3 WL ML EVAL VDD VSSA VSS

* cells
xc0 BL0 BLB0 MBL0 MBLB0 SL0 SLB0 WL ML EVAL VDD VSSA VSS tcam_cell
xc1 BL1 BLB1 MBL1 MBLB1 SL1 SLB1 WL ML EVAL VDD VSSA VSS tcam_cell
xc2 BL2 BLB2 MBL2 MBLB2 SL2 SLB2 WL ML EVAL VDD VSSA VSS tcam_cell
xc3 BL3 BLB3 MBL3 MBLB3 SL3 SLB3 WL ML EVAL VDD VSSA VSS tcam_cell

.ends tcam_slice4
