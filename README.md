# tidy-margins

tidy-margins is a library of physical and spare standard cells for IHP SG13G2 at
1.2 V. The cells sit in the kit's 3.78 um rows (site CoreSite, 0.48 um by 3.78 um)
and abut sg13g2_stdcell in either orientation. They serve a delay-chain monitor
block, after the delay-module test chip of the thesis Development of a 5V Digital
Cell Library (section 5.2.1), in which OpenROAD places and routes them.

Every layout is generated from Python with klayout.db on one row frame
(`tidy_margins/frame.py`) and the project's own PCells (library TidyMargins, Mos
and Tie). Rule values are read from the kit's `sg13g2_tech_default.json` and layers
by name from its layer properties. Each cell has its generator, a CDL schematic
written as source, and LEF, Liberty, Verilog and a datasheet generated from the
layout and from the project's own ngspice runs on the netlist that
`signoff extract` writes.

## 1. Cells

The cells of the specification and their state are listed below. Areas are those
measured by `signoff run signoff/tidy_margins.toml` (lvs, figure CELL.area_um2).

| Cell | Function | Sites | Width (um) | LEF class | Kit counterpart | State |
|---|---|---|---|---|---|---|
| tm_tap_1 | NWell and substrate tie | 2 | 0.96 | CORE WELLTAP | none | drawn, passes every cell-level check, used in the routed monitor block |
| tm_tiehi_1 | constant 1 (L_HI) | 3 | 1.44 | CORE TIEHIGH | sg13g2_tiehi (1.92 um) | drawn, passes every cell-level check, used in the routed monitor block |
| tm_tielo_1 | constant 0 (L_LO) | 3 | 1.44 | CORE TIELOW | sg13g2_tielo (1.92 um) | drawn, passes every cell-level check, used in the routed monitor block |
| tm_decap_4 | supply decoupling | 4 | 1.92 | CORE SPACER | sg13g2_decap_4 (1.92 um) | drawn, passes every cell-level check, used in the routed monitor block |
| tm_decap_8 | supply decoupling | 8 | 3.84 | CORE SPACER | sg13g2_decap_8 (3.36 um) | drawn, passes every cell-level check, used in the routed monitor block |
| tm_nand3_1 | spare 3-input NAND | 5 | 2.40 | CORE | sg13g2_nand3_1 (2.40 um) | drawn, passes every cell-level check, used in the routed monitor block |
| tm_nor3_1 | spare 3-input NOR | 5 | 2.40 | CORE | sg13g2_nor3_1 (2.40 um) | drawn, passes every cell-level check but the leakage row, used in the routed monitor block |
| tm_antenna_1 | antenna diode | 2 | 0.96 | CORE ANTENNACELL | sg13g2_antennanp | not drawn yet |
| tm_fill_1 to _8 | row fill | 1 to 8 | 0.48 to 3.84 | CORE SPACER | sg13g2_fill_1 to _8 | not drawn yet |

Each cell is checked as it is drawn against both side edges of every kit row cell,
in either flip, and shapes that a neighbour's pSD, NWell, Activ, GatPoly, Cont or
Metal1 could come too near fail the build. `python3 -m tidy_margins.neighbours`
prints how far the kit's cells reach past their side edges, and with `--abuts` the
kit cells that signoff's abutment check lays beside ours.

The tie cells hold their output through one transistor whose gate is driven by a
diode-connected transistor of the other type, so no gate connects to a rail. The
decaps are thin-oxide MOS capacitors whose gates are wired in Metal1 straight to
the rails, so no gate charges through a channel. Their PMOS fills the NWell, and
their small NMOS keeps the leakage per fF below the kit's. Each datasheet in
`doc/datasheets/` gives the cell's leakage at the three corners and names the run
that made each figure.

The figures of the drawn cells are given in the following table. Areas come from
the lvs check of `signoff run signoff/tidy_margins.toml`, and leakage ratios from its
bench tie_dc at typ_1p20V_25C (`signoff sim signoff/tidy_margins.toml tie_dc --corner
typ_1p20V_25C` prints the same figures).

| Cell | Area (um2) | Kit area (um2) | Leakage (pW) | Kit leakage (pW) | Ratio (limit 1.0) |
|---|---|---|---|---|---|
| tm_tap_1 | 3.6288 | none | 0 (no well junction in the extraction) | none | none |
| tm_tiehi_1 | 5.4432 | 7.2576 | 6.046 | 53.20 | 0.1136 |
| tm_tielo_1 | 5.4432 | 7.2576 | 8.243 | 54.28 | 0.1519 |

The decaps against their kit counterparts are given in the following table, from
bench decap_dc of the same run at typ_1p20V_25C (`signoff sim
signoff/tidy_margins.toml decap_dc --corner typ_1p20V_25C`). Capacitance is read at
1 MHz, and the 1 GHz figures are the same to four digits. The capacitance ratio of
tm_decap_8 is per um of width, because it is one site wider than sg13g2_decap_8.

| Cell | Capacitance (fF) | Kit capacitance (fF) | Ratio (limit 1.0, stretch 1.5) | Leakage per fF, ratio to the kit (limit 1.0) |
|---|---|---|---|---|
| tm_decap_4 | 22.36 | 18.02 | 1.241 | 0.9458 |
| tm_decap_8 | 55.78 | 35.71 | 1.367 | 0.9304 |

The decap PMOS fills the NWell between NW.c and the pSD enclosure of its gate
(pSD.i) under the VDD tie, which leaves 1.24 um of width, and its gate length fills
the cell between the Activ keep-outs. That leaves the NMOS width as the only free
size. A schematic sweep made while designing, which is not kept in the project,
gave an NMOS gate leakage per fF of about 6, 5 and 8 times the PMOS figure at the
typical, slow and fast corners. It put the leakage per fF of tm_decap_4 at the kit's
figure near an NMOS width of 0.57 um, with about 1.32 times the capacitance of
sg13g2_decap_4. The NMOS is drawn 0.48 um wide, which keeps the leakage ratio about
5% under 1.0 at every corner (0.9458, 0.9475 and 0.9438 in bench decap_dc). With the
leakage row binding, the capacitance stretch of 1.5 is out of reach in four sites,
and row decap4_capacitance_stretch is printed and missed (1.241).

The models are quasi-static, so the 1 GHz rows of decap_dc see only how the gates
are driven and not the spread of charge along a channel. tm_decap_8 therefore uses
two fingers of 1.285 um, not one of 2.95 um, to meet the non-quasi-static bound of
section 2.1.

The spare gates are static CMOS gates sized by the study of `doc/spare_sizing.md`
(`make sizing`). The parallel transistors of B and C are narrower than that of A,
because the monitor chains drive A and hold B and C. The place of A in the series
stack is chosen with the widths. In tm_nand3_1, A drives the NMOS next to Y, and in
tm_nor3_1 the PMOS next to VDD, so that with A high the held PMOS of B and C sit
near 0 V and keep no supply across their gate oxide. Every size of the study must
keep chains of three modules at each load (1X, 3X and 6X) at or below the energy of
chains built with the kit's gate, and the chain's devices and ties at the block's
counts at or below the kit's leakage at each input level, at typ, slow and fast, and
the drawn size is the first in order of choice that still does so once extracted.
Their Liberty holds NLDM delay, slew and internal power tables on 9 by 9 axes at the
three corners (section 6).

The drawn sizes are given in the following table, in um.

| Cell | Series transistors | Parallel transistor of A | Parallel transistors of B and C | Length | Series stack from Y |
|---|---|---|---|---|---|
| tm_nand3_1 | NMOS, 0.74 | PMOS, 0.74 | PMOS, 0.15 | 0.13 | A, B, C |
| tm_nor3_1 | PMOS, 1.12 | NMOS, 0.56 | NMOS, 0.15 | 0.13 | B, C, A |

The spare gates against their kit counterparts are given in the following table,
from bench spare_power at typ_1p20V_25C (`signoff sim signoff/tidy_margins.toml
spare_power --corner typ_1p20V_25C`, as `make datasheets` runs it on the redrawn
cells). Leakage is the mean over the eight input states, and energy the internal
energy of one rising and one falling output edge from A into 10 fF.

| Cell | Leakage (pW) | Kit leakage (pW) | Ratio (limit 0.5, stretch 0.2) | Energy (fJ) | Kit energy (fJ) | Ratio (limit 1.0, stretch 0.5) |
|---|---|---|---|---|---|---|
| tm_nand3_1 | 20.08 | 55.84 | 0.3596 | 3.754 | 5.984 | 0.6274 |
| tm_nor3_1 | 43.18 | 48.16 | 0.8966 | 6.983 | 8.493 | 0.8222 |

The NOR3 misses the specification's leakage row at every corner (0.8966, 0.9236 and
0.9757). The NOR3 sizes that leak less draw more chain energy than sg13g2_nor3_1 on
the 6X load at fast_1p32V_m40C once drawn and extracted, so the row stands in
`signoff/pending`, and `doc/spare_sizing.md` (section 6) lists the attempts on it.

## 2. Sign-off

Sign-off is the installed command `signoff`, a tool that this project needs and
does not ship. It is configured in `signoff/tidy_margins.toml` for the cells and in
`signoff/monitor.toml` for the routed monitor block as one cell, each including the
specification's locked limits of the same name (`signoff/NAME.limits.toml`). Only a run whose
last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed
only on rows of `signoff/pending`, which lists every check not met yet and every
cell, fault, bench and study of the specification not built yet, each with its
reason. No release is made while that list holds a row.

### 2.1 Verification

The signoff run, bench or unit test that covers each part of the cells and the
block is given in the following table. Both signoff runs are those of `.ci/run`.

| Part | Covered by |
|---|---|
| Layout, abutment, LVS, LEF, original, logic, Liberty and arcs of every cell | `signoff run signoff/tidy_margins.toml` |
| Tie leakage against the kit | bench tie_dc, and `tests/test_tie_dc.py` (DC against a transient average) |
| Tie fault (output contact removed) | `[[fault]]` with `tests/faults/tiehi_output_contact.patch`, caught by lvs |
| Pending list held to the configuration | `tests/test_pending.py` |
| Decap capacitance at 1 MHz and 1 GHz and leakage per fF against the kit | bench decap_dc at every corner (logic and arcs take the bench in place of a simulation, since a decap has no logic) |
| Decap capacitance against Cox times the drawn gate area | `tests/test_decap_dc.py`, simulated capacitance between 0.6 and 1.0 of the hand figure (0.745 for both decaps at typ_1p20V_25C) |
| Decap capacitance against a second simulation | `tests/test_decap_dc.py`, charge drawn by a 50 mV supply step within 2% of the AC figure, for both decaps and both kit decaps |
| Decap Liberty leakage against the bench | `tests/test_decap_dc.py`, within 1% at typ_1p20V_25C |
| Decap finger length at 1 GHz | `tests/test_decap_dc.py`, at least 90% of the 1 MHz capacitance at 1 GHz at slow_1p08V_125C in the models' non-quasi-static mode (`rfmode=1`), and a 2.95 um finger, which keeps 52%, fails |
| Spare gate sweep, legality, choice and confirmation on the layout | `make sizing`, and `tests/test_sizing.py` (energy, chain energy at each load, slew, leakage and chain leakage at the block's counts of switch-level gates against a hand calculation, the NAND3's 6X chain energy a listed miss 3.4% under its 2% band, multiplied copies against every copy drawn out, each bound just past its limit at each corner, the choice and the order of trial in both orders, the passes replayed from the sweep files, garbled sweep files) |
| Place of A and chain leakage (design review C1 and D18) | `tests/test_sizing.py`: three NOR3 modules on one tie with A next to Y draw more than 1.5 times the own-supply current of A next to the rail with the input high, and the stored 0.68 um NOR3 passes on three modules and fails at the block's counts |
| Chain energy at every corner (design review C2) | `tests/test_sizing.py`: the first round's tm_nand3_1, under the kit's energy at typ and slow and over it at fast, is not legal |
| Chain leakage of the drawn NOR3, sizing study against the block | `tests/test_sizing.py`: the own-supply ratio of the extracted confirmation within 5% of the chain study's operating points on the routed block, 1X chains with the input high, at typ_1p20V_25C and fast_1p32V_m40C |
| Spare gate leakage and internal energy against the kit | bench spare_power at every corner, and `tests/test_spare_power.py` (the bench's definitions on switch-level gates against a hand calculation, its leakage against the Liberty leakage of a separate characterisation run) |
| NOR3 fault (one node between series PMOS cut) | `[[fault]]` with `tests/faults/nor3_series_pmos_cut.patch`, caught by lvs |
| Chains, loads, ties and spare bank of `block/monitor.v` | `tests/test_monitor_chains.py` (every chain traced from its input port, a switch-level walk in which the tail follows the head and a swapped tie level fails, at most eight inputs per tie and no tie shared by two chains, the spare vector from the typical Liberty, Yosys reading the netlist) |
| Stages removed, resized or buffered by the flow | `tests/test_monitor_census.py` (every master of `6_final.odb` against the netlist, the stated decap counts, no foreign master, no supply pin on no net, and a pin disconnected in a copy of the database is found) |
| Routed block with every central cell | routed check of `signoff run signoff/tidy_margins.toml` (no violation in the kit's DRC deck, LVS matches 7,130 devices) |
| Antenna rules on the routed block, which signoff does not judge | `tests/test_monitor_kitdrc.py` (the kit's antenna deck finds no marker on the block and fires on a small gate with a large Metal1 plate) |
| Density rules on the routed block, which signoff does not judge | `tests/test_monitor_kitdrc.py`, the kit's density deck, a listed miss (design review record, B2) |
| Committed block netlist against the generator | `[[rebuilt]]` entry for `block/monitor.v` |
| Block DRC, LVS against a schematic whose logic comes from `block/monitor.v`, extraction | drc, lvs and pex of `signoff run signoff/monitor.toml` |
| Pin swap made by the flow | `[[fault]]` with `tests/faults/nand3_pin_swap.patch`, caught by lvs |
| Block schematic writer | `tests/test_monitor_schematic.py` (garbled netlists and instance lists, the physical cells kept and a flow-added buffer left out, the routed block) |
| Split of the flat netlist by chain | `tests/test_monitor_study.py` (a two-chain case holds exactly each chain's devices, grounds the coupling to the other chain, leaves the decap out and feeds exactly the devices under test and the tie from the own supply, garbled netlists, a failing ngspice run) |
| Segments | `tests/test_monitor_segments.py` (the plan, every device to one instance, each module and tie counted once, the replayed waveform within 0.2% of VDD, and the segmented inv_1x chain against the whole chain at typ_1p20V_25C, delays within 0.06% and energy within 0.22%) |
| Chain leakage against Liberty | `tests/test_monitor_figures.py` (the kit NOR3 1X chain with its input high leaks 0.889 of the sum of the kit's Liberty leakage of its cells in their states at typ_1p20V_25C, band 0.8 to 1.2) |
| Energy per pulse against switched capacitance | `tests/test_monitor_figures.py` (the inv_1x chain draws 1.50 times the wire and Liberty pin capacitance of its toggled nets times VDD squared, band 1.2 to 1.8, with drain junctions and crowbar current left out of the hand figure) |
| Leakage from the operating point, not the transient | `tests/test_monitor_stack.py` |
| Chain leakage and energy ratios against the kit | rows of bench chains at every corner |
| Table lookup, extrapolation and timing sense | `tests/test_monitor_predict.py` (one stage worked by hand, each end of each axis, a swapped sense, Liberty files without the cell, arc, table, template, pin capacitance, units or thresholds, the miss list and the greatest error in both orders) |
| Wire capacitance | `tests/test_monitor_wires.py` |
| Internal power against a second simulation | `tests/test_characterise_power.py` (rise_power of tm_nand3_1 B and C at slow_1p08V_125C at 10 ps and 0.07 pF and at 0.6 ns and 0.3 pF, within 5% of a direct ngspice run of the extracted cell in a window ten times as long with Y settled and the DC leakage of the states before and after the edge taken off; C at 10 ps and 0.032 pF a listed miss at 5.1% under, design review L1), and `tests/test_characterise_arcs.py` (one edge worked by hand with unequal leakage before and after the output's 50% point, so that a swap fails, the states before and after each input edge in both list orders, a missing, twice-given or garbled leakage state, and a switch inverter that settles only in its second window, whose rising-output energy stays within 3% of its own 3 fF times VDD squared) |
| Receiver capacitance against a second simulation | `tests/test_characterise_receivers.py` (C2 of sg13g2_nand3_1 pin A at 60 ps, at 4 fF and at no load, rising and falling, within 5% of the charge integrated between the input's own 50% and 80% crossings in a direct ngspice deck, the edges more than 12% apart so that a swap fails; both side states of sg13g2_xor2_1 read apart), and `tests/test_characterise_arcs.py` (a linear input capacitor read exactly in both segments and edges, the sign and size of a segment's charge just past zero, the tables keyed by the input edge of a negative-unate arc) |
| Receiver capacitance in the Liberty views | `tests/test_liberty.py` (round trip, thresholds just past their limits, a missing or twice-given receiver group or threshold, garbled rows, and OpenSTA and Yosys reading a library with receiver tables without a message, where a table on other axes draws one) |
| Non-unate arcs by side state | `tests/test_characterise_arcs.py` (one group per side state of an XOR, with its `when`, its sense and its own tables, and no judging run), and `tests/test_monitor_predict.py` (the XOR read in the state the block holds, and a `when` that holds taken before a group without one, in both orders) |
| Effective column on receiver capacitance | `tests/test_monitor_predict.py` (one stage worked by hand, C1 for the delay and C2 for the slew with the two swapped, the receiver's own output load, a lookup just past each end of a receiver table, a missing or zero receiver table, and a slew that needs more passes than allowed), and `tests/test_monitor_figures.py` (every C1 load of the inv_1x chain under its Liberty load, and every net slew of every chain at every corner inside the tables' slew axis) |
| Stage bench | `tests/test_monitor_stages.py` (the recorded edge into the real receivers repeats the chain's stage within 1% in delay and 2% in slew, the table edge into a capacitor repeats the library's table point, the driver edge between slew rows worked by hand and refused past them, and garbled or missing waveforms, netlists and runs) |
| Ramp against a real edge | `tests/test_monitor_waveform.py` (stage four of an sg13g2_inv_1 chain at fast_1p32V_m40C: 8% slower after stage three's edge than after a ramp, and predicted from the real-edge tables at its simulated slew 2.3% fast, both with the charge stage five draws before 50% and with stage five's C1 from its receiver table, two listed misses against their 2% band that the table's driver edge explains (design review C7); with stage five's Liberty pin capacitance it is 13% slow, a listed miss) |
| Driver edges | `tests/test_characterise_drivers.py` (slew and 50% point exact, the 2.5074 ns index at fast loaded past 0.3 pF, an index just below the unloaded edge taking it scaled, a missing driver netlist, the load search in both orders, the stored shape at 0.1 ns against a direct ngspice run of its driver and load within 1% of the swing at every point, every library naming the edges on every input, and the committed typical library against a new build) |
| Kit cells on the library's axes | `make lib`, and `tests/test_characterise.py` and `tests/test_characterise_arcs.py`, which hold every figure to one deck per cell so that no figure depends on the number of workers |
| Errors of the three prediction columns and the chains that miss | rows chain_error_* of bench chains at every corner |

## 3. Commands

Two commands do all the work on a fresh machine with the kit in `$PDK_ROOT` and the
tools on the path (signoff, ngspice, Magic, Netgen, KLayout, OpenSTA, Yosys, OpenROAD
and ORFS in `$FLOW_HOME`):

| Command | Does |
|---|---|
| `make` | builds every view into `build/`: layouts, LEF, extraction, Liberty at three corners, Verilog, datasheets, and the monitor block through ORFS |
| `make check` | the above, then the unit tests, then `signoff run signoff/tidy_margins.toml` and `signoff run signoff/monitor.toml` whole, then prints the pending list |

`make block` alone runs the monitor block through ORFS into `build/block/` (section 7).
`make chains` runs the chain study of section 8 outside signoff, on the extracted
block, into `build/chains/`, and then the stage bench of the same section into
`build/chains/stages/`. It is not part of `make check`, because the chain study runs
once there, as bench chains of `signoff/monitor.toml`, and the stage bench is a tool
for work on the prediction. `make monitor-doc` writes `doc/monitor.md` and its plots
from what `make chains` left, naming the run given in `RUN`.

`make sizing` runs the spare gate sizing study and is not part of `make check`. The
sweeps behind `doc/sizing/` took 25 min (NAND3) and 18 min (NOR3), run at once with
`--jobs 3` each on an 8-core machine, and the confirmation on the layout about 1 min
(NAND3, one try) and 10 min (NOR3, nine tries).

`make check` is the test command that CI runs (`.ci/run`, which first installs the
Python packages klayout and pytest). `make views` copies the built LEF, Liberty,
Verilog, datasheets and block netlist to their committed places, and signoff's `rebuilt` check
compares the committed views with the ones just built. Layouts, extraction results
and logs stay in `build/` and are never committed.

### 3.1 CI step times

The step times of the latest 2-core CI run (`.ci/run` on a clean clone of 1da23f2
with `taskset -c 0,1` and an empty HOME, from the start times that the Makefile
prints) are given in the following table, against the 2-core budgets of section 11
of the tidy-margins Architecture.

| Step | Measured | Budget (2 cores) |
|---|---|---|
| Install, layouts, LEF, `signoff extract` | 15 s | 3 min |
| Characterisation of the two spare gates and the seven kit cells at three corners, driver edges included | 9 min 19 s | 10 min |
| Verilog and datasheets | 1 min 56 s | 2 min |
| Monitor block through ORFS | 4 min 24 s | 6 min |
| Block schematic and `signoff extract signoff/monitor.toml monitor` | 36 s | 1 min |
| Unit tests (1065 and two listed misses) | 3 min 18 s | 4 min |
| `signoff run signoff/tidy_margins.toml`, routed check included | 2 min 58 s | 4 min |
| `signoff run signoff/monitor.toml` (drc 105 s, lvs 81 s and pex 82 s, partly at once, spec with bench chains and the prediction at three corners 530 s, the pin-swap fault 249 s) | 13 min 9 s | 20 min |
| Total | 35 min 56 s | 60 min |

The 10 ps slew index and the 0 fF load of the receiver tables raise the points of
each arc from 81 to 100. The characterisation step took 9 min 8 s in the 2-core run
before them and 9 min 19 s in this one, and 10 min 42 s on two cores of a machine
that ran other jobs at the same time, so what they add lies within the spread between
runs. The monitor sign-off took 13 min 9 s against 18 min 32 s in the run before, and
its effective column no longer runs an ngspice deck of its own for each chain and
corner.

## 4. PCells in the KLayout GUI

The PCell library loads in KLayout when the project's `klayout/` folder is on the
KLayout path, next to the kit's technology:

    KLAYOUT_PATH=$PWD/klayout:$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout

## 5. Layout

The repository is laid out as follows.

| Path | Holds |
|---|---|
| `tidy_margins/` | kit reader, scan of the kit cells' side edges, frame, PCells, spare gate layout, LEF writer, characteriser, sizing study, Verilog and datasheet writers, monitor block description, census, LVS schematic, chain study and chain prediction, pending-list test |
| `block/` | ORFS configuration of the monitor block, its hooks, and `monitor.v` written by `python3 -m tidy_margins.monitor` |
| `cells/CELL/` | generator `CELL.py`, schematic `CELL.cdl`, committed `CELL.lef` and `CELL.v` |
| `lib/` | committed Liberty, `tidy_margins_CORNER.lib` |
| `benches/` | SPICE testbenches run by signoff |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | unit tests, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` planted faults |
| `doc/` | datasheets, the design review record, the sizing study and its data (`doc/sizing/`), the monitor block's datasheet (`monitor.md`, plots in `doc/monitor/`) |

## 6. Characterisation

Liberty is written by `python3 -m tidy_margins.characterise` from ngspice runs on the
netlists that `signoff extract` writes, at each corner of the locked limits. Each
cell's points run in ngspice processes of their own, with one thread, in their own
folders under `build/characterise/SET/CORNER/`, and each process steps through its
points with `alterparam` and `reset`, so the models are loaded once. No figure
depends on the number of workers. Leakage is the power drawn from VDD in every input
state with the outputs open.

With `--set kit` the same characteriser writes `build/lib/kit_CORNER.lib` for the kit
cells of the monitor chains (sg13g2_inv_1, sg13g2_inv_2, sg13g2_inv_4, sg13g2_buf_1,
sg13g2_xor2_1, sg13g2_nand3_1 and sg13g2_nor3_1) from their extracted netlists. That
file is read by the chain prediction only and is never a view of the library. `make lib`
gives both sets in one run (`--set tidy_margins --set kit`), so that both are driven by
the same driver edges, built once a corner under `build/characterise/drivers/`.

A logic cell has an arc from every input to every output that its function depends
on. The side states of an arc are the levels of the other inputs under which the
output follows or inverts that input, and the timing sense follows from them. Where
an arc is unate and has several side states, each is simulated at 0.17 ns and
0.016 pF, and the slowest rising and the slowest falling output are characterised
over the whole table, a tie keeping the first. Such an arc is written without `when`.
A non-unate arc (sg13g2_xor2_1 in the kit set) is written as one timing group per
side state, each with its `when`, its own timing sense and tables from that state
alone, because its slowest state changes across the table and its receiver
capacitance changes with the side input (design review D28).

The tables of every arc share the axes given in the following table. Neighbouring
points are at most a factor of 2 apart from 10 ps to 600 ps and from 1 fF to 32 fF.
The 10 ps slew lies below the kit's first index (18.6 ps), because the 1X nets of the
monitor block run at 13 ps to 15 ps at fast_1p32V_m40C (design review D26). The
receiver capacitance tables take one more load, 0 fF, because an open output lies
below the first load, where they would extrapolate about 7% low (design review D29).

| Axis | Points |
|---|---|
| input slew (ns) | 0.01, 0.0186, 0.035, 0.06, 0.1, 0.17, 0.3, 0.6, 1.25, 2.5074 |
| output load (pF) | 0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.07, 0.15, 0.3 |
| output load of the receiver tables (pF) | 0, then as above |

Each edge starts from the operating point, and the switching input is driven by the
output edge of sg13g2_inv_1, not by a straight ramp, because a lightly loaded stage
driven by a ramp switches up to 8% sooner than the same stage in a chain (case C5).
The driver edges are made at each corner from the extracted sg13g2_inv_1. A ramp of
18.6 ps drives one inverter, which drives a second, and the output of the second into
a capacitor is the edge. For each slew index the capacitor is searched for: the
unloaded edge and 0.1 pF give a first load on a straight line, and secant steps follow
until the slew lies within 2% of the index, at most four tries. The edge is then scaled
in time so that its 20% to 80% time equals the index. An index below the unloaded edge
takes the unloaded edge, scaled. The loads of the top index lie past the table's
largest load, as the following table gives from a build of the edges at each corner
at the commit that added them.

| Corner | Unloaded edge, rising / falling (ps) | Load for 2.5074 ns, rising / falling (pF) |
|---|---|---|
| typ_1p20V_25C | 9.72 / 9.63 | 0.627 / 0.847 |
| slow_1p08V_125C | 15.50 / 15.61 | 0.405 / 0.509 |
| fast_1p32V_m40C | 6.51 / 6.39 | 0.980 / 1.238 |

The 10 ps index lies below the unloaded edge at slow_1p08V_125C, so there it takes
that edge scaled, and at typ_1p20V_25C and fast_1p32V_m40C it takes a small load.

An edge is stored as the times at which it reaches 17 normalized voltages from 0 to 1,
the progress of the edge, so a falling edge lies at VDD times one less the normalized
voltage. Its 0 and 1 are the times at which it passes 0.5% of the swing, because an
inverter's edge first moves the wrong way through its gate-drain capacitance and only
nears the far rail. Every library carries the edges as `normalized_driver_waveform`
groups `inv_1_rise` and `inv_1_fall` (template `driver_waveform_10x17`), named by
`driver_waveform_rise` and `driver_waveform_fall` on every input pin. OpenSTA and
Yosys read them without warning, and signoff's arcs check drives its own runs with
them.

Delays are taken from 50% in to 50% out and slews from 20% to 80%. The simulated
window is the longer driver edge plus 0.5 ns plus 80 ns per pF of load. An output that
has not come within 1% of VDD of its rail by the end is simulated again in a window
four times as long, up to three times. The quantities of a logic cell are defined in
the following table.

| Quantity | Definition |
|---|---|
| rise_power, fall_power (pJ) | energy drawn from VDD over the window of that output edge, less the DC leakage of the input state before the edge up to the output's 50% point and of the state after it from there on, less C times VDD times the output swing on a rising edge |
| rise_capacitance, fall_capacitance (pF) | charge drawn from the input source over its swing, divided by VDD, at the middle point of the table |
| capacitance (pF) | mean of the rise and fall capacitance |
| max_capacitance (pF) | greatest load at which the slowest output slew of any arc, at 2.5074 ns input slew, stays within default_max_transition (2.5074 ns) |
| receiver_capacitance1_rise, _fall (pF) | charge drawn from the input source from the start of the input edge to its 50% point, over half the swing, at every point of the table, named by the input edge |
| receiver_capacitance2_rise, _fall (pF) | the same from the 50% point to the 80% point, over 0.3 of the swing |

The leakage taken off an edge comes from the leakage runs, so the current that still
charges the load at the end of a window is never counted as leakage. The inner nodes
of the NMOS stack of tm_nand3_1 keep charging for hundreds of ns after Y has
settled, through transistors that are nearly off, and the window ends before they
do. At slow_1p08V_125C the rise_power of B and C therefore lies 1.5% to 5.1% under a
direct run in a window ten times as long, in the five cases of
`tests/test_characterise_power.py`, one of which is a listed miss against its 5%
band (design review L1).

The receiver capacitances come from the same transients as the delays, in every
timing group beside its delay tables, on a template of their own (`receiver_10x10`).
The library states their segments as `receiver_capacitance_rise_threshold_pct ("0, 50,
80")` and `receiver_capacitance_fall_threshold_pct ("100, 50, 20")`, in % of the swing
from the rail that the edge leaves. Liberty names them by the input edge, while
`cell_rise` in the same group names the output edge, so in an inverting arc
`receiver_capacitance1_rise` sits beside the tables of the falling output. C1 is the
load that a driver charges by its own 50% point, and C2 the load of the second half
of its edge, to which the next stage responds. Both depend on the receiver's own
output load, which is why they are tables and not pin figures (design review C6).

A missing or unparsed measurement, a crossing out of order, a delay or slew that falls
as the load grows, or an input that draws no charge stops the run with an error.

## 7. Monitor block

The monitor block is the delay-chain block of the thesis (section 5.2.1) built from
the kit's cells and ours, and it is where the central cells are placed and routed.
`tidy_margins/monitor/chains.py` describes it once and writes `block/monitor.v`.
A module is the device under test, driven on A, followed by one sg13g2_inv_1, and the
loads of 3X and 6X sit on the device's output. B and C are tied to the level that
lets A through, by ties of the chain's own set that drive at most eight inputs each.
Each chain has its own input port (`in_CHAIN`), a sg13g2_buf_1 at its head, and a
sg13g2_xor2_1 of the head and tail nets that drives `pulse_CHAIN` with a pulse as wide
as the chain delay. The chains are listed in the following table.

| Chains | Device under test | Modules | Loads | Ties |
|---|---|---|---|---|
| inv_1x, inv_3x, inv_6x | sg13g2_inv_1 | 32 | 1X, 3X (+ sg13g2_inv_2), 6X (+ sg13g2_inv_4 and sg13g2_inv_1) | none |
| tm_nand3_*, tm_nor3_* | tm_nand3_1, tm_nor3_1 | 42 | as above | tm_tiehi_1, tm_tielo_1 |
| kit_nand3_*, kit_nor3_* | sg13g2_nand3_1, sg13g2_nor3_1 | 42 | as above | sg13g2_tiehi, sg13g2_tielo |

A spare bank of eight tm_nand3_1 and eight tm_nor3_1 has its outputs open and its
inputs tied to the least-leaking vector of the typical Liberty (100 for the NAND3
and 111 for the NOR3). The netlist holds 1,984 instances.

ORFS runs on platform ihp-sg13g2 from `block/config.mk` with the settings in the
following table.

| Setting | Value |
|---|---|
| netlist | `block/monitor.v` as `SYNTH_NETLIST_FILES`, so Yosys does not run |
| die, core | 230 um by 230 um, core from 20 um to 210 um |
| placement density | 0.5, not timing driven |
| dont_touch | every instance, set before floorplan, cleared for the power grid's `global_connect` and set again after it |
| taps | tm_tap_1 at each row end and, inside the rows, 80 um apart with neighbouring rows offset by 40 um (`tapcell -distance 40` in `block/tapcell.tcl`) |
| decaps | 160 tm_decap_8 and 80 tm_decap_4 spread over the gaps after placement and before global routing (`block/decap.tcl`) |
| fill | sg13g2_fill_2 and sg13g2_fill_1 after routing, until the library's fill cells are drawn |
| ties | tm_tiehi_1 and tm_tielo_1, with tie fanout repair and port buffering off |
| antenna repair | off, until tm_antenna_1 is drawn |
| seed | OR_SEED 42 |

`tests/test_monitor_census.py` counts every master of the final database against the
netlist and the stated decap counts, and fails on any other master or on a supply
pin on no net, so a stage that the flow removed, resized or buffered is caught.
signoff's routed check passes the block in the kit's DRC deck and in LVS. That check
does not judge antennas or density rules, so `python3 -m tidy_margins.monitor.kitdrc`
runs the kit's antenna and density decks on the block, and the unit tests hold it to
them. The antenna deck finds no marker. The unfilled block misses the kit's global
density rules, which stand in `signoff/pending` as `block:density` (design review
record, B2).

## 8. Chain study

The routed monitor block is signed off as one cell by `signoff/monitor.toml`. Its
LVS schematic (`python3 -m tidy_margins.monitor.schematic`, into
`build/monitor/monitor.cdl`) takes every logic instance and its connections from
`block/monitor.v`, and only the taps, decaps and fill, which have no signal pin, and
any antenna diode that the router added from `build/block/6_final.odb`. A flow step
that swaps two pins of a stage therefore fails LVS, and the planted fault
`tests/faults/nand3_pin_swap.patch` does exactly that to one tm_nand3_1 before
routing.

Bench chains (`python3 -m tidy_margins.monitor.study`) reads the block's extracted
netlist at each corner. Each chain's deck is the group of devices reached from its
input port through signal nets, so the inner nets of ties and cells stay in.
Capacitors do not connect, and those to another chain go to ground. Decaps, taps
and fill, which touch only the supplies, are left out. The devices under test and
their ties are fed from a supply of their own (VDD_DUT), and every supply is ideal.
The quantities are defined in the following table.

| Quantity | Definition |
|---|---|
| delay | chain input at 50% to chain output (the last module's inverter) at 50%, per input edge |
| pulse | width of the XOR output at 50%, per input edge |
| leakage | current of a DC operating point with the input held low or high and every named net seeded with .nodeset, on VDD_DUT (own) and on both supplies (whole chain) |
| energy per pulse | supply charge of both supplies over one rising and one falling input edge, less the DC leakage over the same time, times VDD |
| leak ratio | own leakage of the tm chain over the kit chain of the same load, the greatest over loads and input levels |
| energy ratio | energy per pulse of the tm chain over the kit chain of the same load, the greatest over loads |

The leakage subtracted from a run is the start level's until the input crosses 50%,
the mean of both levels until the output crosses, and the end level's after it.
Each input edge is simulated in segments of eight modules. A segment after the first
starts on the previous segment's last module, which that segment carries only as a
load on a supply that is not counted, and its input replays the previous segment's
waveform of that net. The first and the last segment hold the XOR, with its other
input held by a source. Each run starts from its operating point 0.1 ns before its
input moves and ends 0.5 ns after its output crosses 50%. Every ngspice run has one
thread, and as many run at once as the process may use cores.

The tm chains against the kit chains are given in the following table, from
`make chains` at typ_1p20V_25C on the extracted block with the spare gates of the
second sizing round. Delays are per input edge, and leakage is on the own supply with
the input low and high.

| Chain | Rise delay (ps) | Fall delay (ps) | Own leakage lo (pA) | Own leakage hi (pA) | Energy per pulse (fJ) |
|---|---|---|---|---|---|
| tm_nand3_1x | 3847.25 | 3084.88 | 3645.65 | 3243.00 | 814.13 |
| tm_nand3_3x | 6071.90 | 4838.31 | 5359.37 | 3243.00 | 1405.23 |
| tm_nand3_6x | 9447.69 | 7466.61 | 7929.95 | 3242.99 | 2529.06 |
| kit_nand3_1x | 4600.32 | 2846.60 | 4317.47 | 7874.82 | 942.14 |
| kit_nand3_3x | 6870.23 | 4068.98 | 6031.19 | 7874.82 | 1545.26 |
| kit_nand3_6x | 10208.80 | 5855.78 | 8601.79 | 7874.82 | 2624.87 |
| tm_nor3_1x | 3148.08 | 5832.19 | 3578.77 | 1625.53 | 950.67 |
| tm_nor3_3x | 4400.64 | 9111.86 | 5292.48 | 1625.53 | 1569.56 |
| tm_nor3_6x | 6287.44 | 14017.50 | 7863.08 | 1625.53 | 2789.10 |
| kit_nor3_1x | 2820.38 | 6252.49 | 5395.60 | 2047.51 | 1025.77 |
| kit_nor3_3x | 3750.47 | 9613.14 | 7109.32 | 2047.51 | 1661.57 |
| kit_nor3_6x | 5126.31 | 14518.70 | 9679.92 | 2047.51 | 2866.25 |

The locked chain rows, each the greatest ratio over loads (and input levels for
leakage), are given in the following table from the same run. Every row holds at
every corner. The least margin is the NOR3 leakage at slow_1p08V_125C with the input
high, and the NOR3 energy at fast_1p32V_m40C on the 6X load.

| Figure (limit 1.0) | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| nand3_leak_ratio | 0.9219 | 0.9719 | 0.9322 |
| nor3_leak_ratio | 0.8123 | 0.9968 | 0.9334 |
| nand3_energy_ratio | 0.9635 | 0.9557 | 0.9803 |
| nor3_energy_ratio | 0.9731 | 0.9690 | 0.9855 |

Each chain's delay is also predicted from Liberty by the table lookup of Development
of a 5V Digital Cell Library (section 4.3.4.2). Stage by stage from the chain input,
delay and output slew are read at the stage's input slew and load by bilinear
interpolation on the four neighbouring table points, with linear extrapolation off
the grid, and the output slew and edge feed the next stage. The first stage sees the
study's input ramp (60 ps from 20% to 80%). A net's wire capacitance is its
capacitance in the extracted block less the capacitance that the driver's output and
every load's input carry in their own extracted netlists. The columns are defined in
the following table. The project's own cells use `build/lib/tidy_margins_CORNER.lib`
in every column, and every figure of every column comes from the Liberty files.

| Column | Tables of kit cells | Load of a net for the delay | Load of a net for the output slew |
|---|---|---|---|
| shipped | the kit's Liberty as shipped | wire plus Liberty pin capacitance | as for the delay |
| library | `build/lib/kit_CORNER.lib` | wire plus Liberty pin capacitance | as for the delay |
| effective | `build/lib/kit_CORNER.lib` | wire plus the receivers' C1 | wire plus the receivers' C2 |

In the effective column each receiver's C1 and C2 are read from its own timing group
(the group whose `when` holds at the chain's levels, so the XOR is read with its other
input at the level the block holds) at the net's slew and the receiver's own output
load, which is its output net's wire and Liberty pin capacitance. C2 depends on the
slew that it sets, so each net's slew is passed through its C2 load until two passes
agree within 1 fs, at most 20 times, and a net that does not settle stops the study
with an error. The bench prints each column's greatest error over every chain and
input edge, the effective column's median, every prediction, a table with the errors,
the chains that miss each column (over 5%), and the per-module fit of section
5.2.3.2.1 of the thesis (delay per module against load, a straight line per chain set,
device, edge and corner). The converged-slew estimate of that section is given beside
each chain: the head stage plus every module at the effective column's module delay
with the input slew equal to the output slew.

The error figures are given in the following table, from the `make chains` run with
receiver capacitance tables and the 10 ps slew index in every library.
`doc/monitor.md` gives every chain.

| Figure (%) | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| effective_error_max_pct (limit 5) | 10.86 | 8.737 | 11.45 |
| effective_error_median_pct (stretch 2) | 3.548 | 2.907 | 2.820 |
| library_error_max_pct (stretch 5) | 9.543 | 9.063 | 10.18 |
| shipped_error_max_pct (stretch 5) | 10.53 | 10.36 | 8.486 |

Against the library column the effective column brings the median from about 6% to
under 3.6% at every corner, and 8 to 10 chain edges miss it where 19 did. Every miss
is now predicted fast, worst on tm_nor3_6x and kit_nor3_6x falling, then inv_1x on
both edges and the 1X NAND3 and NOR3 falls. Row `chain_error_effective` stands in
`signoff/pending` with the chains that miss (design review record, C7).

`make chains` also runs the stage bench (`python3 -m tidy_margins.monitor.stages`,
47 s on 2 cores). It takes module 16 of each reference inverter chain at
typ_1p20V_25C and simulates the device stage and the module inverter apart from the
chain, driven by their recorded chain edge or by the table's driver edge at the
recorded slew, and loaded by their real receivers or by linear capacitors (C1 for
the delay, C2 for the slew). With the recorded edge the linear capacitors give every
stage's delay within 1.5% of the chain, so the receiver capacitances are right for the
delay, and C2 alone puts the 6X device stage's slew 16% to 25% high. The table's
driver edge moves a 1X stage's delay by -2.6% to -4.0% and the 6X stages' delays by
+9% to +11% (device) and -9% to -16% (module inverter). What remains is the shape of
the input edge, which the inverter edges of the tables, drawn into a linear
capacitor, do not share with a chain's edge, drawn into the Miller load of the next
gate. `doc/monitor.md` (section 3) gives every stage and case.
