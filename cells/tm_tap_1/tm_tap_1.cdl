************************************************************************
* tm_tap_1.cdl    NWell and substrate tap, schematic
************************************************************************

.SUBCKT tm_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
