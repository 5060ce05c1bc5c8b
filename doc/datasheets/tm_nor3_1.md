# tm_nor3_1

tm_nor3_1 is a cell of the tidy-margins library for IHP SG13G2 at 1.2 V (spare 3-input NOR, LEF class CORE). Three thin-oxide PMOS (w = 1.12 um) in series pull Y high and three NMOS in parallel pull it low, all of l = 0.13 um. In the series stack, B drives the PMOS next to Y, C the middle one and A the one next to VDD. The NMOS of A is 0.56 um wide and those of B and C 0.15 um, because the monitor chains drive A and hold B and C, so their NMOS only add leakage and load on Y. B and C therefore drive Y low more weakly than A. The sizes and the place of A come from the spare gate sizing study. It keeps the sizes that draw no more chain energy at each load (1X, 3X and 6X), and leak no more from the chain's own supply at each input level, than chains built with sg13g2_nor3_1 and the kit's ties, at the typical, slow and fast corners. Of those it prefers the one of least mean leakage and, among the sizes within 2% of that leakage, the one with the most margin under those bounds. The cell draws the first size in that order that stays legal once drawn and extracted.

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
| A | 2.599 | 2.659 |
| B | 2.247 | 2.247 |
| C | 2.067 | 2.122 |

## 3. Size

The cell is placed in the kit's 3.78 um rows. Its size is given below.

| Sites | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| 5 | 2.40 | 3.78 | 9.0720 |

## 4. Leakage

Leakage power from the Liberty files is given below for each state and corner, in pW.

| State | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| !A&!B&!C | 75.61 | 151.7 | 185.0 |
| !A&!B&C | 63.56 | 627.5 | 81.92 |
| !A&B&!C | 90.64 | 481.2 | 146.6 |
| !A&B&C | 32.25 | 245.7 | 65.00 |
| A&!B&!C | 44.28 | 804.8 | 22.53 |
| A&!B&C | 13.36 | 438.5 | 5.696 |
| A&B&!C | 17.67 | 250.2 | 11.84 |
| A&B&C | 8.092 | 203.2 | 3.544 |

The corners disagree on the least-leaking vector of A B C. It is 111 (state A&B&C) at typ_1p20V_25C, 000 (state !A&!B&!C) at slow_1p08V_125C and 111 (state A&B&C) at fast_1p32V_m40C.

## 5. Timing

Delay and transition of Y are interpolated in the Liberty tables of each input at an input slew of 0.1 ns and loads of 0.004, 0.016 and 0.064 pF.

Delay and transition at typ_1p20V_25C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 110.5 | 72.90 | 80.98 | 41.37 |
| A | 0.016 | 216.1 | 110.6 | 224.4 | 82.02 |
| A | 0.064 | 635.7 | 253.5 | 801.1 | 274.0 |
| B | 0.004 | 95.75 | 98.16 | 84.26 | 68.18 |
| B | 0.016 | 201.4 | 192.8 | 224.4 | 189.1 |
| B | 0.064 | 620.5 | 564.5 | 801.1 | 685.8 |
| C | 0.004 | 105.9 | 107.4 | 82.18 | 76.38 |
| C | 0.016 | 211.1 | 201.9 | 224.4 | 199.0 |
| C | 0.064 | 629.9 | 573.3 | 801.0 | 696.2 |

Delay and transition at slow_1p08V_125C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 161.9 | 94.29 | 125.3 | 56.23 |
| A | 0.016 | 328.3 | 156.4 | 349.1 | 134.7 |
| A | 0.064 | 988.9 | 396.8 | 1244. | 457.3 |
| B | 0.004 | 135.1 | 140.8 | 125.1 | 109.1 |
| B | 0.016 | 301.6 | 296.6 | 349.2 | 314.3 |
| B | 0.064 | 961.7 | 908.3 | 1244. | 1135. |
| C | 0.004 | 152.8 | 156.0 | 125.3 | 124.0 |
| C | 0.016 | 318.3 | 311.4 | 349.2 | 330.2 |
| C | 0.064 | 978.0 | 923.1 | 1244. | 1152. |

Delay and transition at fast_1p32V_m40C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 73.22 | 56.88 | 55.03 | 36.97 |
| A | 0.016 | 140.0 | 86.21 | 142.9 | 61.30 |
| A | 0.064 | 402.8 | 180.9 | 509.5 | 187.2 |
| B | 0.004 | 68.37 | 73.83 | 61.90 | 54.16 |
| B | 0.016 | 135.5 | 138.7 | 143.2 | 130.8 |
| B | 0.064 | 397.6 | 392.6 | 509.5 | 474.6 |
| C | 0.004 | 72.33 | 80.97 | 57.79 | 59.28 |
| C | 0.016 | 139.4 | 145.1 | 143.1 | 138.1 |
| C | 0.064 | 401.6 | 398.7 | 509.5 | 482.3 |

The largest load on Y (max_capacitance) is given below for each corner, in pF.

| Pin | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| Y | 0.1969 | 0.1269 | 0.3000 |

## 6. Energy

Internal energy is interpolated in the rise_power and fall_power tables of each input at the same slew and loads. Rise and fall name the edge of Y.

Internal energy at typ_1p20V_25C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 7.020 | 0.1410 |
| A | 0.016 | 7.103 | 0.2270 |
| A | 0.064 | 7.215 | 0.2985 |
| B | 0.004 | 4.371 | -0.4582 |
| B | 0.016 | 4.467 | -0.2395 |
| B | 0.064 | 4.530 | -0.08586 |
| C | 0.004 | 5.635 | -0.07264 |
| C | 0.016 | 5.677 | 0.05612 |
| C | 0.064 | 5.707 | 0.1547 |

Internal energy at slow_1p08V_125C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 5.531 | 0.3118 |
| A | 0.016 | 5.590 | 0.3901 |
| A | 0.064 | 5.612 | 0.4534 |
| B | 0.004 | 3.581 | -0.2290 |
| B | 0.016 | 3.648 | -0.06628 |
| B | 0.064 | 3.647 | 0.02303 |
| C | 0.004 | 4.505 | 0.1175 |
| C | 0.016 | 4.526 | 0.2138 |
| C | 0.064 | 4.510 | 0.2794 |

Internal energy at fast_1p32V_m40C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 8.696 | 0.07041 |
| A | 0.016 | 8.791 | 0.09665 |
| A | 0.064 | 8.902 | 0.1511 |
| B | 0.004 | 5.427 | -0.5999 |
| B | 0.016 | 5.459 | -0.4213 |
| B | 0.064 | 5.509 | -0.2161 |
| C | 0.004 | 6.941 | -0.1806 |
| C | 0.016 | 6.987 | -0.09191 |
| C | 0.064 | 7.011 | 0.02202 |

## 7. Testbench figures

The testbench spare_power holds tm_nor3_1 beside sg13g2_nor3_1, each gate on its own supply. For the leakage it holds one copy of each gate in each input state and reads the DC operating point. For the internal energy one more copy has its input A rise and fall with a 100 ps edge into 10 fF, while B and C are held at 0, the level that lets A through. The energy is the supply's, less the leakage and less the CV2 of the load. The figures of the testbench are given below.

| Figure | Unit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|
| Leakage power of tm_nor3_1, mean over the input states | pW | 43.18 | 400.4 | 65.27 |
| Leakage power of sg13g2_nor3_1, mean over the input states | pW | 48.16 | 433.5 | 66.90 |
| Leakage of tm_nor3_1 over sg13g2_nor3_1 | ratio | 0.8966 | 0.9236 | 0.9757 |
| Internal energy of tm_nor3_1 for a rising and a falling edge | fJ | 6.983 | 5.801 | 8.516 |
| Internal energy of sg13g2_nor3_1 for a rising and a falling edge | fJ | 8.493 | 7.053 | 10.34 |
| Internal energy of tm_nor3_1 over sg13g2_nor3_1 | ratio | 0.8222 | 0.8225 | 0.8239 |

The specification bounds nor3_leak_ratio to at most 0.5 at every corner (row nor3_leakage_ratio). signoff sim reported the row missed at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.

The specification bounds nor3_energy_ratio to at most 1 at every corner (row nor3_energy_ratio).

The specification sets nor3_leak_ratio a stretch goal of at most 0.2, which gates nothing (row nor3_leakage_stretch). signoff sim reported the row missed at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.

The specification sets nor3_energy_ratio a stretch goal of at most 0.5, which gates nothing (row nor3_energy_stretch). signoff sim reported the row missed at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C.

## 8. Runs

The figures above were made by the runs below, one for each corner.

| Corner | Liberty | Testbench |
|---|---|---|
| typ_1p20V_25C | build/lib/tidy_margins_typ_1p20V_25C.lib, from `python3 -m tidy_margins.characterise --corner typ_1p20V_25C` | `signoff sim signoff/tidy_margins.toml spare_power --corner typ_1p20V_25C` |
| slow_1p08V_125C | build/lib/tidy_margins_slow_1p08V_125C.lib, from `python3 -m tidy_margins.characterise --corner slow_1p08V_125C` | `signoff sim signoff/tidy_margins.toml spare_power --corner slow_1p08V_125C` |
| fast_1p32V_m40C | build/lib/tidy_margins_fast_1p32V_m40C.lib, from `python3 -m tidy_margins.characterise --corner fast_1p32V_m40C` | `signoff sim signoff/tidy_margins.toml spare_power --corner fast_1p32V_m40C` |
