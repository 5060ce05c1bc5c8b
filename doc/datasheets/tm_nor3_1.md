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
| A | 2.601 | 2.660 |
| B | 2.248 | 2.247 |
| C | 2.069 | 2.122 |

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

Delay and transition of Y are interpolated in the Liberty tables of each input at an input slew of 0.1 ns and loads of 0.004, 0.016 and 0.064 pF. The tables were taken with every input driven by the output edge of sg13g2_inv_1, scaled to each slew of the table, which the Liberty files carry as inv_1_rise and inv_1_fall.

Delay and transition at typ_1p20V_25C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 113.3 | 78.81 | 83.96 | 50.56 |
| A | 0.016 | 220.2 | 125.8 | 225.3 | 95.56 |
| A | 0.064 | 639.7 | 273.6 | 801.0 | 277.4 |
| B | 0.004 | 101.3 | 108.4 | 90.88 | 80.05 |
| B | 0.016 | 210.2 | 209.6 | 226.8 | 194.6 |
| B | 0.064 | 629.4 | 581.3 | 801.1 | 686.0 |
| C | 0.004 | 109.8 | 119.4 | 86.56 | 88.17 |
| C | 0.016 | 217.1 | 218.7 | 225.9 | 204.0 |
| C | 0.064 | 636.0 | 590.1 | 801.1 | 696.4 |

Delay and transition at slow_1p08V_125C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 166.5 | 107.0 | 126.9 | 69.07 |
| A | 0.016 | 332.9 | 175.6 | 349.2 | 143.0 |
| A | 0.064 | 993.4 | 416.7 | 1244. | 457.7 |
| B | 0.004 | 143.1 | 157.5 | 130.6 | 118.5 |
| B | 0.016 | 309.9 | 314.7 | 349.3 | 315.4 |
| B | 0.064 | 970.1 | 926.4 | 1244. | 1135. |
| C | 0.004 | 158.6 | 173.4 | 128.3 | 131.7 |
| C | 0.016 | 324.4 | 329.5 | 349.3 | 331.1 |
| C | 0.064 | 984.2 | 941.1 | 1244. | 1152. |

Delay and transition at fast_1p32V_m40C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 74.28 | 59.36 | 57.30 | 41.50 |
| A | 0.016 | 143.7 | 95.26 | 145.8 | 73.36 |
| A | 0.064 | 407.0 | 199.5 | 509.7 | 194.8 |
| B | 0.004 | 70.45 | 77.64 | 65.95 | 62.09 |
| B | 0.016 | 144.5 | 151.9 | 150.2 | 140.9 |
| B | 0.064 | 407.7 | 407.7 | 509.9 | 475.5 |
| C | 0.004 | 73.98 | 86.37 | 61.03 | 68.31 |
| C | 0.016 | 145.1 | 158.6 | 147.4 | 147.8 |
| C | 0.064 | 408.2 | 413.7 | 509.8 | 483.1 |

The largest load on Y (max_capacitance) is given below for each corner, in pF.

| Pin | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| Y | 0.1823 | 0.1174 | 0.2845 |

## 6. Energy

Internal energy is interpolated in the rise_power and fall_power tables of each input at the same slew and loads. Rise and fall name the edge of Y.

Internal energy at typ_1p20V_25C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 7.027 | 0.1788 |
| A | 0.016 | 7.115 | 0.2552 |
| A | 0.064 | 7.194 | 0.3215 |
| B | 0.004 | 4.378 | -0.4351 |
| B | 0.016 | 4.475 | -0.2182 |
| B | 0.064 | 4.542 | -0.07634 |
| C | 0.004 | 5.640 | -0.04411 |
| C | 0.016 | 5.682 | 0.07967 |
| C | 0.064 | 5.707 | 0.1689 |

Internal energy at slow_1p08V_125C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 5.537 | 0.3538 |
| A | 0.016 | 5.599 | 0.4196 |
| A | 0.064 | 5.644 | 0.4786 |
| B | 0.004 | 3.587 | -0.2125 |
| B | 0.016 | 3.655 | -0.05537 |
| B | 0.064 | 3.689 | 0.02705 |
| C | 0.004 | 4.509 | 0.1448 |
| C | 0.016 | 4.532 | 0.2339 |
| C | 0.064 | 4.544 | 0.2932 |

Internal energy at fast_1p32V_m40C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 8.704 | 0.09004 |
| A | 0.016 | 8.806 | 0.1212 |
| A | 0.064 | 8.930 | 0.1671 |
| B | 0.004 | 5.420 | -0.5862 |
| B | 0.016 | 5.466 | -0.3926 |
| B | 0.064 | 5.530 | -0.2014 |
| C | 0.004 | 6.947 | -0.1630 |
| C | 0.016 | 6.994 | -0.06680 |
| C | 0.064 | 7.031 | 0.03507 |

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
