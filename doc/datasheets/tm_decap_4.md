# tm_decap_4

tm_decap_4 is a cell of the tidy-margins library for IHP SG13G2 at 1.2 V (supply decoupling, LEF class CORE SPACER). One thin-oxide PMOS (w = 1.24 um, l = 1.03 um) with its gate on VSS and one thin-oxide NMOS (w = 0.48 um, l = 1.03 um) with its gate on VDD hold the charge. Each gate is contacted along a poly bar and wired in Metal1 to its rail, so no gate charges through a channel. The PMOS fills the NWell between the well and pSD enclosures. The NMOS is kept small because its gate leakage per fF is about six times the PMOS figure, and it is sized to keep the leakage per fF about 5% below that of sg13g2_decap_4 at every corner.

## 1. Function

tm_decap_4 has no logic and no signal pin.

## 2. Pins

The pins of tm_decap_4 are listed below in port order.

| Pin | Direction | Use |
|---|---|---|
| VDD | inout | power supply |
| VSS | inout | ground |

## 3. Size

The cell is placed in the kit's 3.78 um rows. Its size is given below.

| Sites | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| 4 | 1.92 | 3.78 | 7.2576 |

## 4. Leakage

Leakage power from the Liberty files is given below for each state and corner, in pW.

| State | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| no inputs | 460.9 | 114.9 | 1709. |

## 5. Capacitance

The capacitance between VDD and VSS, -Im(I)/(2 pi f) of the VDD source in an AC run of the testbench decap_dc, is given below for each corner, in fF.

| Frequency | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| 1 MHz | 22.36 | 21.36 | 23.18 |
| 10 MHz | 22.36 | 21.36 | 23.18 |
| 100 MHz | 22.36 | 21.36 | 23.18 |
| 1 GHz | 22.36 | 21.36 | 23.18 |
| 10 GHz | 22.36 | 21.36 | 23.18 |

The device models are quasi-static, so the spread of charge along each channel is not in these figures. The finger length is chosen to keep at least 90% of the capacitance at 1 GHz at the slow corner in the models' non-quasi-static mode (tests/test_decap_dc.py).

## 6. Testbench figures

The testbench decap_dc holds tm_decap_4 beside sg13g2_decap_4, each on its own supply. It reads the leakage from the DC operating point and the capacitance from an AC run. Its figures are given below.

| Figure | Unit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|
| Capacitance of tm_decap_4 at 1 MHz | fF | 22.36 | 21.36 | 23.18 |
| Capacitance of tm_decap_4 at 1 GHz | fF | 22.36 | 21.36 | 23.18 |
| Capacitance of sg13g2_decap_4 at 1 MHz | fF | 18.02 | 17.21 | 18.68 |
| Capacitance of sg13g2_decap_4 at 1 GHz | fF | 18.02 | 17.21 | 18.68 |
| Capacitance of tm_decap_4 over sg13g2_decap_4 at 1 MHz | ratio | 1.241 | 1.241 | 1.241 |
| Capacitance of tm_decap_4 over sg13g2_decap_4 at 1 GHz | ratio | 1.241 | 1.241 | 1.241 |
| Leakage power of tm_decap_4 | pW | 460.9 | 114.9 | 1709. |
| Leakage power of sg13g2_decap_4 | pW | 392.7 | 97.72 | 1460. |
| Leakage per capacitance of tm_decap_4 | pW/fF | 20.61 | 5.379 | 73.73 |
| Leakage per capacitance of sg13g2_decap_4 | pW/fF | 21.79 | 5.677 | 78.12 |
| Leakage per capacitance of tm_decap_4 over sg13g2_decap_4 | ratio | 0.9458 | 0.9475 | 0.9438 |

The specification bounds decap4_cap_ratio to at least 1 at every corner (row decap4_capacitance_ratio).

The specification bounds decap4_cap_ratio_1ghz to at least 1 at every corner (row decap4_capacitance_ratio_1ghz).

The specification bounds decap4_leak_per_cap_ratio to at most 1 at every corner (row decap4_leakage_per_cap_ratio).

The specification sets decap4_cap_ratio a stretch goal of at least 1.5, which gates nothing (row decap4_capacitance_stretch). signoff sim reported the row missed at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.

## 7. Runs

The figures above were made by the runs below, one for each corner.

| Corner | Leakage | Testbench |
|---|---|---|
| typ_1p20V_25C | build/lib/tidy_margins_typ_1p20V_25C.lib, from `python3 -m tidy_margins.characterise --corner typ_1p20V_25C` | `signoff sim signoff/tidy_margins.toml decap_dc --corner typ_1p20V_25C` |
| slow_1p08V_125C | build/lib/tidy_margins_slow_1p08V_125C.lib, from `python3 -m tidy_margins.characterise --corner slow_1p08V_125C` | `signoff sim signoff/tidy_margins.toml decap_dc --corner slow_1p08V_125C` |
| fast_1p32V_m40C | build/lib/tidy_margins_fast_1p32V_m40C.lib, from `python3 -m tidy_margins.characterise --corner fast_1p32V_m40C` | `signoff sim signoff/tidy_margins.toml decap_dc --corner fast_1p32V_m40C` |
