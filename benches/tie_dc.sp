tie_dc: tm_tiehi_1 and tm_tielo_1 against sg13g2_tiehi and sg13g2_tielo, DC
* ============================================================================
* tie_dc.sp    tie cell leakage and output level
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Each cell has its own VDD and VSS source, so that its supply current is
* read alone. Outputs are left unloaded, except on the second copy of each
* tm tie, which drives eight sg13g2_inv_1 inputs (the most that one tie drives
* in the monitor block) from a supply of its own.

vdd_tm_hi    vdd_tm_hi    0    {vdd}
vss_tm_hi    vss_tm_hi    0    0
vdd_tm_lo    vdd_tm_lo    0    {vdd}
vss_tm_lo    vss_tm_lo    0    0
vdd_kit_hi   vdd_kit_hi   0    {vdd}
vss_kit_hi   vss_kit_hi   0    0
vdd_kit_lo   vdd_kit_lo   0    {vdd}
vss_kit_lo   vss_kit_lo   0    0
vdd_load_hi  vdd_load_hi  0    {vdd}
vdd_load_lo  vdd_load_lo  0    {vdd}

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

xtm_hi    out_tm_hi    vdd_tm_hi    vss_tm_hi    tm_tiehi_1
xtm_lo    out_tm_lo    vdd_tm_lo    vss_tm_lo    tm_tielo_1
xkit_hi   out_kit_hi   vdd_kit_hi   vss_kit_hi   sg13g2_tiehi
xkit_lo   out_kit_lo   vdd_kit_lo   vss_kit_lo   sg13g2_tielo

* ----------------------------------------------------------------------------
* Loaded copies
* ----------------------------------------------------------------------------

xload_hi  out_load_hi  vdd_load_hi  0  tm_tiehi_1
xload_lo  out_load_lo  vdd_load_lo  0  tm_tielo_1
xinv_hi1  sink_hi1  out_load_hi  vdd_load_hi  0  sg13g2_inv_1
xinv_hi2  sink_hi2  out_load_hi  vdd_load_hi  0  sg13g2_inv_1
xinv_hi3  sink_hi3  out_load_hi  vdd_load_hi  0  sg13g2_inv_1
xinv_hi4  sink_hi4  out_load_hi  vdd_load_hi  0  sg13g2_inv_1
xinv_hi5  sink_hi5  out_load_hi  vdd_load_hi  0  sg13g2_inv_1
xinv_hi6  sink_hi6  out_load_hi  vdd_load_hi  0  sg13g2_inv_1
xinv_hi7  sink_hi7  out_load_hi  vdd_load_hi  0  sg13g2_inv_1
xinv_hi8  sink_hi8  out_load_hi  vdd_load_hi  0  sg13g2_inv_1
xinv_lo1  sink_lo1  out_load_lo  vdd_load_lo  0  sg13g2_inv_1
xinv_lo2  sink_lo2  out_load_lo  vdd_load_lo  0  sg13g2_inv_1
xinv_lo3  sink_lo3  out_load_lo  vdd_load_lo  0  sg13g2_inv_1
xinv_lo4  sink_lo4  out_load_lo  vdd_load_lo  0  sg13g2_inv_1
xinv_lo5  sink_lo5  out_load_lo  vdd_load_lo  0  sg13g2_inv_1
xinv_lo6  sink_lo6  out_load_lo  vdd_load_lo  0  sg13g2_inv_1
xinv_lo7  sink_lo7  out_load_lo  vdd_load_lo  0  sg13g2_inv_1
xinv_lo8  sink_lo8  out_load_lo  vdd_load_lo  0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------

* Leakage is the power drawn from the cell's own VDD source, in pW. A source
* current is negative when the source delivers, hence the sign.

.control
op

let tm_tiehi_1_leak_pw   = -i(vdd_tm_hi)  * v(vdd_tm_hi)  * 1e12
let tm_tielo_1_leak_pw   = -i(vdd_tm_lo)  * v(vdd_tm_lo)  * 1e12
let sg13g2_tiehi_leak_pw = -i(vdd_kit_hi) * v(vdd_kit_hi) * 1e12
let sg13g2_tielo_leak_pw = -i(vdd_kit_lo) * v(vdd_kit_lo) * 1e12

let tiehi_leak_ratio = tm_tiehi_1_leak_pw / sg13g2_tiehi_leak_pw
let tielo_leak_ratio = tm_tielo_1_leak_pw / sg13g2_tielo_leak_pw

let tm_tiehi_1_out_v   = v(out_tm_hi)
let tm_tielo_1_out_v   = v(out_tm_lo)
let sg13g2_tiehi_out_v = v(out_kit_hi)
let sg13g2_tielo_out_v = v(out_kit_lo)

print tiehi_leak_ratio tielo_leak_ratio
print tm_tiehi_1_leak_pw tm_tielo_1_leak_pw sg13g2_tiehi_leak_pw sg13g2_tielo_leak_pw
print tm_tiehi_1_out_v tm_tielo_1_out_v sg13g2_tiehi_out_v sg13g2_tielo_out_v

let tm_tiehi_1_loaded_v = v(out_load_hi)
let tm_tielo_1_loaded_v = v(out_load_lo)
let tiehi_loaded_share  = v(out_load_hi) / v(vdd_load_hi)
let tielo_loaded_share  = v(out_load_lo) / v(vdd_load_lo)
print tm_tiehi_1_loaded_v tm_tielo_1_loaded_v tiehi_loaded_share tielo_loaded_share
.endc
