* tc_slow_inverter    switch inverter of 50 kohm, which needs a second, longer window to settle
.subckt tc_slow_inverter A Y VDD VSS
S1 VDD Y VDD A pull
S2 Y VSS A VSS pull
C1 A VSS 2f
C2 Y VSS 3f
.model pull sw vt=0.6 vh=0 ron=50k roff=1e12
.ends tc_slow_inverter
