decap_dc: tm_decap_4 and tm_decap_8 against sg13g2_decap_4 and sg13g2_decap_8, DC and AC
* ============================================================================
* decap_dc.sp    decap capacitance and leakage
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Each cell has its own VDD and VSS source. The AC drive is on VDD only, so
* the imaginary part of that source's current is the VDD to VSS capacitance.

vdd_tm_4   vdd_tm_4   0  dc {vdd}  ac 1
vss_tm_4   vss_tm_4   0  0
vdd_tm_8   vdd_tm_8   0  dc {vdd}  ac 1
vss_tm_8   vss_tm_8   0  0
vdd_kit_4  vdd_kit_4  0  dc {vdd}  ac 1
vss_kit_4  vss_kit_4  0  0
vdd_kit_8  vdd_kit_8  0  dc {vdd}  ac 1
vss_kit_8  vss_kit_8  0  0

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

xtm_4   vdd_tm_4   vss_tm_4   tm_decap_4
xtm_8   vdd_tm_8   vss_tm_8   tm_decap_8
xkit_4  vdd_kit_4  vss_kit_4  sg13g2_decap_4
xkit_8  vdd_kit_8  vss_kit_8  sg13g2_decap_8

* ----------------------------------------------------------------------------
* Operating point, AC sweep and figures
* ----------------------------------------------------------------------------

* Leakage is the DC current into each cell's VDD, in pA, and that current
* times VDD, in pW. A source that delivers reads negative, hence the signs.
* Capacitance is -Im(I)/(2 pi f) of the same source, in fF, from one AC
* sweep of one point a decade. The leakage is carried into the AC plot
* as a variable, because each analysis makes a plot of its own.

.control

* leakage
op
let tm_decap_4_leak_pa     = -i(vdd_tm_4) * 1e12
let tm_decap_8_leak_pa     = -i(vdd_tm_8) * 1e12
let sg13g2_decap_4_leak_pa = -i(vdd_kit_4) * 1e12
let sg13g2_decap_8_leak_pa = -i(vdd_kit_8) * 1e12
let tm_decap_4_leak_pw     = tm_decap_4_leak_pa * v(vdd_tm_4)
let tm_decap_8_leak_pw     = tm_decap_8_leak_pa * v(vdd_tm_8)
let sg13g2_decap_4_leak_pw = sg13g2_decap_4_leak_pa * v(vdd_kit_4)
let sg13g2_decap_8_leak_pw = sg13g2_decap_8_leak_pa * v(vdd_kit_8)
print tm_decap_4_leak_pa tm_decap_8_leak_pa sg13g2_decap_4_leak_pa sg13g2_decap_8_leak_pa
print tm_decap_4_leak_pw tm_decap_8_leak_pw sg13g2_decap_4_leak_pw sg13g2_decap_8_leak_pw
set leak_tm_4  = $&tm_decap_4_leak_pw
set leak_tm_8  = $&tm_decap_8_leak_pw
set leak_kit_4 = $&sg13g2_decap_4_leak_pw
set leak_kit_8 = $&sg13g2_decap_8_leak_pw

* capacitance from 1 MHz to 10 GHz
ac dec 1 1e6 1e10
let cap_tm_4            = -imag(i(vdd_tm_4)) / (2 * pi * real(frequency)) * 1e15
let cap_tm_8            = -imag(i(vdd_tm_8)) / (2 * pi * real(frequency)) * 1e15
let cap_kit_4           = -imag(i(vdd_kit_4)) / (2 * pi * real(frequency)) * 1e15
let cap_kit_8           = -imag(i(vdd_kit_8)) / (2 * pi * real(frequency)) * 1e15
let frequency_1mhz_hz   = real(frequency[0])
let frequency_10mhz_hz  = real(frequency[1])
let frequency_100mhz_hz = real(frequency[2])
let frequency_1ghz_hz   = real(frequency[3])
let frequency_10ghz_hz  = real(frequency[4])
print frequency_1mhz_hz frequency_10mhz_hz frequency_100mhz_hz frequency_1ghz_hz frequency_10ghz_hz
let tm_decap_4_cap_1mhz_ff     = cap_tm_4[0]
let tm_decap_8_cap_1mhz_ff     = cap_tm_8[0]
let sg13g2_decap_4_cap_1mhz_ff = cap_kit_4[0]
let sg13g2_decap_8_cap_1mhz_ff = cap_kit_8[0]
print tm_decap_4_cap_1mhz_ff tm_decap_8_cap_1mhz_ff sg13g2_decap_4_cap_1mhz_ff sg13g2_decap_8_cap_1mhz_ff
let tm_decap_4_cap_10mhz_ff     = cap_tm_4[1]
let tm_decap_8_cap_10mhz_ff     = cap_tm_8[1]
let sg13g2_decap_4_cap_10mhz_ff = cap_kit_4[1]
let sg13g2_decap_8_cap_10mhz_ff = cap_kit_8[1]
print tm_decap_4_cap_10mhz_ff tm_decap_8_cap_10mhz_ff sg13g2_decap_4_cap_10mhz_ff sg13g2_decap_8_cap_10mhz_ff
let tm_decap_4_cap_100mhz_ff     = cap_tm_4[2]
let tm_decap_8_cap_100mhz_ff     = cap_tm_8[2]
let sg13g2_decap_4_cap_100mhz_ff = cap_kit_4[2]
let sg13g2_decap_8_cap_100mhz_ff = cap_kit_8[2]
print tm_decap_4_cap_100mhz_ff tm_decap_8_cap_100mhz_ff sg13g2_decap_4_cap_100mhz_ff sg13g2_decap_8_cap_100mhz_ff
let tm_decap_4_cap_1ghz_ff     = cap_tm_4[3]
let tm_decap_8_cap_1ghz_ff     = cap_tm_8[3]
let sg13g2_decap_4_cap_1ghz_ff = cap_kit_4[3]
let sg13g2_decap_8_cap_1ghz_ff = cap_kit_8[3]
print tm_decap_4_cap_1ghz_ff tm_decap_8_cap_1ghz_ff sg13g2_decap_4_cap_1ghz_ff sg13g2_decap_8_cap_1ghz_ff
let tm_decap_4_cap_10ghz_ff     = cap_tm_4[4]
let tm_decap_8_cap_10ghz_ff     = cap_tm_8[4]
let sg13g2_decap_4_cap_10ghz_ff = cap_kit_4[4]
let sg13g2_decap_8_cap_10ghz_ff = cap_kit_8[4]
print tm_decap_4_cap_10ghz_ff tm_decap_8_cap_10ghz_ff sg13g2_decap_4_cap_10ghz_ff sg13g2_decap_8_cap_10ghz_ff

* leakage per capacitance, in pW per fF at 1 MHz
let tm_decap_4_leak_per_cap_pw_per_ff     = $leak_tm_4 / tm_decap_4_cap_1mhz_ff
let tm_decap_8_leak_per_cap_pw_per_ff     = $leak_tm_8 / tm_decap_8_cap_1mhz_ff
let sg13g2_decap_4_leak_per_cap_pw_per_ff = $leak_kit_4 / sg13g2_decap_4_cap_1mhz_ff
let sg13g2_decap_8_leak_per_cap_pw_per_ff = $leak_kit_8 / sg13g2_decap_8_cap_1mhz_ff
print tm_decap_4_leak_per_cap_pw_per_ff tm_decap_8_leak_per_cap_pw_per_ff sg13g2_decap_4_leak_per_cap_pw_per_ff sg13g2_decap_8_leak_per_cap_pw_per_ff

* ratios against the kit, with the cell widths in um from their LEF
let width_tm_8  = 3.84
let width_kit_8 = 3.36

let decap4_cap_ratio          = tm_decap_4_cap_1mhz_ff / sg13g2_decap_4_cap_1mhz_ff
let decap4_cap_ratio_1ghz     = tm_decap_4_cap_1ghz_ff / sg13g2_decap_4_cap_1ghz_ff
let decap8_density_ratio      = (tm_decap_8_cap_1mhz_ff / width_tm_8) / (sg13g2_decap_8_cap_1mhz_ff / width_kit_8)
let decap8_density_ratio_1ghz = (tm_decap_8_cap_1ghz_ff / width_tm_8) / (sg13g2_decap_8_cap_1ghz_ff / width_kit_8)
let decap4_leak_per_cap_ratio = tm_decap_4_leak_per_cap_pw_per_ff / sg13g2_decap_4_leak_per_cap_pw_per_ff
let decap8_leak_per_cap_ratio = tm_decap_8_leak_per_cap_pw_per_ff / sg13g2_decap_8_leak_per_cap_pw_per_ff
print decap4_cap_ratio decap4_cap_ratio_1ghz decap8_density_ratio decap8_density_ratio_1ghz
print decap4_leak_per_cap_ratio decap8_leak_per_cap_ratio
.endc
