* tc_switch_inverter    inverter of two switches, 10 kohm each, 3 fF on Y and 2 fF on A
.subckt tc_switch_inverter A Y VDD VSS
S1 VDD Y VDD A pull
S2 Y VSS A VSS pull
C1 A VSS 2f
C2 Y VSS 3f
.model pull sw vt=0.6 vh=0 ron=10k roff=1e12
.ends tc_switch_inverter
