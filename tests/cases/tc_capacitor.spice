* tc_capacitor    no DC path between the rails
.subckt tc_capacitor VDD VSS
C1 VDD VSS 1f
.ends tc_capacitor
