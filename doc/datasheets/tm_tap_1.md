# tm_tap_1

tm_tap_1 is a cell of the tidy-margins library for IHP SG13G2 at 1.2 V (NWell and substrate tie, LEF class CORE WELLTAP). It ties the NWell to VDD through ntap and the substrate to VSS through ptap, and holds no transistor. Every cell of the library ties its own wells, so tm_tap_1 is an extra, strong tie for row ends.

## 1. Function

tm_tap_1 has no logic and no signal pin.

## 2. Pins

The pins of tm_tap_1 are listed below in port order.

| Pin | Direction | Use |
|---|---|---|
| VDD | inout | power supply |
| VSS | inout | ground |

## 3. Size

The cell is placed in the kit's 3.78 um rows. Its size is given below.

| Sites | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| 2 | 0.96 | 3.78 | 3.6288 |

## 4. Leakage

Leakage power from the Liberty files is given below for each state and corner, in pW.

| State | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| no inputs | 0 | 0 | 0 |

Magic's extraction adds no NWell-to-substrate junction, so the leakage of tm_tap_1 reads zero here and leaves out the junction leakage of its NWell.

## 5. Testbench figures

No testbench holds tm_tap_1 yet.

## 6. Runs

The figures above were made by the runs below, one for each corner.

| Corner | Leakage |
|---|---|
| typ_1p20V_25C | build/lib/tidy_margins_typ_1p20V_25C.lib, from `python3 -m tidy_margins.characterise --corner typ_1p20V_25C` |
| slow_1p08V_125C | build/lib/tidy_margins_slow_1p08V_125C.lib, from `python3 -m tidy_margins.characterise --corner slow_1p08V_125C` |
| fast_1p32V_m40C | build/lib/tidy_margins_fast_1p32V_m40C.lib, from `python3 -m tidy_margins.characterise --corner fast_1p32V_m40C` |
