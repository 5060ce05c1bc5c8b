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
| A | 2.793 | 2.792 |
| B | 1.924 | 1.866 |
| C | 1.743 | 1.678 |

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

Delay and transition of Y are interpolated in the Liberty tables of each input at an input slew of 0.1 ns and loads of 0.004, 0.016 and 0.064 pF. The tables were taken with every input driven by the output edge of sg13g2_inv_1, scaled to each slew of the table, which the Liberty files carry as inv_1_rise and inv_1_fall.

Delay and transition at typ_1p20V_25C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 75.93 | 84.09 | 53.60 | 64.38 |
| A | 0.016 | 136.5 | 164.8 | 117.0 | 151.4 |
| A | 0.064 | 337.6 | 451.3 | 396.0 | 521.4 |
| B | 0.004 | 164.0 | 88.12 | 132.9 | 59.19 |
| B | 0.016 | 327.8 | 165.2 | 353.1 | 148.8 |
| B | 0.064 | 972.1 | 451.1 | 1254. | 521.3 |
| C | 0.004 | 177.2 | 88.76 | 144.8 | 55.48 |
| C | 0.016 | 340.9 | 163.6 | 367.1 | 147.0 |
| C | 0.064 | 985.2 | 449.0 | 1269. | 521.2 |

Delay and transition at slow_1p08V_125C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 101.9 | 119.2 | 69.69 | 92.85 |
| A | 0.016 | 186.3 | 242.8 | 171.3 | 239.8 |
| A | 0.064 | 498.4 | 716.4 | 612.1 | 858.3 |
| B | 0.004 | 258.9 | 127.0 | 230.2 | 88.76 |
| B | 0.016 | 554.7 | 248.0 | 634.9 | 239.0 |
| B | 0.064 | 1722. | 720.8 | 2252. | 858.3 |
| C | 0.004 | 281.1 | 130.0 | 251.8 | 85.97 |
| C | 0.016 | 577.3 | 249.8 | 658.5 | 238.2 |
| C | 0.064 | 1745. | 722.5 | 2277. | 858.3 |

Delay and transition at fast_1p32V_m40C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 54.95 | 62.75 | 42.53 | 51.29 |
| A | 0.016 | 100.5 | 123.6 | 84.39 | 113.2 |
| A | 0.064 | 233.2 | 324.3 | 256.6 | 369.4 |
| B | 0.004 | 122.1 | 64.02 | 100.0 | 46.48 |
| B | 0.016 | 240.5 | 121.0 | 247.8 | 109.1 |
| B | 0.064 | 697.6 | 320.4 | 869.8 | 368.9 |
| C | 0.004 | 132.8 | 63.14 | 108.8 | 42.17 |
| C | 0.016 | 250.3 | 117.1 | 258.5 | 106.5 |
| C | 0.064 | 707.1 | 315.5 | 881.5 | 368.5 |

The largest load on Y (max_capacitance) is given below for each corner, in pF.

| Pin | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| Y | 0.1140 | 0.06301 | 0.1634 |

## 6. Energy

Internal energy is interpolated in the rise_power and fall_power tables of each input at the same slew and loads. Rise and fall name the edge of Y.

Internal energy at typ_1p20V_25C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 3.557 | 0.001605 |
| A | 0.016 | 3.778 | 0.1542 |
| A | 0.064 | 3.969 | 0.2691 |
| B | 0.004 | 3.965 | 0.7296 |
| B | 0.016 | 4.116 | 0.7533 |
| B | 0.064 | 4.256 | 0.7637 |
| C | 0.004 | 5.055 | 0.7229 |
| C | 0.016 | 5.156 | 0.7343 |
| C | 0.064 | 5.272 | 0.7389 |

Internal energy at slow_1p08V_125C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 2.895 | 0.1409 |
| A | 0.016 | 3.077 | 0.2623 |
| A | 0.064 | 3.190 | 0.3312 |
| B | 0.004 | 3.217 | 0.6851 |
| B | 0.016 | 3.326 | 0.6957 |
| B | 0.064 | 3.409 | 0.6997 |
| C | 0.004 | 4.014 | 0.6718 |
| C | 0.016 | 4.096 | 0.6767 |
| C | 0.064 | 4.188 | 0.6786 |

Internal energy at fast_1p32V_m40C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 4.535 | -0.04920 |
| A | 0.016 | 4.684 | 0.04340 |
| A | 0.064 | 4.895 | 0.1837 |
| B | 0.004 | 4.967 | 0.7772 |
| B | 0.016 | 5.091 | 0.8112 |
| B | 0.064 | 5.256 | 0.8290 |
| C | 0.004 | 6.411 | 0.7723 |
| C | 0.016 | 6.475 | 0.7913 |
| C | 0.064 | 6.579 | 0.8000 |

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
