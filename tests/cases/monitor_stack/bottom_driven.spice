* kit_nand3_1x chain of four sg13g2_nand3_1 driven on C, the bottom of the NMOS stack
* A and B on the tie, kit transistor sizes, no parasitics
.subckt monitor in_kit_nand3_1x pulse_kit_nand3_1x VDD VSS
* head buffer
X0  xkit_nand3_1x_buffer_net1 in_kit_nand3_1x           VSS                       VSS sg13_lv_nmos w=0.55u  l=0.13u
X1  kit_nand3_1x_head         xkit_nand3_1x_buffer_net1 VSS                       VSS sg13_lv_nmos w=0.74u  l=0.13u
X2  kit_nand3_1x_head         xkit_nand3_1x_buffer_net1 VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X3  xkit_nand3_1x_buffer_net1 in_kit_nand3_1x           VDD                       VDD sg13_lv_pmos w=0.84u  l=0.13u
* module 0
X4  kit_nand3_1x_y0           kit_nand3_1x_side0        VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X5  kit_nand3_1x_y0           kit_nand3_1x_side0        VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X6  kit_nand3_1x_y0           kit_nand3_1x_head         VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X7  kit_nand3_1x_y0           kit_nand3_1x_side0        xkit_nand3_1x_m0_dut_net2 VSS sg13_lv_nmos w=0.74u  l=0.13u
X8  xkit_nand3_1x_m0_dut_net2 kit_nand3_1x_side0        xkit_nand3_1x_m0_dut_net3 VSS sg13_lv_nmos w=0.74u  l=0.13u
X9  xkit_nand3_1x_m0_dut_net3 kit_nand3_1x_head         VSS                       VSS sg13_lv_nmos w=0.74u  l=0.13u
X10 kit_nand3_1x_n1           kit_nand3_1x_y0           VSS                       VSS sg13_lv_nmos w=0.74u  l=0.13u
X11 kit_nand3_1x_n1           kit_nand3_1x_y0           VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
* module 1
X12 kit_nand3_1x_y1           kit_nand3_1x_side0        VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X13 kit_nand3_1x_y1           kit_nand3_1x_side0        VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X14 kit_nand3_1x_y1           kit_nand3_1x_n1           VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X15 kit_nand3_1x_y1           kit_nand3_1x_side0        xkit_nand3_1x_m1_dut_net2 VSS sg13_lv_nmos w=0.74u  l=0.13u
X16 xkit_nand3_1x_m1_dut_net2 kit_nand3_1x_side0        xkit_nand3_1x_m1_dut_net3 VSS sg13_lv_nmos w=0.74u  l=0.13u
X17 xkit_nand3_1x_m1_dut_net3 kit_nand3_1x_n1           VSS                       VSS sg13_lv_nmos w=0.74u  l=0.13u
X18 kit_nand3_1x_n2           kit_nand3_1x_y1           VSS                       VSS sg13_lv_nmos w=0.74u  l=0.13u
X19 kit_nand3_1x_n2           kit_nand3_1x_y1           VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
* module 2
X20 kit_nand3_1x_y2           kit_nand3_1x_side0        VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X21 kit_nand3_1x_y2           kit_nand3_1x_side0        VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X22 kit_nand3_1x_y2           kit_nand3_1x_n2           VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X23 kit_nand3_1x_y2           kit_nand3_1x_side0        xkit_nand3_1x_m2_dut_net2 VSS sg13_lv_nmos w=0.74u  l=0.13u
X24 xkit_nand3_1x_m2_dut_net2 kit_nand3_1x_side0        xkit_nand3_1x_m2_dut_net3 VSS sg13_lv_nmos w=0.74u  l=0.13u
X25 xkit_nand3_1x_m2_dut_net3 kit_nand3_1x_n2           VSS                       VSS sg13_lv_nmos w=0.74u  l=0.13u
X26 kit_nand3_1x_n3           kit_nand3_1x_y2           VSS                       VSS sg13_lv_nmos w=0.74u  l=0.13u
X27 kit_nand3_1x_n3           kit_nand3_1x_y2           VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
* module 3
X28 kit_nand3_1x_y3           kit_nand3_1x_side0        VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X29 kit_nand3_1x_y3           kit_nand3_1x_side0        VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X30 kit_nand3_1x_y3           kit_nand3_1x_n3           VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X31 kit_nand3_1x_y3           kit_nand3_1x_side0        xkit_nand3_1x_m3_dut_net2 VSS sg13_lv_nmos w=0.74u  l=0.13u
X32 xkit_nand3_1x_m3_dut_net2 kit_nand3_1x_side0        xkit_nand3_1x_m3_dut_net3 VSS sg13_lv_nmos w=0.74u  l=0.13u
X33 xkit_nand3_1x_m3_dut_net3 kit_nand3_1x_n3           VSS                       VSS sg13_lv_nmos w=0.74u  l=0.13u
X34 kit_nand3_1x_tail         kit_nand3_1x_y3           VSS                       VSS sg13_lv_nmos w=0.74u  l=0.13u
X35 kit_nand3_1x_tail         kit_nand3_1x_y3           VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
* tie of A and B
X36 xkit_nand3_1x_tie0_net3   xkit_nand3_1x_tie0_net2   VSS                       VSS sg13_lv_nmos w=0.795u l=0.13u
X37 xkit_nand3_1x_tie0_net1   xkit_nand3_1x_tie0_net1   VSS                       VSS sg13_lv_nmos w=0.3u   l=0.13u
X38 kit_nand3_1x_side0        xkit_nand3_1x_tie0_net3   VDD                       VDD sg13_lv_pmos w=1.155u l=0.13u
X39 xkit_nand3_1x_tie0_net2   xkit_nand3_1x_tie0_net1   VDD                       VDD sg13_lv_pmos w=0.66u  l=0.13u
* pulse XOR
X40 xkit_nand3_1x_pulse_net1  kit_nand3_1x_head         VSS                       VSS sg13_lv_nmos w=0.55u  l=0.13u
X41 pulse_kit_nand3_1x        kit_nand3_1x_tail         xkit_nand3_1x_pulse_net3  VSS sg13_lv_nmos w=0.74u  l=0.13u
X42 pulse_kit_nand3_1x        xkit_nand3_1x_pulse_net1  VSS                       VSS sg13_lv_nmos w=0.74u  l=0.13u
X43 xkit_nand3_1x_pulse_net3  kit_nand3_1x_head         VSS                       VSS sg13_lv_nmos w=0.74u  l=0.13u
X44 xkit_nand3_1x_pulse_net1  kit_nand3_1x_tail         VSS                       VSS sg13_lv_nmos w=0.55u  l=0.13u
X45 xkit_nand3_1x_pulse_net6  kit_nand3_1x_head         VDD                       VDD sg13_lv_pmos w=1u     l=0.13u
X46 xkit_nand3_1x_pulse_net1  kit_nand3_1x_tail         xkit_nand3_1x_pulse_net6  VDD sg13_lv_pmos w=1u     l=0.13u
X47 xkit_nand3_1x_pulse_net5  kit_nand3_1x_head         VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X48 xkit_nand3_1x_pulse_net5  kit_nand3_1x_tail         VDD                       VDD sg13_lv_pmos w=1.12u  l=0.13u
X49 pulse_kit_nand3_1x        xkit_nand3_1x_pulse_net1  xkit_nand3_1x_pulse_net5  VDD sg13_lv_pmos w=1.12u  l=0.13u
.ends monitor
