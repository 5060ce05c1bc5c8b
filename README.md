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
| tm_tap_1 | NWell and substrate tie | 2 | 0.96 | CORE WELLTAP | none | drawn, passes every cell-level check |
| tm_tiehi_1 | constant 1 (L_HI) | 3 | 1.44 | CORE TIEHIGH | sg13g2_tiehi (1.92 um) | drawn, passes every cell-level check |
| tm_tielo_1 | constant 0 (L_LO) | 3 | 1.44 | CORE TIELOW | sg13g2_tielo (1.92 um) | drawn, passes every cell-level check |
| tm_decap_4 | supply decoupling | 4 | 1.92 | CORE SPACER | sg13g2_decap_4 (1.92 um) | drawn, passes every cell-level check |
| tm_decap_8 | supply decoupling | 8 | 3.84 | CORE SPACER | sg13g2_decap_8 (3.36 um) | drawn, passes every cell-level check |
| tm_nand3_1 | spare 3-input NAND | 5 | 2.40 | CORE | sg13g2_nand3_1 | not drawn yet |
| tm_nor3_1 | spare 3-input NOR | 5 | 2.40 | CORE | sg13g2_nor3_1 | not drawn yet |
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

## 2. Sign-off

Sign-off is the installed command `signoff`, a tool that this project needs and
does not ship. It is configured in `signoff/tidy_margins.toml`, which includes the
specification's locked limits `signoff/tidy_margins.limits.toml`. Only a run whose
last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed
only on rows of `signoff/pending`, which lists every check not met yet and every
cell, fault, bench and study of the specification not built yet, each with its
reason. No release is made while that list holds a row.

## 3. Commands

Two commands do all the work on a fresh machine with the kit in `$PDK_ROOT` and the
tools on the path (signoff, ngspice, Magic, Netgen, KLayout, OpenSTA, Yosys):

| Command | Does |
|---|---|
| `make` | builds every view into `build/`: layouts, LEF, extraction, Liberty at three corners, Verilog, datasheets |
| `make check` | the above, then the unit tests, then `signoff run signoff/tidy_margins.toml` whole, then prints the pending list |

`make check` is the test command that CI runs (`.ci/run`, which first installs the
Python packages klayout and pytest). `make views` copies the built LEF, Liberty,
Verilog and datasheets to their committed places, and signoff's `rebuilt` check
compares the committed views with the ones just built. Layouts, extraction results
and logs stay in `build/` and are never committed.

## 4. PCells in the KLayout GUI

The PCell library loads in KLayout when the project's `klayout/` folder is on the
KLayout path, next to the kit's technology:

    KLAYOUT_PATH=$PWD/klayout:$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout

## 5. Layout

The repository is laid out as follows.

| Path | Holds |
|---|---|
| `tidy_margins/` | kit reader, scan of the kit cells' side edges, frame, PCells, LEF writer, characteriser, Verilog and datasheet writers, pending-list test |
| `cells/CELL/` | generator `CELL.py`, schematic `CELL.cdl`, committed `CELL.lef` and `CELL.v` |
| `lib/` | committed Liberty, `tidy_margins_CORNER.lib` |
| `benches/` | SPICE testbenches run by signoff |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | unit tests, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` planted faults |
| `doc/` | datasheets and the design review record |
