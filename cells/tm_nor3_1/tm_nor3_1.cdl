************************************************************************
* tm_nor3_1.cdl    spare 3-input NOR, schematic
************************************************************************

.SUBCKT tm_nor3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 Y B stack1 VDD sg13_lv_pmos m=1 w=1120n l=130n ng=1
MP1 stack1 C stack2 VDD sg13_lv_pmos m=1 w=1120n l=130n ng=1
MP2 stack2 A VDD VDD sg13_lv_pmos m=1 w=1120n l=130n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=560n l=130n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MN2 Y C VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
.ENDS
