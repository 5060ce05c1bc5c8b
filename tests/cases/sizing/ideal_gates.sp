* ============================================================================
* ideal_gates.sp    switch-level gates with known capacitance and leakage
* ============================================================================

* Each gate is ideal switches with one capacitor per node and one resistor
* from VDD to VSS, so its energy and leakage can be worked out by hand:
* a pair of output edges draws C*VDD^2 for every capacitor that VDD charges,
* and the resistor draws VDD^2/R at any state.

* ngspice hands an instance's multiplier m to the subcircuits inside it as a
* parameter, which the kit's device subcircuits take. The switch cells scale
* their leakage resistor by it in the same way, so that a copy multiplied by m
* leaks as m copies.

* The NMOS switch closes above 0.9 V and the PMOS switch below 0.3 V, so at
* VDD = 1.2 V no pair of them ever conducts at once.

.model ideal_n sw vt=0.9 vh=0.01 ron=5k roff=1e15
.model ideal_p sw vt=0.9 vh=0.01 ron=5k roff=1e15

* ----------------------------------------------------------------------------
* Switch gates, pins as in the spare gates and in the kit
* ----------------------------------------------------------------------------

.subckt ideal_nand3 A B C Y VDD VSS cin=1f cout=3f rleak=1g m=1
s_a  Y       stack1  A  VSS  ideal_n
s_b  stack1  stack2  B  VSS  ideal_n
s_c  stack2  VSS     C  VSS  ideal_n
s_pa VDD     Y       VDD  A  ideal_p
s_pb VDD     Y       VDD  B  ideal_p
s_pc VDD     Y       VDD  C  ideal_p
c_a  A  VSS  {cin}
c_b  B  VSS  {cin}
c_c  C  VSS  {cin}
c_y  Y  VSS  {cout}
r_leak VDD VSS {rleak/m}
.ends

.subckt ideal_nor3 A B C Y VDD VSS cin=1f cout=3f rleak=1g m=1
s_pa VDD     stack1  VDD  A  ideal_p
s_pb stack1  stack2  VDD  B  ideal_p
s_pc stack2  Y       VDD  C  ideal_p
s_a  Y  VSS  A  VSS  ideal_n
s_b  Y  VSS  B  VSS  ideal_n
s_c  Y  VSS  C  VSS  ideal_n
c_a  A  VSS  {cin}
c_b  B  VSS  {cin}
c_c  C  VSS  {cin}
c_y  Y  VSS  {cout}
r_leak VDD VSS {rleak/m}
.ends

.subckt ideal_inv Y A VDD VSS cin=1f cout=3f rleak=1g m=1
s_n  Y  VSS  A  VSS  ideal_n
s_p  VDD  Y    VDD  A  ideal_p
c_a  A  VSS  {cin}
c_y  Y  VSS  {cout}
r_leak VDD VSS {rleak/m}
.ends

* A tie holds its output through 1 kOhm and leaks through rleak.
.subckt ideal_tie OUT RAIL VDD VSS rleak=4g m=1
r_out  OUT  RAIL  1k
r_leak VDD VSS {rleak/m}
.ends

* ----------------------------------------------------------------------------
* The names that the testbenches instantiate
* ----------------------------------------------------------------------------

* The kit's names get two and four times the output capacitance and the
* leakage of ours, so that every ratio tells its numerator from its
* denominator.

.subckt tm_nand3_1 A B C Y VDD VSS
x A B C Y VDD VSS ideal_nand3
.ends

.subckt tm_nor3_1 A B C Y VDD VSS
x A B C Y VDD VSS ideal_nor3
.ends

.subckt sg13g2_nand3_1 Y A B C VDD VSS
x A B C Y VDD VSS ideal_nand3 cout=6f rleak=0.5g
.ends

.subckt sg13g2_nor3_1 Y A B C VDD VSS
x A B C Y VDD VSS ideal_nor3 cout=12f rleak=0.25g
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
x Y A VDD VSS ideal_inv
.ends

.subckt sg13g2_inv_2 Y A VDD VSS
x Y A VDD VSS ideal_inv
.ends

.subckt sg13g2_inv_4 Y A VDD VSS
x Y A VDD VSS ideal_inv
.ends

* The kit's ties leak twice as much as ours.
.subckt tm_tiehi_1 L_HI VDD VSS
x L_HI VDD VDD VSS ideal_tie
.ends

.subckt tm_tielo_1 L_LO VDD VSS
x L_LO VSS VDD VSS ideal_tie
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
x L_HI VDD VDD VSS ideal_tie rleak=2g
.ends

.subckt sg13g2_tielo L_LO VDD VSS
x L_LO VSS VDD VSS ideal_tie rleak=2g
.ends
