# tm_nand3_1

tm_nand3_1 is a cell of the tidy-margins library for IHP SG13G2 at 1.2 V (spare 3-input NAND, LEF class CORE). Three thin-oxide NMOS (w = 0.74 um) in series pull Y low and three PMOS in parallel pull it high, all of l = 0.13 um. The PMOS of A is 0.56 um wide and those of B and C 0.15 um, because the monitor chains drive A and hold B and C, so their PMOS only add leakage and load on Y. The sizes come from the spare gate sizing study: of the sizes whose 6X chain draws no more energy than one built with sg13g2_nand3_1, ranked by leakage times internal energy, the first that stays within that bound once drawn and extracted. The drive of B and C is weaker than that of A. In each stack, input A drives the transistor nearest Y.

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
| A | 2.562 | 2.561 |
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
| !A&!B&!C | 12.62 | 21.25 | 32.85 |
| !A&!B&C | 13.52 | 34.11 | 31.14 |
| !A&B&!C | 9.694 | 32.08 | 30.26 |
| !A&B&C | 27.39 | 129.0 | 32.97 |
| A&!B&!C | 5.789 | 31.94 | 6.297 |
| A&!B&C | 17.77 | 114.4 | 7.556 |
| A&B&!C | 17.42 | 112.5 | 7.390 |
| A&B&C | 35.44 | 291.9 | 24.81 |

The corners disagree on the least-leaking vector of A B C. It is 100 (state A&!B&!C) at typ_1p20V_25C, 000 (state !A&!B&!C) at slow_1p08V_125C and 100 (state A&!B&!C) at fast_1p32V_m40C.

## 5. Timing

Delay and transition of Y are interpolated in the Liberty tables of each input at an input slew of 0.1 ns and loads of 0.004, 0.016 and 0.064 pF.

Delay and transition at typ_1p20V_25C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 82.34 | 77.89 | 53.55 | 55.90 |
| A | 0.016 | 149.3 | 150.3 | 140.5 | 142.5 |
| A | 0.064 | 412.3 | 435.6 | 517.7 | 519.8 |
| B | 0.004 | 149.2 | 82.96 | 124.3 | 52.44 |
| B | 0.016 | 312.7 | 154.6 | 350.2 | 142.5 |
| B | 0.064 | 956.9 | 439.5 | 1251. | 519.8 |
| C | 0.004 | 162.2 | 84.45 | 137.4 | 50.39 |
| C | 0.016 | 325.9 | 155.9 | 364.1 | 142.6 |
| C | 0.064 | 970.1 | 440.8 | 1266. | 519.9 |

Delay and transition at slow_1p08V_125C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 107.3 | 107.0 | 74.02 | 81.49 |
| A | 0.016 | 212.6 | 226.8 | 219.2 | 235.1 |
| A | 0.064 | 625.8 | 700.1 | 805.2 | 856.3 |
| B | 0.004 | 241.2 | 117.1 | 224.3 | 80.37 |
| B | 0.016 | 537.3 | 235.5 | 629.7 | 235.1 |
| B | 0.064 | 1704. | 708.2 | 2247. | 856.3 |
| C | 0.004 | 263.6 | 121.7 | 246.2 | 79.91 |
| C | 0.016 | 559.9 | 240.0 | 653.2 | 235.1 |
| C | 0.064 | 1727. | 712.8 | 2272. | 856.3 |

Delay and transition at fast_1p32V_m40C are given below, in ps.

| Input | Load (pF) | Rise delay | Fall delay | Rise transition | Fall transition |
|---|---|---|---|---|---|
| A | 0.004 | 61.86 | 59.39 | 43.90 | 47.47 |
| A | 0.016 | 107.7 | 112.3 | 91.68 | 102.6 |
| A | 0.064 | 273.7 | 309.3 | 329.9 | 366.9 |
| B | 0.004 | 111.4 | 61.41 | 88.98 | 42.90 |
| B | 0.016 | 226.7 | 113.4 | 243.3 | 102.2 |
| B | 0.064 | 683.6 | 310.3 | 867.9 | 366.9 |
| C | 0.004 | 121.2 | 61.09 | 98.16 | 39.28 |
| C | 0.016 | 236.6 | 112.0 | 254.2 | 101.6 |
| C | 0.064 | 693.2 | 308.8 | 879.6 | 366.9 |

The largest load on Y (max_capacitance) is given below for each corner, in pF.

| Pin | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| Y | 0.1273 | 0.07066 | 0.1826 |

## 6. Energy

Internal energy is interpolated in the rise_power and fall_power tables of each input at the same slew and loads. Rise and fall name the edge of Y.

Internal energy at typ_1p20V_25C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 3.204 | 0.06784 |
| A | 0.016 | 3.421 | 0.2012 |
| A | 0.064 | 3.596 | 0.2912 |
| B | 0.004 | 3.825 | 0.6062 |
| B | 0.016 | 3.976 | 0.6332 |
| B | 0.064 | 4.081 | 0.6450 |
| C | 0.004 | 4.875 | 0.6015 |
| C | 0.016 | 4.984 | 0.6149 |
| C | 0.064 | 5.066 | 0.6219 |

Internal energy at slow_1p08V_125C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 2.625 | 0.1756 |
| A | 0.016 | 2.806 | 0.2792 |
| A | 0.064 | 2.908 | 0.3311 |
| B | 0.004 | 3.075 | 0.5773 |
| B | 0.016 | 2.911 | 0.5899 |
| B | 0.064 | 0.9044 | 0.5948 |
| C | 0.004 | 3.810 | 0.5654 |
| C | 0.016 | 3.586 | 0.5716 |
| C | 0.064 | 1.544 | 0.5734 |

Internal energy at fast_1p32V_m40C is given below, in fJ.

| Input | Load (pF) | Rise | Fall |
|---|---|---|---|
| A | 0.004 | 4.061 | 0.04449 |
| A | 0.016 | 4.205 | 0.1245 |
| A | 0.064 | 4.403 | 0.2364 |
| B | 0.004 | 4.819 | 0.6390 |
| B | 0.016 | 4.935 | 0.6746 |
| B | 0.064 | 5.094 | 0.6954 |
| C | 0.004 | 6.228 | 0.6356 |
| C | 0.016 | 6.296 | 0.6552 |
| C | 0.064 | 6.395 | 0.6665 |

## 7. Testbench figures

The testbench spare_power holds tm_nand3_1 beside sg13g2_nand3_1, each gate on its own supply. For the leakage it holds one copy of each gate in each input state and reads the DC operating point. For the internal energy one more copy has its input A rise and fall with a 100 ps edge into 10 fF, while B and C are held at 1, the level that lets A through. The energy is the supply's, less the leakage and less the CV2 of the load. The figures of the testbench are given below.

| Figure | Unit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|
| Leakage power of tm_nand3_1, mean over the input states | pW | 17.45 | 95.90 | 21.66 |
| Leakage power of sg13g2_nand3_1, mean over the input states | pW | 55.84 | 242.4 | 102.5 |
| Leakage of tm_nand3_1 over sg13g2_nand3_1 | ratio | 0.3126 | 0.3957 | 0.2113 |
| Internal energy of tm_nand3_1 for a rising and a falling edge | fJ | 3.491 | 2.992 | 4.218 |
| Internal energy of sg13g2_nand3_1 for a rising and a falling edge | fJ | 5.984 | 5.067 | 7.308 |
| Internal energy of tm_nand3_1 over sg13g2_nand3_1 | ratio | 0.5834 | 0.5905 | 0.5772 |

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
