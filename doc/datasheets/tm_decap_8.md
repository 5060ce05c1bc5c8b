# tm_decap_8

tm_decap_8 is a cell of the tidy-margins library for IHP SG13G2 at 1.2 V (supply decoupling, LEF class CORE SPACER). Two thin-oxide PMOS fingers (w = 1.24 um, l = 1.285 um each) with their gates on VSS and two thin-oxide NMOS fingers (w = 0.48 um, l = 1.285 um each) with their gates on VDD hold the charge. Each gate is contacted along a poly bar and wired in Metal1 to its rail, so no gate charges through a channel. Two fingers, not one, keep each channel short enough to charge within a small part of a 1 GHz cycle. The NMOS share is sized as in tm_decap_4.

## 1. Function

tm_decap_8 has no logic and no signal pin.

## 2. Pins

The pins of tm_decap_8 are listed below in port order.

| Pin | Direction | Use |
|---|---|---|
| VDD | inout | power supply |
| VSS | inout | ground |

## 3. Size

The cell is placed in the kit's 3.78 um rows. Its size is given below.

| Sites | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| 8 | 3.84 | 3.78 | 14.5152 |

## 4. Leakage

Leakage power from the Liberty files is given below for each state and corner, in pW.

| State | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| no inputs | 1142. | 286.3 | 4210. |

## 5. Capacitance

The capacitance between VDD and VSS, -Im(I)/(2 pi f) of the VDD source in an AC run of the testbench decap_dc, is given below for each corner, in fF.

| Frequency | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| 1 MHz | 55.78 | 53.26 | 57.82 |
| 10 MHz | 55.78 | 53.26 | 57.82 |
| 100 MHz | 55.78 | 53.26 | 57.82 |
| 1 GHz | 55.78 | 53.26 | 57.82 |
| 10 GHz | 55.78 | 53.26 | 57.82 |

The device models are quasi-static, so the spread of charge along each channel is not in these figures. The finger length is chosen to keep at least 90% of the capacitance at 1 GHz at the slow corner in the models' non-quasi-static mode (tests/test_decap_dc.py).

## 6. Testbench figures

The testbench decap_dc holds tm_decap_8 beside sg13g2_decap_8, each on its own supply. It reads the leakage from the DC operating point and the capacitance from an AC run. Its figures are given below.

| Figure | Unit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|
| Capacitance of tm_decap_8 at 1 MHz | fF | 55.78 | 53.26 | 57.82 |
| Capacitance of tm_decap_8 at 1 GHz | fF | 55.78 | 53.26 | 57.82 |
| Capacitance of sg13g2_decap_8 at 1 MHz | fF | 35.71 | 34.09 | 37.03 |
| Capacitance of sg13g2_decap_8 at 1 GHz | fF | 35.71 | 34.09 | 37.03 |
| Capacitance per um of width of tm_decap_8 over sg13g2_decap_8 at 1 MHz | ratio | 1.367 | 1.367 | 1.366 |
| Capacitance per um of width of tm_decap_8 over sg13g2_decap_8 at 1 GHz | ratio | 1.367 | 1.367 | 1.366 |
| Leakage power of tm_decap_8 | pW | 1142. | 286.3 | 4210. |
| Leakage power of sg13g2_decap_8 | pW | 785.4 | 195.4 | 2919. |
| Leakage per capacitance of tm_decap_8 | pW/fF | 20.47 | 5.376 | 72.81 |
| Leakage per capacitance of sg13g2_decap_8 | pW/fF | 22.00 | 5.734 | 78.83 |
| Leakage per capacitance of tm_decap_8 over sg13g2_decap_8 | ratio | 0.9304 | 0.9376 | 0.9236 |

The specification bounds decap8_density_ratio to at least 1 at every corner (row decap8_density_ratio).

The specification bounds decap8_density_ratio_1ghz to at least 1 at every corner (row decap8_density_ratio_1ghz).

The specification bounds decap8_leak_per_cap_ratio to at most 1 at every corner (row decap8_leakage_per_cap_ratio).

## 7. Runs

The figures above were made by the runs below, one for each corner.

| Corner | Leakage | Testbench |
|---|---|---|
| typ_1p20V_25C | build/lib/tidy_margins_typ_1p20V_25C.lib, from `python3 -m tidy_margins.characterise --corner typ_1p20V_25C` | `signoff sim signoff/tidy_margins.toml decap_dc --corner typ_1p20V_25C` |
| slow_1p08V_125C | build/lib/tidy_margins_slow_1p08V_125C.lib, from `python3 -m tidy_margins.characterise --corner slow_1p08V_125C` | `signoff sim signoff/tidy_margins.toml decap_dc --corner slow_1p08V_125C` |
| fast_1p32V_m40C | build/lib/tidy_margins_fast_1p32V_m40C.lib, from `python3 -m tidy_margins.characterise --corner fast_1p32V_m40C` | `signoff sim signoff/tidy_margins.toml decap_dc --corner fast_1p32V_m40C` |
