# tm_tielo_1

tm_tielo_1 is a cell of the tidy-margins library for IHP SG13G2 at 1.2 V (constant logic 0, LEF class CORE TIELOW). An NMOS pull-down drives L_LO. Its gate is held high by a diode-connected PMOS, so no gate connects to a rail and an ESD event on the rails never stresses a gate oxide through the output. The cell has two transistors, against four in sg13g2_tielo.

## 1. Function

The output L_LO is held at a constant logic 0 while the cell is powered (Liberty function "0"). Its level is given below.

| L_LO |
|---|
| 0 |

## 2. Pins

The pins of tm_tielo_1 are listed below in port order.

| Pin | Direction | Use |
|---|---|---|
| L_LO | output | constant 0 |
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
| no inputs | 8.243 | 1.679 | 32.04 |

## 5. Testbench figures

The testbench tie_dc holds tm_tielo_1 beside sg13g2_tielo, each on its own supply with the output unloaded, and a second copy of the cell that drives eight sg13g2_inv_1 inputs. It reads the DC operating point. Its figures are given below.

| Figure | Unit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|
| Leakage power of tm_tielo_1 | pW | 8.243 | 1.679 | 32.04 |
| Leakage power of sg13g2_tielo | pW | 54.28 | 11.45 | 235.2 |
| Leakage of tm_tielo_1 over sg13g2_tielo | ratio | 0.1519 | 0.1466 | 0.1363 |
| Level of L_LO | V | 6.640e-09 | 2.278e-09 | 1.857e-08 |
| Level of L_LO driving eight sg13g2_inv_1 inputs | V | 2.511e-07 | 1.217e-07 | 5.827e-07 |

The specification bounds tielo_leak_ratio to at most 1 at every corner (row tielo_leakage_ratio).

## 6. Runs

The figures above were made by the runs below, one for each corner.

| Corner | Leakage | Testbench |
|---|---|---|
| typ_1p20V_25C | build/lib/tidy_margins_typ_1p20V_25C.lib, from `python3 -m tidy_margins.characterise --corner typ_1p20V_25C` | `signoff sim signoff/tidy_margins.toml tie_dc --corner typ_1p20V_25C` |
| slow_1p08V_125C | build/lib/tidy_margins_slow_1p08V_125C.lib, from `python3 -m tidy_margins.characterise --corner slow_1p08V_125C` | `signoff sim signoff/tidy_margins.toml tie_dc --corner slow_1p08V_125C` |
| fast_1p32V_m40C | build/lib/tidy_margins_fast_1p32V_m40C.lib, from `python3 -m tidy_margins.characterise --corner fast_1p32V_m40C` | `signoff sim signoff/tidy_margins.toml tie_dc --corner fast_1p32V_m40C` |
