* a device on VDD that is not a transistor
.subckt probe_cell OUT VDD VSS
X0 OUT hold VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 VDD OUT rppd w=0.5u l=2u
.ends probe_cell
