* tc_tie_resistor    resistive tie-high
.subckt tc_tie_resistor Y VDD VSS
R1 VDD VSS 1meg
R2 Y VDD 1k
.ends tc_tie_resistor
