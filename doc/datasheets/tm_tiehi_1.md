# tm_tiehi_1

tm_tiehi_1 is a cell of the tidy-margins library for IHP SG13G2 at 1.2 V (constant logic 1, LEF class CORE TIEHIGH). A PMOS pull-up drives L_HI. Its gate is held low by a diode-connected NMOS, so no gate connects to a rail and an ESD event on the rails never stresses a gate oxide through the output. The cell has two transistors, against four in sg13g2_tiehi.

## 1. Function

The output L_HI is held at a constant logic 1 while the cell is powered (Liberty function "1"). Its level is given below.

| L_HI |
|---|
| 1 |

## 2. Pins

The pins of tm_tiehi_1 are listed below in port order.

| Pin | Direction | Use |
|---|---|---|
| L_HI | output | constant 1 |
| VDD | inout | power supply |
| VSS | inout | ground |

## 3. Size

The cell is placed in the kit's 3.78 um rows. Its size is given below.

| Sites | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| 3 | 1.44 | 3.78 | 5.4432 |

## 4. Leakage

Leakage power from the Liberty files is given below for each state and corner, in pW.

| State | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| no inputs | 6.046 | 2.024 | 16.62 |

## 5. Testbench figures

The testbench tie_dc holds tm_tiehi_1 beside sg13g2_tiehi, each on its own supply with the output unloaded, and a second copy of the cell that drives eight sg13g2_inv_1 inputs. It reads the DC operating point. Its figures are given below.

| Figure | Unit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|
| Leakage power of tm_tiehi_1 | pW | 6.046 | 2.024 | 16.62 |
| Leakage power of sg13g2_tiehi | pW | 53.20 | 12.67 | 216.0 |
| Leakage of tm_tiehi_1 over sg13g2_tiehi | ratio | 0.1136 | 0.1598 | 0.07696 |
| Level of L_HI | V | 1.200 | 1.080 | 1.320 |
| Level of L_HI driving eight sg13g2_inv_1 inputs | V | 1.200 | 1.080 | 1.320 |

The specification bounds tiehi_leak_ratio to at most 1 at every corner (row tiehi_leakage_ratio).

## 6. Runs

The figures above were made by the runs below, one for each corner.

| Corner | Leakage | Testbench |
|---|---|---|
| typ_1p20V_25C | build/lib/tidy_margins_typ_1p20V_25C.lib, from `python3 -m tidy_margins.characterise --corner typ_1p20V_25C` | `signoff sim signoff/tidy_margins.toml tie_dc --corner typ_1p20V_25C` |
| slow_1p08V_125C | build/lib/tidy_margins_slow_1p08V_125C.lib, from `python3 -m tidy_margins.characterise --corner slow_1p08V_125C` | `signoff sim signoff/tidy_margins.toml tie_dc --corner slow_1p08V_125C` |
| fast_1p32V_m40C | build/lib/tidy_margins_fast_1p32V_m40C.lib, from `python3 -m tidy_margins.characterise --corner fast_1p32V_m40C` | `signoff sim signoff/tidy_margins.toml tie_dc --corner fast_1p32V_m40C` |
