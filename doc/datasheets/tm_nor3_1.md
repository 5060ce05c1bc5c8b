# tm_nor3_1

tm_nor3_1 is a cell of the tidy-margins library for IHP SG13G2 at 1.2 V (spare 3-input NOR, LEF class CORE). Three thin-oxide PMOS (w = 0.90 um) in series pull Y high and three NMOS in parallel pull it low, all of l = 0.13 um. The NMOS of A is 0.30 um wide and those of B and C 0.15 um, because the monitor chains drive A and hold B and C, so their NMOS only add leakage and load on Y. The sizes come from the spare gate sizing study: of the sizes whose 6X chain draws no more energy than one built with sg13g2_nor3_1, ranked by leakage times internal energy, the first that stays within that bound once drawn and extracted. The drive of B and C is weaker than that of A. In each stack, input A drives the transistor nearest Y.

## 1. Function

The output Y follows the Liberty function "!(A|B|C)". Its level for every input vector is given below.

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

## 2. Pins

The pins of tm_nor3_1 are listed below in port order.

| Pin | Direction | Use |
|---|---|---|
| A | input | signal |
| B | input | signal |
| C | input | signal |
| Y | output | signal |
| VDD | inout | power supply |
| VSS | inout | ground |

The capacitance of each input at typ_1p20V_25C is given below, in fF.

| Pin | Rise | Fall |
|---|---|---|
| A | 2.226 | 2.226 |
| B | 1.807 | 1.851 |
| C | 1.610 | 1.659 |

## 3. Size

The cell is placed in the kit's 3.78 um rows. Its size is given below.

| Sites | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| 5 | 2.40 | 3.78 | 9.0720 |

## 4. Leakage

Leakage power from the Liberty files is given below for each state and corner, in pW.

| State | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| !A&!B&!C | 56.37 | 99.06 | 144.1 |
| !A&!B&C | 37.28 | 645.6 | 20.07 |
| !A&B&!C | 52.44 | 504.0 | 66.56 |
| !A&B&C | 11.34 | 351.5 | 5.144 |
| A&!B&!C | 74.08 | 387.3 | 117.7 |
| A&!B&C | 14.79 | 201.2 | 10.34 |
| A&B&!C | 26.17 | 197.6 | 51.55 |
| A&B&C | 6.874 | 163.2 | 3.184 |

The corners disagree on the least-leaking vector of A B C. It is 111 (state A&B&C) at typ_1p20V_25C, 000 (state !A&!B&!C) at slow_1p08V_125C and 111 (state A&B&C) at fast_1p32V_m40C.

## 5. Timing

Delay and transition of Y are interpolated in the Liberty tables of each input at an input slew of 0.1 ns and loads of 0.004, 0.016 and 0.064 pF.

Delay and transition at typ_1p20V_25C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 105.3 | 83.77 | 93.37 | 49.93 |
| A | 0.016 | 236.4 | 150.9 | 268.9 | 134.2 |
| A | 0.064 | 755.8 | 415.0 | 982.0 | 495.8 |
| B | 0.004 | 114.2 | 100.7 | 92.02 | 70.38 |
| B | 0.016 | 244.4 | 194.8 | 269.0 | 192.0 |
| B | 0.064 | 763.1 | 566.0 | 982.0 | 689.2 |
| C | 0.004 | 116.4 | 105.4 | 91.21 | 76.31 |
| C | 0.016 | 246.4 | 200.3 | 268.9 | 199.1 |
| C | 0.064 | 765.0 | 572.1 | 982.0 | 696.7 |

Delay and transition at slow_1p08V_125C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 150.3 | 113.4 | 141.5 | 75.70 |
| A | 0.016 | 357.1 | 228.0 | 418.8 | 228.6 |
| A | 0.064 | 1176. | 678.7 | 1527. | 842.4 |
| B | 0.004 | 165.9 | 144.5 | 141.7 | 112.3 |
| B | 0.016 | 371.1 | 299.5 | 418.8 | 318.3 |
| B | 0.064 | 1189. | 910.7 | 1527. | 1140. |
| C | 0.004 | 170.9 | 152.1 | 141.7 | 122.9 |
| C | 0.016 | 375.8 | 308.5 | 418.8 | 329.4 |
| C | 0.064 | 1194. | 921.0 | 1527. | 1152. |

Delay and transition at fast_1p32V_m40C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 75.24 | 64.17 | 66.86 | 42.38 |
| A | 0.016 | 157.2 | 111.0 | 170.7 | 91.53 |
| A | 0.064 | 481.7 | 284.2 | 623.7 | 332.5 |
| B | 0.004 | 78.11 | 75.99 | 63.43 | 55.85 |
| B | 0.016 | 160.2 | 140.4 | 170.8 | 133.4 |
| B | 0.064 | 484.5 | 393.7 | 623.8 | 477.5 |
| C | 0.004 | 77.34 | 79.85 | 60.89 | 59.56 |
| C | 0.016 | 159.0 | 144.3 | 170.8 | 138.7 |
| C | 0.064 | 483.3 | 397.9 | 623.8 | 483.2 |

The largest load on Y (max_capacitance) is given below for each corner, in pF.

| Pin | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| Y | 0.1607 | 0.1021 | 0.2508 |

## 6. Energy

Internal energy is interpolated in the rise_power and fall_power tables of each input at the same slew and loads. Rise and fall name the edge of Y.

Internal energy at typ_1p20V_25C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 3.585 | -0.4006 |
| A | 0.016 | 3.699 | -0.2003 |
| A | 0.064 | 3.774 | -0.07819 |
| B | 0.004 | 4.505 | -0.05874 |
| B | 0.016 | 4.549 | 0.04886 |
| B | 0.064 | 4.575 | 0.1223 |
| C | 0.004 | 5.441 | 0.1513 |
| C | 0.016 | 5.466 | 0.2046 |
| C | 0.064 | 5.502 | 0.2442 |

Internal energy at slow_1p08V_125C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 2.934 | -0.2023 |
| A | 0.016 | 3.001 | -0.05948 |
| A | 0.064 | 2.832 | 0.009998 |
| B | 0.004 | 3.599 | 0.09308 |
| B | 0.016 | 3.604 | 0.1721 |
| B | 0.064 | 3.406 | 0.2215 |
| C | 0.004 | 4.267 | 0.2720 |
| C | 0.016 | 4.261 | 0.3223 |
| C | 0.064 | 4.061 | 0.3628 |

Internal energy at fast_1p32V_m40C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 4.449 | -0.5520 |
| A | 0.016 | 4.513 | -0.3617 |
| A | 0.064 | 4.600 | -0.1857 |
| B | 0.004 | 5.554 | -0.1355 |
| B | 0.016 | 5.602 | -0.06233 |
| B | 0.064 | 5.630 | 0.01971 |
| C | 0.004 | 6.763 | 0.1067 |
| C | 0.016 | 6.795 | 0.1107 |
| C | 0.064 | 6.811 | 0.1264 |

## 7. Testbench figures

The testbench spare_power holds tm_nor3_1 beside sg13g2_nor3_1, each gate on its own supply. For the leakage it holds one copy of each gate in each input state and reads the DC operating point. For the internal energy one more copy has its input A rise and fall with a 100 ps edge into 10 fF, while B and C are held at 0, the level that lets A through. The energy is the supply's, less the leakage and less the CV2 of the load. The figures of the testbench are given below.

| Figure | Unit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|
| Leakage power of tm_nor3_1, mean over the input states | pW | 34.92 | 318.7 | 52.33 |
| Leakage power of sg13g2_nor3_1, mean over the input states | pW | 48.16 | 433.5 | 66.90 |
| Leakage of tm_nor3_1 over sg13g2_nor3_1 | ratio | 0.7250 | 0.7352 | 0.7823 |
| Internal energy of tm_nor3_1 for a rising and a falling edge | fJ | 3.391 | 2.891 | 4.042 |
| Internal energy of sg13g2_nor3_1 for a rising and a falling edge | fJ | 8.494 | 7.053 | 10.34 |
| Internal energy of tm_nor3_1 over sg13g2_nor3_1 | ratio | 0.3992 | 0.4099 | 0.3910 |

The specification bounds nor3_leak_ratio to at most 0.5 at every corner (row nor3_leakage_ratio). signoff sim reported the row missed at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.

The specification bounds nor3_energy_ratio to at most 1 at every corner (row nor3_energy_ratio).

The specification sets nor3_leak_ratio a stretch goal of at most 0.2, which gates nothing (row nor3_leakage_stretch). signoff sim reported the row missed at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.

The specification sets nor3_energy_ratio a stretch goal of at most 0.5, which gates nothing (row nor3_energy_stretch).

## 8. Runs

The figures above were made by the runs below, one for each corner.

| Corner | Liberty | Testbench |
|---|---|---|
| typ_1p20V_25C | build/lib/tidy_margins_typ_1p20V_25C.lib, from `python3 -m tidy_margins.characterise --corner typ_1p20V_25C` | `signoff sim signoff/tidy_margins.toml spare_power --corner typ_1p20V_25C` |
| slow_1p08V_125C | build/lib/tidy_margins_slow_1p08V_125C.lib, from `python3 -m tidy_margins.characterise --corner slow_1p08V_125C` | `signoff sim signoff/tidy_margins.toml spare_power --corner slow_1p08V_125C` |
| fast_1p32V_m40C | build/lib/tidy_margins_fast_1p32V_m40C.lib, from `python3 -m tidy_margins.characterise --corner fast_1p32V_m40C` | `signoff sim signoff/tidy_margins.toml spare_power --corner fast_1p32V_m40C` |
