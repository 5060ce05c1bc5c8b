* two devices on VDD, one on VSS only
.subckt probe_cell OUT VDD VSS
X0 OUT hold VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 hold hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 VDD hold net1 VDD sg13_lv_pmos w=0.3u l=0.13u
Cw0 OUT VDD 1e-16
.ends probe_cell
