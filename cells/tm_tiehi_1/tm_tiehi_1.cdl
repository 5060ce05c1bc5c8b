************************************************************************
* tm_tiehi_1.cdl    tie-high, schematic
************************************************************************

.SUBCKT tm_tiehi_1 L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MP0 L_HI hold VDD VDD sg13_lv_pmos m=1 w=500n l=130n ng=1
MN0 hold hold VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
.ENDS
