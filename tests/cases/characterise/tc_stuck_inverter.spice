* tc_stuck_inverter    output held low by 1 kohm, so it never rises
.subckt tc_stuck_inverter A Y VDD VSS
C1 A VSS 2f
R1 Y VSS 1k
R2 VDD VSS 1meg
.ends tc_stuck_inverter
