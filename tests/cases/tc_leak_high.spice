* tc_leak_high    leaks more with A high
.subckt tc_leak_high A Y VDD VSS
R1 VDD VSS 1.2meg
G1 VDD VSS A VSS 1u
E1 Y VSS A VSS 1
.ends tc_leak_high
