* tc_wrong_ports    output named Z, where the cell table has Y
.subckt tc_wrong_ports A Z VDD VSS
R1 VDD VSS 1meg
E1 Z VSS A VSS 1
.ends tc_wrong_ports
