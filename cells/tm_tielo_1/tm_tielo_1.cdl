************************************************************************
* tm_tielo_1.cdl    tie-low, schematic
************************************************************************

.SUBCKT tm_tielo_1 L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO hold VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP0 hold hold VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
.ENDS
