* two_subckts    two subcircuits
.subckt monitor in_inv_1x pulse_inv_1x VDD VSS
X0 VSS in_inv_1x xinv_1x_buffer_net1 VSS sg13_lv_nmos ad=0.14875p pd=1.16u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
.ends monitor
.subckt monitor_top in_inv_1x pulse_inv_1x VDD VSS
X1 VDD in_inv_1x xinv_1x_buffer_net1 VDD sg13_lv_pmos ad=0.2114p pd=1.54u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
.ends monitor_top
