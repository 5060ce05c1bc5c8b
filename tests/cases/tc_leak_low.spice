* tc_leak_low    leaks more with A low
.subckt tc_leak_low A Y VDD VSS
R1 VDD VSS 1.2meg
G1 VDD VSS VDD A 1u
E1 Y VSS A VSS 1
.ends tc_leak_low
