************************************************************************
* tm_nand3_1.cdl    spare 3-input NAND, schematic
************************************************************************

.SUBCKT tm_nand3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A stack1 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN1 stack1 B stack2 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN2 stack2 C VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MP2 Y C VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
.ENDS
