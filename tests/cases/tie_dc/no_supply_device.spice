* no device reaches VDD
.subckt probe_cell OUT VDD VSS
X1 OUT OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 OUT VDD 1e-16
.ends probe_cell
