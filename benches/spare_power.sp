spare_power: tm_nand3_1 and tm_nor3_1 against sg13g2_nand3_1 and sg13g2_nor3_1, leakage and internal energy
* ============================================================================
* spare_power.sp    spare gate leakage and internal energy
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

* Every copy of a gate has its own VDD source, so that its current is read
* alone. Held inputs come from one source at VDD and from ground.

vhigh  high  0  {vdd}

* Input A of each energy copy rises at 1 ns and falls at 6 ns, with a
* 100 ps 20% to 80% edge (a straight ramp of 166.7 ps).

va  energy_a  0  pwl(0 0 1n 0 1.166667n {vdd} 6n {vdd} 6.166667n 0 11n 0)

* ----------------------------------------------------------------------------
* tm_nand3_1
* ----------------------------------------------------------------------------

* leakage in each input state, A the most significant bit
vdd_tm_nand3_s0  vdd_tm_nand3_s0  0  {vdd}
xtm_nand3_s0  0 0 0 y_tm_nand3_s0 vdd_tm_nand3_s0 0  tm_nand3_1
vdd_tm_nand3_s1  vdd_tm_nand3_s1  0  {vdd}
xtm_nand3_s1  0 0 high y_tm_nand3_s1 vdd_tm_nand3_s1 0  tm_nand3_1
vdd_tm_nand3_s2  vdd_tm_nand3_s2  0  {vdd}
xtm_nand3_s2  0 high 0 y_tm_nand3_s2 vdd_tm_nand3_s2 0  tm_nand3_1
vdd_tm_nand3_s3  vdd_tm_nand3_s3  0  {vdd}
xtm_nand3_s3  0 high high y_tm_nand3_s3 vdd_tm_nand3_s3 0  tm_nand3_1
vdd_tm_nand3_s4  vdd_tm_nand3_s4  0  {vdd}
xtm_nand3_s4  high 0 0 y_tm_nand3_s4 vdd_tm_nand3_s4 0  tm_nand3_1
vdd_tm_nand3_s5  vdd_tm_nand3_s5  0  {vdd}
xtm_nand3_s5  high 0 high y_tm_nand3_s5 vdd_tm_nand3_s5 0  tm_nand3_1
vdd_tm_nand3_s6  vdd_tm_nand3_s6  0  {vdd}
xtm_nand3_s6  high high 0 y_tm_nand3_s6 vdd_tm_nand3_s6 0  tm_nand3_1
vdd_tm_nand3_s7  vdd_tm_nand3_s7  0  {vdd}
xtm_nand3_s7  high high high y_tm_nand3_s7 vdd_tm_nand3_s7 0  tm_nand3_1

* internal energy, B and C at the level that lets A through, 10 fF load
vdd_tm_nand3_e  vdd_tm_nand3_e  0  {vdd}
xtm_nand3_e  energy_a high high y_tm_nand3_e vdd_tm_nand3_e 0  tm_nand3_1
cload_tm_nand3  y_tm_nand3_e  0  10f

* ----------------------------------------------------------------------------
* tm_nor3_1
* ----------------------------------------------------------------------------

* leakage in each input state, A the most significant bit
vdd_tm_nor3_s0  vdd_tm_nor3_s0  0  {vdd}
xtm_nor3_s0  0 0 0 y_tm_nor3_s0 vdd_tm_nor3_s0 0  tm_nor3_1
vdd_tm_nor3_s1  vdd_tm_nor3_s1  0  {vdd}
xtm_nor3_s1  0 0 high y_tm_nor3_s1 vdd_tm_nor3_s1 0  tm_nor3_1
vdd_tm_nor3_s2  vdd_tm_nor3_s2  0  {vdd}
xtm_nor3_s2  0 high 0 y_tm_nor3_s2 vdd_tm_nor3_s2 0  tm_nor3_1
vdd_tm_nor3_s3  vdd_tm_nor3_s3  0  {vdd}
xtm_nor3_s3  0 high high y_tm_nor3_s3 vdd_tm_nor3_s3 0  tm_nor3_1
vdd_tm_nor3_s4  vdd_tm_nor3_s4  0  {vdd}
xtm_nor3_s4  high 0 0 y_tm_nor3_s4 vdd_tm_nor3_s4 0  tm_nor3_1
vdd_tm_nor3_s5  vdd_tm_nor3_s5  0  {vdd}
xtm_nor3_s5  high 0 high y_tm_nor3_s5 vdd_tm_nor3_s5 0  tm_nor3_1
vdd_tm_nor3_s6  vdd_tm_nor3_s6  0  {vdd}
xtm_nor3_s6  high high 0 y_tm_nor3_s6 vdd_tm_nor3_s6 0  tm_nor3_1
vdd_tm_nor3_s7  vdd_tm_nor3_s7  0  {vdd}
xtm_nor3_s7  high high high y_tm_nor3_s7 vdd_tm_nor3_s7 0  tm_nor3_1

* internal energy, B and C at the level that lets A through, 10 fF load
vdd_tm_nor3_e  vdd_tm_nor3_e  0  {vdd}
xtm_nor3_e  energy_a 0 0 y_tm_nor3_e vdd_tm_nor3_e 0  tm_nor3_1
cload_tm_nor3  y_tm_nor3_e  0  10f

* ----------------------------------------------------------------------------
* sg13g2_nand3_1
* ----------------------------------------------------------------------------

* leakage in each input state, A the most significant bit
vdd_kit_nand3_s0  vdd_kit_nand3_s0  0  {vdd}
xkit_nand3_s0  y_kit_nand3_s0 0 0 0 vdd_kit_nand3_s0 0  sg13g2_nand3_1
vdd_kit_nand3_s1  vdd_kit_nand3_s1  0  {vdd}
xkit_nand3_s1  y_kit_nand3_s1 0 0 high vdd_kit_nand3_s1 0  sg13g2_nand3_1
vdd_kit_nand3_s2  vdd_kit_nand3_s2  0  {vdd}
xkit_nand3_s2  y_kit_nand3_s2 0 high 0 vdd_kit_nand3_s2 0  sg13g2_nand3_1
vdd_kit_nand3_s3  vdd_kit_nand3_s3  0  {vdd}
xkit_nand3_s3  y_kit_nand3_s3 0 high high vdd_kit_nand3_s3 0  sg13g2_nand3_1
vdd_kit_nand3_s4  vdd_kit_nand3_s4  0  {vdd}
xkit_nand3_s4  y_kit_nand3_s4 high 0 0 vdd_kit_nand3_s4 0  sg13g2_nand3_1
vdd_kit_nand3_s5  vdd_kit_nand3_s5  0  {vdd}
xkit_nand3_s5  y_kit_nand3_s5 high 0 high vdd_kit_nand3_s5 0  sg13g2_nand3_1
vdd_kit_nand3_s6  vdd_kit_nand3_s6  0  {vdd}
xkit_nand3_s6  y_kit_nand3_s6 high high 0 vdd_kit_nand3_s6 0  sg13g2_nand3_1
vdd_kit_nand3_s7  vdd_kit_nand3_s7  0  {vdd}
xkit_nand3_s7  y_kit_nand3_s7 high high high vdd_kit_nand3_s7 0  sg13g2_nand3_1

* internal energy, B and C at the level that lets A through, 10 fF load
vdd_kit_nand3_e  vdd_kit_nand3_e  0  {vdd}
xkit_nand3_e  y_kit_nand3_e energy_a high high vdd_kit_nand3_e 0  sg13g2_nand3_1
cload_kit_nand3  y_kit_nand3_e  0  10f

* ----------------------------------------------------------------------------
* sg13g2_nor3_1
* ----------------------------------------------------------------------------

* leakage in each input state, A the most significant bit
vdd_kit_nor3_s0  vdd_kit_nor3_s0  0  {vdd}
xkit_nor3_s0  y_kit_nor3_s0 0 0 0 vdd_kit_nor3_s0 0  sg13g2_nor3_1
vdd_kit_nor3_s1  vdd_kit_nor3_s1  0  {vdd}
xkit_nor3_s1  y_kit_nor3_s1 0 0 high vdd_kit_nor3_s1 0  sg13g2_nor3_1
vdd_kit_nor3_s2  vdd_kit_nor3_s2  0  {vdd}
xkit_nor3_s2  y_kit_nor3_s2 0 high 0 vdd_kit_nor3_s2 0  sg13g2_nor3_1
vdd_kit_nor3_s3  vdd_kit_nor3_s3  0  {vdd}
xkit_nor3_s3  y_kit_nor3_s3 0 high high vdd_kit_nor3_s3 0  sg13g2_nor3_1
vdd_kit_nor3_s4  vdd_kit_nor3_s4  0  {vdd}
xkit_nor3_s4  y_kit_nor3_s4 high 0 0 vdd_kit_nor3_s4 0  sg13g2_nor3_1
vdd_kit_nor3_s5  vdd_kit_nor3_s5  0  {vdd}
xkit_nor3_s5  y_kit_nor3_s5 high 0 high vdd_kit_nor3_s5 0  sg13g2_nor3_1
vdd_kit_nor3_s6  vdd_kit_nor3_s6  0  {vdd}
xkit_nor3_s6  y_kit_nor3_s6 high high 0 vdd_kit_nor3_s6 0  sg13g2_nor3_1
vdd_kit_nor3_s7  vdd_kit_nor3_s7  0  {vdd}
xkit_nor3_s7  y_kit_nor3_s7 high high high vdd_kit_nor3_s7 0  sg13g2_nor3_1

* internal energy, B and C at the level that lets A through, 10 fF load
vdd_kit_nor3_e  vdd_kit_nor3_e  0  {vdd}
xkit_nor3_e  y_kit_nor3_e energy_a 0 0 vdd_kit_nor3_e 0  sg13g2_nor3_1
cload_kit_nor3  y_kit_nor3_e  0  10f

* ----------------------------------------------------------------------------
* Operating point, transient and figures
* ----------------------------------------------------------------------------

* Leakage is the DC power drawn from a copy's VDD source, in pW, and the
* gate's figure is its mean over the eight states. A source that delivers
* reads negative, hence the signs. The leakage of the energy copy with A
* low and with A high is carried into the transient as a variable.

* Internal energy, in fJ, is the VDD energy of the energy copy from 0.5 ns
* to 11 ns, less its leakage over the same time (A high for the 5 ns between
* the 50% points of its edges, low for the other 5.5 ns) and less the CV2 of
* the 10 fF load, which VDD charges once per pair of edges.

.control
op
let supply_v = v(high)
set supply = $&supply_v

* tm_nand3_1
let tm_nand3_1_leak_s0_pw = -i(vdd_tm_nand3_s0) * v(high) * 1e12
let tm_nand3_1_leak_s1_pw = -i(vdd_tm_nand3_s1) * v(high) * 1e12
let tm_nand3_1_leak_s2_pw = -i(vdd_tm_nand3_s2) * v(high) * 1e12
let tm_nand3_1_leak_s3_pw = -i(vdd_tm_nand3_s3) * v(high) * 1e12
let tm_nand3_1_leak_s4_pw = -i(vdd_tm_nand3_s4) * v(high) * 1e12
let tm_nand3_1_leak_s5_pw = -i(vdd_tm_nand3_s5) * v(high) * 1e12
let tm_nand3_1_leak_s6_pw = -i(vdd_tm_nand3_s6) * v(high) * 1e12
let tm_nand3_1_leak_s7_pw = -i(vdd_tm_nand3_s7) * v(high) * 1e12
let tm_nand3_1_leak_pw = (tm_nand3_1_leak_s0_pw + tm_nand3_1_leak_s1_pw + tm_nand3_1_leak_s2_pw + tm_nand3_1_leak_s3_pw + tm_nand3_1_leak_s4_pw + tm_nand3_1_leak_s5_pw + tm_nand3_1_leak_s6_pw + tm_nand3_1_leak_s7_pw) / 8
print tm_nand3_1_leak_s0_pw tm_nand3_1_leak_s1_pw tm_nand3_1_leak_s2_pw tm_nand3_1_leak_s3_pw
print tm_nand3_1_leak_s4_pw tm_nand3_1_leak_s5_pw tm_nand3_1_leak_s6_pw tm_nand3_1_leak_s7_pw
print tm_nand3_1_leak_pw
set held_low_tm_nand3  = $&tm_nand3_1_leak_s3_pw
set held_high_tm_nand3 = $&tm_nand3_1_leak_s7_pw

* tm_nor3_1
let tm_nor3_1_leak_s0_pw = -i(vdd_tm_nor3_s0) * v(high) * 1e12
let tm_nor3_1_leak_s1_pw = -i(vdd_tm_nor3_s1) * v(high) * 1e12
let tm_nor3_1_leak_s2_pw = -i(vdd_tm_nor3_s2) * v(high) * 1e12
let tm_nor3_1_leak_s3_pw = -i(vdd_tm_nor3_s3) * v(high) * 1e12
let tm_nor3_1_leak_s4_pw = -i(vdd_tm_nor3_s4) * v(high) * 1e12
let tm_nor3_1_leak_s5_pw = -i(vdd_tm_nor3_s5) * v(high) * 1e12
let tm_nor3_1_leak_s6_pw = -i(vdd_tm_nor3_s6) * v(high) * 1e12
let tm_nor3_1_leak_s7_pw = -i(vdd_tm_nor3_s7) * v(high) * 1e12
let tm_nor3_1_leak_pw = (tm_nor3_1_leak_s0_pw + tm_nor3_1_leak_s1_pw + tm_nor3_1_leak_s2_pw + tm_nor3_1_leak_s3_pw + tm_nor3_1_leak_s4_pw + tm_nor3_1_leak_s5_pw + tm_nor3_1_leak_s6_pw + tm_nor3_1_leak_s7_pw) / 8
print tm_nor3_1_leak_s0_pw tm_nor3_1_leak_s1_pw tm_nor3_1_leak_s2_pw tm_nor3_1_leak_s3_pw
print tm_nor3_1_leak_s4_pw tm_nor3_1_leak_s5_pw tm_nor3_1_leak_s6_pw tm_nor3_1_leak_s7_pw
print tm_nor3_1_leak_pw
set held_low_tm_nor3  = $&tm_nor3_1_leak_s0_pw
set held_high_tm_nor3 = $&tm_nor3_1_leak_s4_pw

* sg13g2_nand3_1
let sg13g2_nand3_1_leak_s0_pw = -i(vdd_kit_nand3_s0) * v(high) * 1e12
let sg13g2_nand3_1_leak_s1_pw = -i(vdd_kit_nand3_s1) * v(high) * 1e12
let sg13g2_nand3_1_leak_s2_pw = -i(vdd_kit_nand3_s2) * v(high) * 1e12
let sg13g2_nand3_1_leak_s3_pw = -i(vdd_kit_nand3_s3) * v(high) * 1e12
let sg13g2_nand3_1_leak_s4_pw = -i(vdd_kit_nand3_s4) * v(high) * 1e12
let sg13g2_nand3_1_leak_s5_pw = -i(vdd_kit_nand3_s5) * v(high) * 1e12
let sg13g2_nand3_1_leak_s6_pw = -i(vdd_kit_nand3_s6) * v(high) * 1e12
let sg13g2_nand3_1_leak_s7_pw = -i(vdd_kit_nand3_s7) * v(high) * 1e12
let sg13g2_nand3_1_leak_pw = (sg13g2_nand3_1_leak_s0_pw + sg13g2_nand3_1_leak_s1_pw + sg13g2_nand3_1_leak_s2_pw + sg13g2_nand3_1_leak_s3_pw + sg13g2_nand3_1_leak_s4_pw + sg13g2_nand3_1_leak_s5_pw + sg13g2_nand3_1_leak_s6_pw + sg13g2_nand3_1_leak_s7_pw) / 8
print sg13g2_nand3_1_leak_s0_pw sg13g2_nand3_1_leak_s1_pw sg13g2_nand3_1_leak_s2_pw sg13g2_nand3_1_leak_s3_pw
print sg13g2_nand3_1_leak_s4_pw sg13g2_nand3_1_leak_s5_pw sg13g2_nand3_1_leak_s6_pw sg13g2_nand3_1_leak_s7_pw
print sg13g2_nand3_1_leak_pw
set held_low_kit_nand3  = $&sg13g2_nand3_1_leak_s3_pw
set held_high_kit_nand3 = $&sg13g2_nand3_1_leak_s7_pw

* sg13g2_nor3_1
let sg13g2_nor3_1_leak_s0_pw = -i(vdd_kit_nor3_s0) * v(high) * 1e12
let sg13g2_nor3_1_leak_s1_pw = -i(vdd_kit_nor3_s1) * v(high) * 1e12
let sg13g2_nor3_1_leak_s2_pw = -i(vdd_kit_nor3_s2) * v(high) * 1e12
let sg13g2_nor3_1_leak_s3_pw = -i(vdd_kit_nor3_s3) * v(high) * 1e12
let sg13g2_nor3_1_leak_s4_pw = -i(vdd_kit_nor3_s4) * v(high) * 1e12
let sg13g2_nor3_1_leak_s5_pw = -i(vdd_kit_nor3_s5) * v(high) * 1e12
let sg13g2_nor3_1_leak_s6_pw = -i(vdd_kit_nor3_s6) * v(high) * 1e12
let sg13g2_nor3_1_leak_s7_pw = -i(vdd_kit_nor3_s7) * v(high) * 1e12
let sg13g2_nor3_1_leak_pw = (sg13g2_nor3_1_leak_s0_pw + sg13g2_nor3_1_leak_s1_pw + sg13g2_nor3_1_leak_s2_pw + sg13g2_nor3_1_leak_s3_pw + sg13g2_nor3_1_leak_s4_pw + sg13g2_nor3_1_leak_s5_pw + sg13g2_nor3_1_leak_s6_pw + sg13g2_nor3_1_leak_s7_pw) / 8
print sg13g2_nor3_1_leak_s0_pw sg13g2_nor3_1_leak_s1_pw sg13g2_nor3_1_leak_s2_pw sg13g2_nor3_1_leak_s3_pw
print sg13g2_nor3_1_leak_s4_pw sg13g2_nor3_1_leak_s5_pw sg13g2_nor3_1_leak_s6_pw sg13g2_nor3_1_leak_s7_pw
print sg13g2_nor3_1_leak_pw
set held_low_kit_nor3  = $&sg13g2_nor3_1_leak_s0_pw
set held_high_kit_nor3 = $&sg13g2_nor3_1_leak_s4_pw

let nand3_leak_ratio = tm_nand3_1_leak_pw / sg13g2_nand3_1_leak_pw
let nor3_leak_ratio  = tm_nor3_1_leak_pw / sg13g2_nor3_1_leak_pw
print nand3_leak_ratio nor3_leak_ratio

* one rising and one falling output edge from pin A
tran 1p 11n 0 2p
meas tran charge_tm_nand3 integ i(vdd_tm_nand3_e) from=0.5n to=11n
meas tran charge_tm_nor3 integ i(vdd_tm_nor3_e) from=0.5n to=11n
meas tran charge_kit_nand3 integ i(vdd_kit_nand3_e) from=0.5n to=11n
meas tran charge_kit_nor3 integ i(vdd_kit_nor3_e) from=0.5n to=11n
let tm_nand3_1_energy_fj = (-charge_tm_nand3 * $supply - ($held_low_tm_nand3 * 5.5e-9 + $held_high_tm_nand3 * 5e-9) * 1e-12 - 10e-15 * $supply * $supply) * 1e15
let tm_nor3_1_energy_fj = (-charge_tm_nor3 * $supply - ($held_low_tm_nor3 * 5.5e-9 + $held_high_tm_nor3 * 5e-9) * 1e-12 - 10e-15 * $supply * $supply) * 1e15
let sg13g2_nand3_1_energy_fj = (-charge_kit_nand3 * $supply - ($held_low_kit_nand3 * 5.5e-9 + $held_high_kit_nand3 * 5e-9) * 1e-12 - 10e-15 * $supply * $supply) * 1e15
let sg13g2_nor3_1_energy_fj = (-charge_kit_nor3 * $supply - ($held_low_kit_nor3 * 5.5e-9 + $held_high_kit_nor3 * 5e-9) * 1e-12 - 10e-15 * $supply * $supply) * 1e15
print tm_nand3_1_energy_fj tm_nor3_1_energy_fj sg13g2_nand3_1_energy_fj sg13g2_nor3_1_energy_fj

let nand3_energy_ratio = tm_nand3_1_energy_fj / sg13g2_nand3_1_energy_fj
let nor3_energy_ratio  = tm_nor3_1_energy_fj / sg13g2_nor3_1_energy_fj
print nand3_energy_ratio nor3_energy_ratio
.endc
