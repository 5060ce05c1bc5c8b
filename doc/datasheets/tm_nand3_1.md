# tm_nand3_1

tm_nand3_1 is a cell of the tidy-margins library for IHP SG13G2 at 1.2 V (spare 3-input NAND, LEF class CORE). Three thin-oxide NMOS (w = 0.74 um) in series pull Y low and three PMOS in parallel pull it high, all of l = 0.13 um. In the series stack, A drives the NMOS next to Y, B the middle one and C the one next to VSS. The PMOS of A is 0.74 um wide and those of B and C 0.15 um, because the monitor chains drive A and hold B and C, so their PMOS only add leakage and load on Y. B and C therefore drive Y high more weakly than A. The sizes and the place of A come from the spare gate sizing study. It keeps the sizes that draw no more chain energy at each load (1X, 3X and 6X), and leak no more from the chain's own supply at each input level, than chains built with sg13g2_nand3_1 and the kit's ties, at the typical, slow and fast corners. Of those it prefers the one of least mean leakage and, among the sizes within 2% of that leakage, the one with the most margin under those bounds. The cell draws the first size in that order that stays legal once drawn and extracted.

## 1. Function

The output Y follows the Liberty function "!(A&B&C)". Its level for every input vector is given below.

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## 2. Pins

The pins of tm_nand3_1 are listed below in port order.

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
| A | 2.792 | 2.792 |
| B | 1.922 | 1.865 |
| C | 1.741 | 1.676 |

## 3. Size

The cell is placed in the kit's 3.78 um rows. Its size is given below.

| Sites | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| 5 | 2.40 | 3.78 | 9.0720 |

## 4. Leakage

Leakage power from the Liberty files is given below for each state and corner, in pW.

| State | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| !A&!B&!C | 15.87 | 22.19 | 43.40 |
| !A&!B&C | 16.77 | 35.04 | 41.70 |
| !A&B&!C | 12.94 | 33.01 | 40.82 |
| !A&B&C | 30.64 | 129.9 | 43.53 |
| A&!B&!C | 5.789 | 31.94 | 6.297 |
| A&!B&C | 17.77 | 114.4 | 7.556 |
| A&B&!C | 17.42 | 112.5 | 7.390 |
| A&B&C | 43.45 | 371.3 | 27.74 |

The corners disagree on the least-leaking vector of A B C. It is 100 (state A&!B&!C) at typ_1p20V_25C, 000 (state !A&!B&!C) at slow_1p08V_125C and 100 (state A&!B&!C) at fast_1p32V_m40C.

## 5. Timing

Delay and transition of Y are interpolated in the Liberty tables of each input at an input slew of 0.1 ns and loads of 0.004, 0.016 and 0.064 pF.

Delay and transition at typ_1p20V_25C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 72.65 | 79.32 | 46.89 | 56.72 |
| A | 0.016 | 124.8 | 151.7 | 108.5 | 143.7 |
| A | 0.064 | 324.2 | 437.3 | 395.4 | 521.0 |
| B | 0.004 | 151.2 | 83.94 | 127.1 | 53.44 |
| B | 0.016 | 314.6 | 155.6 | 352.9 | 143.7 |
| B | 0.064 | 958.8 | 440.5 | 1254. | 521.0 |
| C | 0.004 | 164.2 | 85.39 | 140.2 | 51.47 |
| C | 0.016 | 327.8 | 156.8 | 366.9 | 143.7 |
| C | 0.064 | 971.9 | 441.7 | 1269. | 521.0 |

Delay and transition at slow_1p08V_125C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 93.83 | 109.2 | 60.38 | 83.28 |
| A | 0.016 | 173.3 | 229.3 | 167.7 | 237.1 |
| A | 0.064 | 485.3 | 703.0 | 612.1 | 858.3 |
| B | 0.004 | 244.9 | 118.7 | 229.5 | 82.27 |
| B | 0.016 | 540.9 | 237.1 | 634.9 | 237.1 |
| B | 0.064 | 1708. | 709.8 | 2252. | 858.3 |
| C | 0.004 | 267.3 | 123.3 | 251.5 | 81.87 |
| C | 0.016 | 563.5 | 241.6 | 658.5 | 237.1 |
| C | 0.064 | 1731. | 714.4 | 2277. | 858.3 |

Delay and transition at fast_1p32V_m40C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 53.66 | 60.75 | 39.73 | 47.93 |
| A | 0.016 | 92.32 | 113.3 | 74.08 | 103.3 |
| A | 0.064 | 218.6 | 310.5 | 252.9 | 367.7 |
| B | 0.004 | 112.7 | 62.17 | 90.70 | 43.53 |
| B | 0.016 | 227.9 | 114.1 | 245.1 | 102.9 |
| B | 0.064 | 684.9 | 310.9 | 869.8 | 367.7 |
| C | 0.004 | 122.5 | 61.79 | 99.95 | 39.98 |
| C | 0.016 | 237.9 | 112.6 | 256.1 | 102.4 |
| C | 0.064 | 694.5 | 309.4 | 881.5 | 367.7 |

The largest load on Y (max_capacitance) is given below for each corner, in pF.

| Pin | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| Y | 0.1271 | 0.07051 | 0.1825 |

## 6. Energy

Internal energy is interpolated in the rise_power and fall_power tables of each input at the same slew and loads. Rise and fall name the edge of Y.

Internal energy at typ_1p20V_25C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 3.544 | -0.01176 |
| A | 0.016 | 3.757 | 0.1359 |
| A | 0.064 | 3.927 | 0.2557 |
| B | 0.004 | 3.922 | 0.7246 |
| B | 0.016 | 4.071 | 0.7510 |
| B | 0.064 | 4.175 | 0.7627 |
| C | 0.004 | 4.970 | 0.7194 |
| C | 0.016 | 5.079 | 0.7325 |
| C | 0.064 | 5.160 | 0.7398 |

Internal energy at slow_1p08V_125C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 2.883 | 0.1267 |
| A | 0.016 | 3.065 | 0.2514 |
| A | 0.064 | 3.167 | 0.3234 |
| B | 0.004 | 3.150 | 0.6827 |
| B | 0.016 | 2.967 | 0.6950 |
| B | 0.064 | 0.9442 | 0.7000 |
| C | 0.004 | 3.881 | 0.6705 |
| C | 0.016 | 3.639 | 0.6766 |
| C | 0.064 | 1.583 | 0.6785 |

Internal energy at fast_1p32V_m40C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 4.541 | -0.03964 |
| A | 0.016 | 4.657 | 0.02674 |
| A | 0.064 | 4.826 | 0.1666 |
| B | 0.004 | 4.936 | 0.7714 |
| B | 0.016 | 5.051 | 0.8064 |
| B | 0.064 | 5.210 | 0.8272 |
| C | 0.004 | 6.343 | 0.7676 |
| C | 0.016 | 6.412 | 0.7868 |
| C | 0.064 | 6.511 | 0.7981 |

## 7. Testbench figures

The testbench spare_power holds tm_nand3_1 beside sg13g2_nand3_1, each gate on its own supply. For the leakage it holds one copy of each gate in each input state and reads the DC operating point. For the internal energy one more copy has its input A rise and fall with a 100 ps edge into 10 fF, while B and C are held at 1, the level that lets A through. The energy is the supply's, less the leakage and less the CV2 of the load. The figures of the testbench are given below.

| Figure | Unit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|
| Leakage power of tm_nand3_1, mean over the input states | pW | 20.08 | 106.3 | 27.30 |
| Leakage power of sg13g2_nand3_1, mean over the input states | pW | 55.84 | 242.4 | 102.5 |
| Leakage of tm_nand3_1 over sg13g2_nand3_1 | ratio | 0.3596 | 0.4386 | 0.2664 |
| Internal energy of tm_nand3_1 for a rising and a falling edge | fJ | 3.754 | 3.214 | 4.582 |
| Internal energy of sg13g2_nand3_1 for a rising and a falling edge | fJ | 5.984 | 5.067 | 7.308 |
| Internal energy of tm_nand3_1 over sg13g2_nand3_1 | ratio | 0.6274 | 0.6343 | 0.6270 |

The specification bounds nand3_leak_ratio to at most 0.5 at every corner (row nand3_leakage_ratio).

The specification bounds nand3_energy_ratio to at most 1 at every corner (row nand3_energy_ratio).

The specification sets nand3_leak_ratio a stretch goal of at most 0.2, which gates nothing (row nand3_leakage_stretch). signoff sim reported the row missed at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.

The specification sets nand3_energy_ratio a stretch goal of at most 0.5, which gates nothing (row nand3_energy_stretch). signoff sim reported the row missed at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.

## 8. Runs

The figures above were made by the runs below, one for each corner.

| Corner | Liberty | Testbench |
|---|---|---|
| typ_1p20V_25C | build/lib/tidy_margins_typ_1p20V_25C.lib, from `python3 -m tidy_margins.characterise --corner typ_1p20V_25C` | `signoff sim signoff/tidy_margins.toml spare_power --corner typ_1p20V_25C` |
| slow_1p08V_125C | build/lib/tidy_margins_slow_1p08V_125C.lib, from `python3 -m tidy_margins.characterise --corner slow_1p08V_125C` | `signoff sim signoff/tidy_margins.toml spare_power --corner slow_1p08V_125C` |
| fast_1p32V_m40C | build/lib/tidy_margins_fast_1p32V_m40C.lib, from `python3 -m tidy_margins.characterise --corner fast_1p32V_m40C` | `signoff sim signoff/tidy_margins.toml spare_power --corner fast_1p32V_m40C` |
