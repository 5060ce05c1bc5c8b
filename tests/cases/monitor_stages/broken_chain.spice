* broken_chain    two inverter modules, every net capacitive, X15 width garbled
.subckt monitor in_inv_1x pulse_inv_1x VDD VSS
X1 inv_1x_y0 inv_1x_head VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 VDD in_inv_1x xinv_1x_buffer_net1 VDD sg13_lv_pmos ad=0.2114p pd=1.54u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X8 VSS inv_1x_tail xinv_1x_pulse_net1 VSS sg13_lv_nmos ad=0.15245p pd=1.17u as=0.17462p ps=1.185u w=0.55u l=0.13u pre_layout=0
X11 inv_1x_y1 inv_1x_n1 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X15 inv_1x_n1 inv_1x_y0 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=wide l=0.13u pre_layout=0
X18 pulse_inv_1x xinv_1x_pulse_net1 xinv_1x_pulse_net5 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X20 inv_1x_head xinv_1x_buffer_net1 VSS VSS sg13_lv_nmos ad=0.2886p pd=2.26u as=0.14875p ps=1.16u w=0.74u l=0.13u pre_layout=0
X24 inv_1x_y0 inv_1x_head VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X27 VSS xinv_1x_pulse_net1 pulse_inv_1x VSS sg13_lv_nmos ad=0.3108p pd=2.32u as=0.1628p ps=1.18u w=0.74u l=0.13u pre_layout=0
X30 inv_1x_tail inv_1x_y1 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X32 VDD inv_1x_head xinv_1x_pulse_net5 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X35 VSS in_inv_1x xinv_1x_buffer_net1 VSS sg13_lv_nmos ad=0.14875p pd=1.16u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X37 xinv_1x_pulse_net1 inv_1x_tail xinv_1x_pulse_net6 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.1225p ps=1.245u w=1u l=0.13u pre_layout=0
X40 inv_1x_n1 inv_1x_y0 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X42 inv_1x_y1 inv_1x_n1 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X44 xinv_1x_pulse_net3 inv_1x_head VSS VSS sg13_lv_nmos ad=88.8f pd=0.98u as=0.15245p ps=1.17u w=0.74u l=0.13u pre_layout=0
X47 xinv_1x_pulse_net6 inv_1x_head VDD VDD sg13_lv_pmos ad=0.1225p pd=1.245u as=0.36p ps=2.72u w=1u l=0.13u pre_layout=0
X49 inv_1x_head xinv_1x_buffer_net1 VDD VDD sg13_lv_pmos ad=0.42p pd=2.99u as=0.2114p ps=1.54u w=1.12u l=0.13u pre_layout=0
X51 xinv_1x_pulse_net1 inv_1x_head VSS VSS sg13_lv_nmos ad=0.17462p pd=1.185u as=0.374p ps=2.46u w=0.55u l=0.13u pre_layout=0
X53 inv_1x_tail inv_1x_y1 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X54 pulse_inv_1x inv_1x_tail xinv_1x_pulse_net3 VSS sg13_lv_nmos ad=0.1628p pd=1.18u as=88.8f ps=0.98u w=0.74u l=0.13u pre_layout=0
X55 xinv_1x_pulse_net5 inv_1x_tail VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw4 VDD in_inv_1x 4.7249e-16
Cw5 VDD xinv_1x_pulse_net5 2.0664e-16
Cw11 VSS inv_1x_y0 7.719e-16
Cw12 VSS inv_1x_tail 9.84e-16
Cw17 inv_1x_head inv_1x_n1 8.03e-17
Cw18 inv_1x_y1 inv_1x_tail 1.1202e-16
Cw19 VSS inv_1x_y1 9.1e-16
Cw20 VSS inv_1x_n1 9.3e-16
Cw21 VSS inv_1x_head 1.2e-15
Cw22 VSS pulse_inv_1x 1.5e-15
.ends monitor
