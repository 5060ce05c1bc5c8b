* two_chains    tm NAND3 and inverter chains of two modules with a decap, flat
.subckt monitor in_inv_1x in_tm_nand3_1x pulse_inv_1x pulse_tm_nand3_1x VDD VSS
X0 VSS in_tm_nand3_1x xtm_nand3_1x_buffer_net1 VSS sg13_lv_nmos ad=0.14875p pd=1.16u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X1 inv_1x_y0 inv_1x_head VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X2 VDD tm_nand3_1x_head tm_nand3_1x_y0 VDD sg13_lv_pmos ad=0.11785p pd=1.14u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X3 pulse_tm_nand3_1x xtm_nand3_1x_pulse_net1 xtm_nand3_1x_pulse_net5 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X4 VSS VDD VSS VSS sg13_lv_nmos ad=0.1632p pd=1.64u as=0.1632p ps=1.64u w=0.48u l=1.285u pre_layout=0
X5 tm_nand3_1x_side0 xtm_nand3_1x_tie0_hold VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X6 VDD in_inv_1x xinv_1x_buffer_net1 VDD sg13_lv_pmos ad=0.2114p pd=1.54u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X7 xtm_nand3_1x_m0_dut_stack1 tm_nand3_1x_head tm_nand3_1x_y0 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X8 VSS inv_1x_tail xinv_1x_pulse_net1 VSS sg13_lv_nmos ad=0.15245p pd=1.17u as=0.17462p ps=1.185u w=0.55u l=0.13u pre_layout=0
X9 tm_nand3_1x_n1 tm_nand3_1x_y0 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X10 tm_nand3_1x_y1 tm_nand3_1x_side0 VDD VDD sg13_lv_pmos ad=0.1035p pd=1.14u as=0.11785p ps=1.14u w=0.15u l=0.13u pre_layout=0
X11 inv_1x_y1 inv_1x_n1 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X12 VSS tm_nand3_1x_tail xtm_nand3_1x_pulse_net1 VSS sg13_lv_nmos ad=0.15245p pd=1.17u as=0.17462p ps=1.185u w=0.55u l=0.13u pre_layout=0
X13 xtm_nand3_1x_tie0_hold xtm_nand3_1x_tie0_hold VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X14 VDD in_tm_nand3_1x xtm_nand3_1x_buffer_net1 VDD sg13_lv_pmos ad=0.2114p pd=1.54u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X15 inv_1x_n1 inv_1x_y0 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X16 xtm_nand3_1x_m0_dut_stack2 tm_nand3_1x_side0 xtm_nand3_1x_m0_dut_stack1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X17 xtm_nand3_1x_pulse_net3 tm_nand3_1x_head VSS VSS sg13_lv_nmos ad=88.8f pd=0.98u as=0.15245p ps=1.17u w=0.74u l=0.13u pre_layout=0
X18 pulse_inv_1x xinv_1x_pulse_net1 xinv_1x_pulse_net5 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X19 VDD tm_nand3_1x_n1 tm_nand3_1x_y1 VDD sg13_lv_pmos ad=0.11785p pd=1.14u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X20 inv_1x_head xinv_1x_buffer_net1 VSS VSS sg13_lv_nmos ad=0.2886p pd=2.26u as=0.14875p ps=1.16u w=0.74u l=0.13u pre_layout=0
X21 tm_nand3_1x_y0 tm_nand3_1x_side0 VDD VDD sg13_lv_pmos ad=0.1035p pd=1.14u as=0.11785p ps=1.14u w=0.15u l=0.13u pre_layout=0
X22 tm_nand3_1x_tail tm_nand3_1x_y1 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X23 xtm_nand3_1x_pulse_net1 tm_nand3_1x_tail xtm_nand3_1x_pulse_net6 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.1225p ps=1.245u w=1u l=0.13u pre_layout=0
X24 inv_1x_y0 inv_1x_head VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X25 VDD VSS VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=0.84u l=1.285u pre_layout=0
X26 VSS tm_nand3_1x_side0 xtm_nand3_1x_m1_dut_stack2 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X27 VSS xinv_1x_pulse_net1 pulse_inv_1x VSS sg13_lv_nmos ad=0.3108p pd=2.32u as=0.1628p ps=1.18u w=0.74u l=0.13u pre_layout=0
X28 tm_nand3_1x_head xtm_nand3_1x_buffer_net1 VSS VSS sg13_lv_nmos ad=0.2886p pd=2.26u as=0.14875p ps=1.16u w=0.74u l=0.13u pre_layout=0
X29 VSS xtm_nand3_1x_pulse_net1 pulse_tm_nand3_1x VSS sg13_lv_nmos ad=0.3108p pd=2.32u as=0.1628p ps=1.18u w=0.74u l=0.13u pre_layout=0
X30 inv_1x_tail inv_1x_y1 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X31 VSS tm_nand3_1x_side0 xtm_nand3_1x_m0_dut_stack2 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X32 VDD inv_1x_head xinv_1x_pulse_net5 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X33 tm_nand3_1x_n1 tm_nand3_1x_y0 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X34 VDD tm_nand3_1x_head xtm_nand3_1x_pulse_net5 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X35 VSS in_inv_1x xinv_1x_buffer_net1 VSS sg13_lv_nmos ad=0.14875p pd=1.16u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X36 xtm_nand3_1x_m1_dut_stack1 tm_nand3_1x_n1 tm_nand3_1x_y1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X37 xinv_1x_pulse_net1 inv_1x_tail xinv_1x_pulse_net6 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.1225p ps=1.245u w=1u l=0.13u pre_layout=0
X38 VDD tm_nand3_1x_side0 tm_nand3_1x_y0 VDD sg13_lv_pmos ad=0.2085p pd=2.14u as=0.1035p ps=1.14u w=0.15u l=0.13u pre_layout=0
X39 xtm_nand3_1x_pulse_net6 tm_nand3_1x_head VDD VDD sg13_lv_pmos ad=0.1225p pd=1.245u as=0.36p ps=2.72u w=1u l=0.13u pre_layout=0
X40 inv_1x_n1 inv_1x_y0 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X41 tm_nand3_1x_tail tm_nand3_1x_y1 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X42 inv_1x_y1 inv_1x_n1 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X43 xtm_nand3_1x_pulse_net1 tm_nand3_1x_head VSS VSS sg13_lv_nmos ad=0.17462p pd=1.185u as=0.374p ps=2.46u w=0.55u l=0.13u pre_layout=0
X44 xinv_1x_pulse_net3 inv_1x_head VSS VSS sg13_lv_nmos ad=88.8f pd=0.98u as=0.15245p ps=1.17u w=0.74u l=0.13u pre_layout=0
X45 tm_nand3_1x_head xtm_nand3_1x_buffer_net1 VDD VDD sg13_lv_pmos ad=0.42p pd=2.99u as=0.2114p ps=1.54u w=1.12u l=0.13u pre_layout=0
X46 xtm_nand3_1x_m1_dut_stack2 tm_nand3_1x_side0 xtm_nand3_1x_m1_dut_stack1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X47 xinv_1x_pulse_net6 inv_1x_head VDD VDD sg13_lv_pmos ad=0.1225p pd=1.245u as=0.36p ps=2.72u w=1u l=0.13u pre_layout=0
X48 pulse_tm_nand3_1x tm_nand3_1x_tail xtm_nand3_1x_pulse_net3 VSS sg13_lv_nmos ad=0.1628p pd=1.18u as=88.8f ps=0.98u w=0.74u l=0.13u pre_layout=0
X49 inv_1x_head xinv_1x_buffer_net1 VDD VDD sg13_lv_pmos ad=0.42p pd=2.99u as=0.2114p ps=1.54u w=1.12u l=0.13u pre_layout=0
X50 VDD tm_nand3_1x_side0 tm_nand3_1x_y1 VDD sg13_lv_pmos ad=0.2085p pd=2.14u as=0.1035p ps=1.14u w=0.15u l=0.13u pre_layout=0
X51 xinv_1x_pulse_net1 inv_1x_head VSS VSS sg13_lv_nmos ad=0.17462p pd=1.185u as=0.374p ps=2.46u w=0.55u l=0.13u pre_layout=0
X52 xtm_nand3_1x_pulse_net5 tm_nand3_1x_tail VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X53 inv_1x_tail inv_1x_y1 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X54 pulse_inv_1x inv_1x_tail xinv_1x_pulse_net3 VSS sg13_lv_nmos ad=0.1628p pd=1.18u as=88.8f ps=0.98u w=0.74u l=0.13u pre_layout=0
X55 xinv_1x_pulse_net5 inv_1x_tail VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 VDD VSS 7.8927e-13
Cw1 VDD in_tm_nand3_1x 1.37621e-15
Cw2 VDD tm_nand3_1x_side0 3.1046e-16
Cw3 VDD xtm_nand3_1x_pulse_net1 2.0621e-16
Cw4 VDD in_inv_1x 4.7249e-16
Cw5 VDD xinv_1x_pulse_net5 2.0664e-16
Cw6 VSS tm_nand3_1x_head 2.1354e-15
Cw7 VSS tm_nand3_1x_y0 8.406e-16
Cw8 VSS xtm_nand3_1x_m0_dut_stack1 4.12e-17
Cw9 VSS xtm_nand3_1x_tie0_hold 1.183e-16
Cw10 VSS pulse_tm_nand3_1x 1.76753e-15
Cw11 VSS inv_1x_y0 7.719e-16
Cw12 VSS inv_1x_tail 9.84e-16
Cw13 VSS net_12_40_3_05 2.2e-17
Cw14 tm_nand3_1x_head tm_nand3_1x_y0 1.3527e-16
Cw15 tm_nand3_1x_side0 tm_nand3_1x_n1 6.61e-17
Cw16 in_tm_nand3_1x pulse_tm_nand3_1x 1.9744e-16
Cw17 inv_1x_head inv_1x_n1 8.03e-17
Cw18 inv_1x_y1 inv_1x_tail 1.1202e-16
Cw19 tm_nand3_1x_y1 inv_1x_y0 4.48e-17
Cw20 in_inv_1x in_tm_nand3_1x 2.756e-17
Cw21 pulse_tm_nand3_1x inv_1x_tail 1.391e-17
Cw22 xinv_1x_pulse_net1 tm_nand3_1x_tail 9.7e-18
Rfloat0 net_12_40_3_05 0 1e15
.ends monitor
