* tcam_slice4: four TCAM cells on one match line

.subckt tcam_slice4 BL0 BLB0 MBL0 MBLB0 SL0 SLB0 BL1 BLB1 MBL1 MBLB1 SL1 SLB1 BL2 BLB2 MBL2 MBLB2 SL2 SLB2 BL3 BLB3 MBL3 MBLB3 SL3 SLB3 WL ML EVAL VDD VSS

* cells
xc0 BL0 BLB0 MBL0 MBLB0 SL0 SLB0 WL ML EVAL VDD VSS tcam_cell
xc1 BL1 BLB1 MBL1 MBLB1 SL1 SLB1 WL ML EVAL VDD VSS tcam_cell
xc2 BL2 BLB2 MBL2 MBLB2 SL2 SLB2 WL ML EVAL VDD VSS tcam_cell
xc3 BL3 BLB3 MBL3 MBLB3 SL3 SLB3 WL ML EVAL VDD VSS tcam_cell

* row wires, 4 cells at 5 um pitch, 0.2 fF/um
cwl WL VSS 4f
cml ML VSS 4f
ceval EVAL VSS 4f

* column wires, one 5 um cell height each, 0.2 fF/um
cbl0 BL0 VSS 1f
cblb0 BLB0 VSS 1f
cmbl0 MBL0 VSS 1f
cmblb0 MBLB0 VSS 1f
csl0 SL0 VSS 1f
cslb0 SLB0 VSS 1f
cbl1 BL1 VSS 1f
cblb1 BLB1 VSS 1f
cmbl1 MBL1 VSS 1f
cmblb1 MBLB1 VSS 1f
csl1 SL1 VSS 1f
cslb1 SLB1 VSS 1f
cbl2 BL2 VSS 1f
cblb2 BLB2 VSS 1f
cmbl2 MBL2 VSS 1f
cmblb2 MBLB2 VSS 1f
csl2 SL2 VSS 1f
cslb2 SLB2 VSS 1f
cbl3 BL3 VSS 1f
cblb3 BLB3 VSS 1f
cmbl3 MBL3 VSS 1f
cmblb3 MBLB3 VSS 1f
csl3 SL3 VSS 1f
cslb3 SLB3 VSS 1f

.ends tcam_slice4
