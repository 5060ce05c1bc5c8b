************************************************************************
* tm_decap_8.cdl    8-site decoupling capacitor, schematic
************************************************************************

.SUBCKT tm_decap_8 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=480n l=1.285u ng=1
MN1 VSS VDD VSS VSS sg13_lv_nmos m=1 w=480n l=1.285u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.24u l=1.285u ng=1
MP1 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.24u l=1.285u ng=1
.ENDS
