************************************************************************
* tm_decap_4.cdl    4-site decoupling capacitor, schematic
************************************************************************

.SUBCKT tm_decap_4 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=480n l=1.03u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.24u l=1.03u ng=1
.ENDS
