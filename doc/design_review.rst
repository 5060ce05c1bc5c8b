=====================================
tidy-margins design review record
=====================================

1. Scope
========

The plan of the library, the monitor block and the flow was reviewed against the
specification before design work began. Each finding below is a failing case that
was worked through the plan, with its fix and the test or run of this project that
covers it. A finding whose part is not built yet names the step of the delivery
order that brings its cover, and the part stands in ``signoff/pending`` until then.

The delivery order has seven steps: (1) frame, PCells, tap and tie cells, (2) decap
cells, (3) sizing study and spare gates, (4) monitor block through ORFS, (5) chain
study, (6) antenna and fill cells, (7) droop-sized filler decaps.

2. First round
==============

The findings of the first round are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ORFS writes ``6_final.v`` without physical-only masters (spacer, welltap,
       antenna cell), but Magic extracts their devices from ``6_final.gds``, so
       block LVS finds extra devices and the chain bench cannot start.
     - high
     - The block schematic takes the physical cells from ``6_final.odb`` (see R1
       for the logic instances), never from the layout.
     - Step 4 and 5: lvs of ``signoff/monitor.toml`` and
       ``signoff extract signoff/monitor.toml monitor`` in CI.
   * - D2
     - Yosys ``opt_clean``, ``eliminate_dead_logic`` and ``remove_buffers`` run
       before a ``dont_touch`` set after the grid, so open-output load inverters,
       spare gates and head buffers are removed and 3X and 6X chains become 1X.
     - high
     - ``block/monitor.v`` is handed to the flow as ``SYNTH_NETLIST_FILES``;
       ``dont_touch`` is set in ``PRE_FLOORPLAN_TCL``, cleared in ``PRE_PDN_TCL``
       and set again after the grid.
     - Step 4: instance count test of every master in ``6_final.odb`` and of
       supply pins on no net.
   * - D3
     - The characteriser wrote the committed Liberty in place, so ``rebuilt``
       compared a file with itself and a stale view could never fail.
     - medium
     - Every generator writes under ``build/`` only. ``make views`` copies the
       built views to their committed places.
     - ``[[rebuilt]]`` entries in ``signoff/tidy_margins.toml`` for LEF, Liberty,
       Verilog and datasheets, from step 1.
   * - D4
     - The fill bench named fill cells drawn after the block, so the tap cell could
       not pass in step 1.
     - medium
     - The tap needs no bench for ``logic``. The tap and fill DC rows are locked with
       the fill cells.
     - Step 1: ``signoff run`` passes ``logic`` for ``tm_tap_1`` with no bench.
       Step 6: ``fill_dc``.
   * - D5
     - Magic's extraction has no NWell-to-substrate junction, so an extracted fill
       cell leaks exactly 0 pA. The dantenna leakage is its soft-breakdown term and
       barely depends on area, so a ratio to the kit sits at 1.000001.
     - medium
     - The fill and tap bench adds ``ddnwpsub`` from the drawn NWell area and
       perimeter. The antenna cell is bounded by capacitance, an absolute leakage
       and its drawn diffusion area.
     - Step 6: ``fill_dc`` and ``antenna_dc`` rows, and a junction and metal
       capacitance calculation for ``tm_fill_1``.
   * - D6
     - Two chain sets of the block cost about 34 core-minutes of transient
       simulation, run twice, far past the CI budget.
     - high
     - One inverter chain set serves both, the study runs once inside signoff,
       chains run in parallel with one thread each, decaps and fill are left out
       of chain decks.
     - Step 4 and 5: step times of ``.ci/run`` on 2 cores, entered in section 4.
   * - D7
     - Load inverters whose outputs switch draw about twice their gate-drain
       overlap, so the Liberty pin capacitance predicts a NAND3 6X chain 6% fast.
     - medium
     - The chain study reports a prediction from effective load capacitance beside
       the Liberty one, and the 5% rule binds the effective column.
     - Bench ``chains`` (library and effective columns) and
       ``tests/test_monitor_effective.py`` (charge into a load inverter's input
       against C times V of its gate from the model). Section 10, case C4: the
       project's pin capacitance already holds the overlap of a switching output.
   * - D8
     - The kit's first two load points (1 fF and 23.4 fF) enclose every monitor load,
       and bilinear interpolation there errs by up to 17%.
     - medium
     - The project's Liberty has load points at most a factor of 2 apart from 1 fF
       to 32 fF and a slew axis of the same kind. Kit cells of the chains are
       characterised on the same axes for the prediction.
     - Step 3: ``arcs`` on the spare gates. Step 5: bench ``chains`` (shipped
       against library column) and ``tests/test_monitor_predict.py`` (the lookup
       at one stage worked by hand, and extrapolation past each end of each axis).
   * - D9
     - A decap gate charged through the other device's channel keeps 4.4 fF of
       17.1 fF at 1 GHz at the slow corner.
     - medium
     - Decap gates are driven from the rails or from a small separate tie pair.
       ``tm_decap_4`` and ``tm_decap_8`` contact each gate along a poly bar and
       wire it in Metal1 to its rail.
     - Rows ``decap4_capacitance_ratio_1ghz`` and ``decap8_density_ratio_1ghz``
       of bench ``decap_dc`` in ``signoff run signoff/tidy_margins.toml``, at
       every corner. The models are quasi-static, so
       ``tests/test_decap_dc.py`` also holds each finger to at least 90% of its
       1 MHz capacitance at 1 GHz at the slow corner in the models'
       non-quasi-static mode.
   * - D10
     - ``signoff/monitor.toml`` extracts capacitance only, so VDD is one ideal node
       and the droop is exactly zero.
     - medium
     - The droop study takes the grid resistance from ``analyze_power_grid`` or an
       RC extraction of a copy without antenna cells.
     - Step 7: the droop bench.
   * - D11
     - The chain cells need about 16,300 um2, more than a 120 um die holds at any
       legal density.
     - medium
     - A die of about 200 um by 200 um at a density of at most 0.5.
     - Step 4: the CI log and the instance count test.
   * - D12
     - With the load's CV2 counted, the energy stretch of 0.5 cannot be met even by
       a cell with no internal energy.
     - low
     - Energy figures are internal energy: supply energy less leakage and less the
       load's CV2. The sizing sweep runs length from 0.13 um to 0.25 um.
     - Step 3: ``spare_power`` rows and a unit test of the energy definition.

3. Second round
===============

The second round read the plan and the specification again, and a third worked the
chain study through concrete cases. The cases that held are listed in the following
table. D14 was entered with the chain prediction in step 5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Layout and LVS schematic of the block both come from ``6_final.odb``. A
       flow step that swaps pins A and B of a ``tm_nand3_1``, or moves a spare
       input from a tie-low to a tie-high net, changes both alike, so LVS matches
       and the instance count is unchanged.
     - medium
     - Logic instances and their connections are written into the block schematic
       from ``block/monitor.v``. Only the physical cells, which have no signal
       pins, and antenna diodes added by the router come from the database.
     - Step 5: ``tidy_margins/monitor/schematic.py`` writes the schematic, and
       the ``[[fault]]`` with ``tests/faults/nand3_pin_swap.patch``, which swaps
       A and B of ``tm_nand3_1x_m20_dut`` before routing, is caught by ``lvs`` of
       ``signoff run signoff/monitor.toml``. ``tests/test_monitor_schematic.py``
       holds the schematic to ``block/monitor.v`` on the routed block.
   * - D13
     - Four kit NAND3 modules driven on C, the bottom of the stack, draw 0.392 nA
       at DC but 37.7 nA 5 ns and 3.72 nA 50 ns after the input falls, so a
       leakage read from a transient measures stack-node creep.
     - high
     - Every leakage figure is read from a DC operating point: the eight held
       copies of ``spare_power``, the eight states of the sizing sweep, and the
       chain study's operating point at each input level. Energy subtracts that
       DC figure.
     - ``tests/test_sizing.py``: the operating-point leakage of a NAND3 with all
       inputs high agrees within 2% with the supply current averaged from 200 ns
       to 400 ns after its input rose. Step 5: bench ``chains`` reads leakage
       from an operating point seeded with ``.nodeset``, and
       ``tests/test_monitor_stack.py`` runs four kit NAND3 modules driven on C,
       whose supply current 5 ns after the edge is 55 times the operating point
       that the study reports, and driven on A, where the two agree.
   * - D16
     - Both chain sets and the inverter chains come to about 631 ns simulated over
       three corners, about 36 core-minutes at 3.4 s per simulated ns, over the
       20 min row of the monitor run on 2 cores.
     - high
     - Each edge's run ends 0.5 ns after the output crosses, from a seeded
       operating point, and each chain is simulated in segments of eight modules
       that overlap by one, each driven by the previous segment's waveform.
     - Section 9: the 2-core CI times, and ``tests/test_monitor_segments.py``
       (segments against the whole ``inv_1x`` chain at typ_1p20V_25C).
   * - D17
     - Cells that the tm set shares with the kit set draw most of a chain's
       leakage, so even a device with none could not meet the stretch of 0.5.
     - low
     - The devices under test and their ties have a supply of their own in each
       chain deck, and the locked leakage ratio is read on it.
     - Rows ``nand3_chain_leakage_ratio`` and ``nor3_chain_leakage_ratio`` of
       ``signoff run signoff/monitor.toml``, and ``tests/test_monitor_study.py``
       (the ratio is taken on the own supply, not the whole chain).
   * - D15
     - The sizing rule picks a NAND3 of 0.15 um by 0.15 um at 0.13 um, which draws
       1.37 times the kit's energy per pulse in three 6X modules, because its slow
       edges cause crowbar current in the load inverters.
     - high
     - A size is legal only if a chain of three 6X modules built with it draws no
       more energy per input pulse than the same chain built with the kit's gate,
       at typ and at slow.
     - ``tidy_margins/sizing`` and ``tests/test_sizing.py`` (a chain ratio of 1.0
       is legal and 1.0001 at typ or at slow is not; the choice skips a better
       size that is not legal). The sweep gives that size 1.41 (file
       ``doc/sizing/sweep_nand3.csv``).
   * - D14
     - The Liberty tables and pin capacitances come from the cells' extracted
       netlists, which the flat block netlist holds again on the same nets. With
       the cells' own capacitance counted in the wire as well, a NAND3 3X module
       is predicted at 178.6 ps against 157.5 ps, about 13% slow.
     - high
     - A net's wire capacitance is its capacitance in the extracted block less
       the driver's output and every load's input capacitance in their own
       extracted netlists (``build/extracted/CELL.spice``).
     - ``tests/test_monitor_wires.py``: the wire of ``kit_nand3_3x_y5`` against a
       line-by-line sum of the block's capacitors on it less the cells' own, the
       cells' own values above, and the middle module of ``kit_nand3_3x``
       predicted 1.13 times slower with the cells counted twice. Bench ``chains``
       in every column.

4. Step 1 results
=================

The tap and tie cells were drawn, extracted and signed off in step 1. The runs that
cover each part are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Run
   * - Layout, abutment, LVS, LEF, original
     - ``signoff run signoff/tidy_margins.toml`` in ``.ci/run``
   * - Tie leakage against the kit
     - bench ``tie_dc`` in the same run, and ``tests/test_tie_dc.py`` (DC against
       a transient average)
   * - Tie fault (output contact removed)
     - ``[[fault]]`` with ``tests/faults/tiehi_output_contact.patch``, caught by
       ``lvs``
   * - Pending list held to the configuration
     - ``tests/test_pending.py``

The whole of ``.ci/run`` took 50 s on a clean clone with ``taskset -c 0,1`` (2 cores),
against the 60 minute budget. The monitor block and the chain study, which take
most of that budget, are not built yet.

5. Routed probe
===============

A small counter was placed and routed by ORFS with the library's tap and tie cells
and the platform's default fill. The case it found is listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The kit's pSD over the PMOS band reaches 0.16 um past the side edge in
       ``sg13g2_decap_4``, ``sg13g2_buf_2``, ``sg13g2_buf_8`` and
       ``sg13g2_slgcp_1``. The n-tap of ``tm_tap_1`` started 0.185 um inside its
       edge, 0.025 um from that pSD against 0.03 um (pSD.d1). The routed check
       failed at 4 places, each a tap with ``sg13g2_decap_4`` on its right, while
       the abutment check passed with its three default kit neighbours.
     - high
     - ``tidy_margins/neighbours.py`` scans the kit's layout for what each cell
       draws near its side edges. The frame check lays every kit cell side beside
       each new cell, in either flip, and fails a spacing or overlap across the
       junction. The tap's n-tap clears the deepest pSD reach at its height plus
       pSD.d1 (0.19 um). ``library.abuts`` names the cells that reach furthest on
       some layer and the kit cells that the block places beside ours.
     - ``abutment`` of ``signoff run signoff/tidy_margins.toml`` with 19 kit
       neighbours, and ``tests/test_neighbours.py`` (a junction just past pSD.d1
       on each side, the abutment list against the scan).

6. Step 2 results
=================

The decap cells ``tm_decap_4`` and ``tm_decap_8`` were drawn, extracted and passed
every cell-level check of signoff in step 2. The runs that cover each part are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Run
   * - Layout, abutment, LVS, LEF, original, Liberty leakage
     - ``signoff run signoff/tidy_margins.toml`` in ``.ci/run``
   * - Capacitance at 1 MHz and 1 GHz and leakage per fF against the kit
     - bench ``decap_dc`` in the same run, at every corner (``logic`` and ``arcs``
       take the bench in place of a simulation, since a decap has no logic)
   * - Capacitance against Cox times the drawn gate area
     - ``tests/test_decap_dc.py``: the simulated capacitance lies between 0.6 and
       1.0 of the hand figure (0.745 for both decaps at typ_1p20V_25C)
   * - Capacitance against a second simulation
     - ``tests/test_decap_dc.py``: the charge drawn by a 50 mV supply step agrees
       with the AC figure within 2%, for the two decaps and the two kit decaps
   * - Liberty leakage against the bench
     - ``tests/test_decap_dc.py``, within 1% at typ_1p20V_25C
   * - Finger length at 1 GHz
     - ``tests/test_decap_dc.py``: at least 90% of the 1 MHz capacitance at 1 GHz
       at slow_1p08V_125C in the models' non-quasi-static mode (``rfmode=1``), and a
       2.95 um finger, which keeps 52%, fails

The sizes were chosen as follows. The PMOS fills the NWell between NW.c and the pSD
enclosure of its gate (pSD.i) under the VDD tie, which leaves 1.24 um of width, and
its gate length fills the cell between the Activ keep-outs. That leaves the NMOS
width as the only free size. A schematic sweep made while designing, which is not
kept in the project, gave an NMOS gate leakage per fF of about 6, 5 and 8 times the
PMOS figure at the typical, slow and fast corners, and put the leakage per fF of
``tm_decap_4`` at the kit's figure near an NMOS width of 0.57 um, with about 1.32
times the capacitance of ``sg13g2_decap_4``. A width of 0.48 um keeps the ratio
about 5% under 1.0 at every corner (``decap_dc``: 0.9458, 0.9475 and 0.9438). With
the leakage row binding, the capacitance stretch of 1.5 is out of reach in four
sites. Row ``decap4_capacitance_stretch`` is printed and missed (1.241).

The models are quasi-static, so the 1 GHz rows see only how the gates are driven
and not the spread of charge along a channel. In this extraction the 1 GHz
capacitance of both decaps equals the 1 MHz figure to four digits. ``tm_decap_8``
uses two fingers of 1.285 um, not one of 2.95 um, for the non-quasi-static bound
above.

7. Step 3 results
=================

The spare gates ``tm_nand3_1`` and ``tm_nor3_1`` were sized by the study of
``doc/spare_sizing.md``, drawn, characterised with NLDM tables at three corners and
signed off in step 3. The runs that cover each part are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Run
   * - Sizing sweep, legality, choice and its confirmation on the layout
     - ``make sizing``; ``tests/test_sizing.py`` (energy, chain energy, slew and
       leakage of switch-level gates against a hand calculation, limits, choice
       in both orders, garbled sweep files)
   * - Layout, abutment, LVS, LEF, original, logic, Liberty, arcs
     - ``signoff run signoff/tidy_margins.toml`` in ``.ci/run``
   * - Leakage and internal energy against the kit
     - bench ``spare_power`` in the same run, at every corner;
       ``tests/test_spare_power.py`` (the bench's definitions on switch-level
       gates against a hand calculation, and its leakage against the Liberty
       leakage of a separate characterisation run)
   * - NOR3 fault (one node between series PMOS cut)
     - ``[[fault]]`` with ``tests/faults/nor3_series_pmos_cut.patch``, caught by
       ``lvs``

The cases that the study found in the plan are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With one NMOS and one PMOS width, as the plan sweeps, the best legal NAND3
       (0.74 um by 0.56 um at 0.13 um) leaks 0.568 of ``sg13g2_nand3_1`` against
       the specification's 0.5, and the best size under 0.5 (0.90 um by 0.42 um)
       draws 1.0067 times the kit's chain energy at typ.
     - high
     - The parallel transistors of B and C get their own width. In the chains
       they are held, so they only add leakage and load. With 0.15 um the chosen
       NAND3 leaks 0.309 of the kit on the schematic.
     - ``doc/spare_sizing.md`` section 4 and row ``nand3_leakage_ratio`` of
       ``spare_power``.
   * - S2
     - No NOR3 size of the sweep that keeps the chain energy at or below the
       kit's leaks less than 0.61 of ``sg13g2_nor3_1``. The series PMOS must stay
       wide for the rising edge, and their gate leakage and subthreshold leakage
       dominate. Neither the sweep's longer lengths nor a tapered PMOS stack,
       probed on the schematic while designing (not kept in the project), brought
       it near 0.5.
     - high
     - None within one thin-oxide length. Row ``nor3_leakage_ratio`` stands in
       ``signoff/pending`` with the figure.
     - ``doc/spare_sizing.md`` section 5.
   * - S3
     - Extraction adds diffusion and wiring capacitance to Y, so the eight best
       legal NOR3 sizes on the schematic draw 1.005 to 1.030 times the kit's
       chain energy at typ once drawn and extracted.
     - medium
     - The legal sizes are drawn and extracted in order of rank until one stays
       legal, and that one is drawn as the cell.
     - ``python3 -m tidy_margins.sizing confirm``; ``doc/spare_sizing.md``
       sections 3 to 5.

Characterising both gates at the three corners took 2 min 56 s with
``taskset -c 0,1`` (59.5 s, 58.9 s and 57.1 s per corner, 6 arcs of 81 points and
their power tables each). The budget of the architecture's section 11 gives 8 min
for both gates and the seven kit cells of the chains. The kit cells hold 12 arcs, so
at the same rate the whole step is expected near 9 min, about 1 min over its row;
it is measured when the kit cells are characterised in step 5.

The whole of ``.ci/run`` on a clean clone took 9 min 41 s with ``taskset -c 0,1``
after step 3 (``make check`` 578 s, of which the unit tests took 74 s), against
the 60 minute budget. The monitor block and the chain
study are not built yet.


8. Step 4 results
=================

The monitor block was described in ``tidy_margins/monitor/chains.py``, placed and
routed by ORFS with every central cell, and passed signoff's routed check in step 4.
The runs that cover each part are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Run
   * - Chains, loads, ties and spare bank of ``block/monitor.v``
     - ``tests/test_monitor_chains.py``: every chain traced from its input port,
       a switch-level walk in which the tail follows the head and a swapped tie
       level fails, at most eight inputs per tie and no tie shared by two chains,
       the spare vector from the typical Liberty, Yosys reading the netlist
   * - Stages removed, resized or buffered by the flow (D2)
     - ``tests/test_monitor_census.py``: every master of ``6_final.odb`` against
       the netlist, the stated decap counts, no foreign master and no supply pin
       on no net; a pin disconnected in a copy of the database is found
   * - Routed block with every central cell as now drawn
     - ``routed`` of ``signoff run signoff/tidy_margins.toml``: the kit's DRC deck
       finds no violation and LVS matches 7,130 devices
   * - Antenna rules on the routed block, which signoff does not judge
     - ``tests/test_monitor_kitdrc.py``: the kit's antenna deck finds no marker
       on the block, and fires on a small gate with a large Metal1 plate
   * - Density rules on the routed block, which signoff does not judge
     - ``tests/test_monitor_kitdrc.py``: the kit's density deck, a listed miss
       (case B2)
   * - Committed netlist against the generator
     - ``[[rebuilt]]`` entry for ``block/monitor.v``

The case that the block step found in the plan is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The chain cells, spare bank and taps take 15,821 um2. In a 220 um die with
       the 20 um that the power ring needs on each side, the placer found the
       core 51.8% filled and raised the target density from 0.5 to 0.52
       (GPL-0302). A 200 um die holds the cells only at about 0.6.
     - medium
     - The die is 230 um square (core 189.6 um by 185.2 um, 46.0% filled
       before decaps), and the placement density stays at 0.5.
     - ``make block`` (the placer's log states density 0.5 without adjustment),
       and the census test.
   * - B2
     - The kit's density deck measures the unfilled block at 21.1% Activ,
       13.6% GatPoly, 16.9% Metal1, 3.2% Metal2 down to 0.4% Metal4 and 12.5%
       TopMetal1, under the global minimum of AFil.g, GFil.g, M1.j to M5.j,
       TM1.c and TM2.c. Metal fill over the whole die (``density_fill`` with
       the platform's rules) and the kit's Activ and GatPoly filler, tried on a
       copy of the block in a probe that is not kept, still leave AFil.g (33.6%), M1.j (27.2%), M2.j
       (22.5%) and M3.j (29.5%). The rows leave no room for Activ fill, and
       the rails that run into the margins block the Metal1 fill shapes.
     - medium
     - None yet. The block is not filled, and ``block:density`` stands in
       ``signoff/pending``. The 800 um window rules do not apply to a 230 um
       die.
     - ``tests/test_monitor_kitdrc.py`` (listed miss).

The whole of ``.ci/run`` on a clean clone took 18 min 40 s with ``taskset -c 0,1``
after step 4, in at most 652 MB of memory. Each step's time against its budget in
the architecture's section 11 is given in the following table, from the start
times that the Makefile prints.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Step
     - Measured
     - Budget (2 cores)
   * - Install, layouts, LEF, ``signoff extract``
     - 20 s
     - 3 min
   * - Characterisation of the two spare gates at three corners
     - 4 min 5 s
     - 8 min, with the seven kit cells of step 5
   * - Verilog and datasheets
     - 2 min 40 s
     - none (taken from the margin)
   * - Monitor block through ORFS (1,984 cells, 7,417 with taps, decaps and fill)
     - 5 min 4 s
     - 12 min
   * - Unit tests (517 and one listed miss)
     - 2 min 28 s
     - 2 min
   * - ``signoff run signoff/tidy_margins.toml``, routed check included
     - 4 min 2 s
     - 8 min
   * - ``signoff run signoff/monitor.toml`` with the chain bench
     - not built
     - 20 min
   * - Total
     - 18 min 40 s
     - 60 min

The unit tests are 28 s over their row, because the kit's antenna and density decks
run on the block and on two small antenna cases (about 60 s on one core). Within
the flow, detailed routing took 132 s and global routing 83 s. signoff's routed
check took 214 s of its run. An earlier clean run of the same step, before the kit's
decks were added to the unit tests, took 15 min 9 s in all (detailed routing 96 s)
and wrote the same routed database, to its checksum.


9. Step 5 results, first part
=============================

The routed monitor block was signed off as one cell by ``signoff/monitor.toml``, and
every chain was simulated on its extracted netlist at the three corners by bench
``chains`` in step 5. The runs that cover each part are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Run
   * - Block layout in the kit's DRC deck, LVS against a schematic whose logic
       comes from ``block/monitor.v``, extraction
     - ``drc``, ``lvs`` and ``pex`` of ``signoff run signoff/monitor.toml`` in
       ``.ci/run``
   * - Pin swap made by the flow (R1)
     - ``[[fault]]`` with ``tests/faults/nand3_pin_swap.patch``, caught by ``lvs``
   * - Schematic writer
     - ``tests/test_monitor_schematic.py``: garbled netlists and instance lists,
       the physical cells kept and a flow-added buffer left out, the routed block
   * - Split of the flat netlist by chain
     - ``tests/test_monitor_study.py``: a two-chain case holds exactly each
       chain's devices, grounds the coupling to the other chain, leaves the decap
       out, and feeds exactly the devices under test and the tie from the own
       supply; garbled netlists, a failing ngspice run
   * - Segments
     - ``tests/test_monitor_segments.py``: the plan, every device to one
       instance, each module and tie counted once, the replayed waveform within
       0.2% of VDD, and the segmented ``inv_1x`` chain against the whole chain
       at typ_1p20V_25C (delays within 0.06%, energy within 0.22%)
   * - Leakage per chain against Liberty
     - ``tests/test_monitor_figures.py``: the kit NOR3 1X chain with its input
       high leaks 0.889 of the sum of the kit's Liberty leakage of its cells in
       their states at typ_1p20V_25C (band 0.8 to 1.2)
   * - Energy per pulse against switched capacitance
     - ``tests/test_monitor_figures.py``: the ``inv_1x`` chain draws 1.50 times
       the wire and Liberty pin capacitance of its toggled nets times VDD squared
       (band 1.2 to 1.8, drain junctions and crowbar current left out of the hand
       figure)
   * - Leakage from the operating point, not the transient (D13)
     - ``tests/test_monitor_stack.py``
   * - Leakage and energy ratios against the kit
     - rows of bench ``chains`` at every corner

The figures of bench ``chains`` that the locked rows bind are given in the following
table, from the run of ``signoff run signoff/monitor.toml`` in the 2-core CI run
below. Each ratio is the tm chain over the kit chain of the same load, the greatest
over loads (and input levels for leakage), and ``signoff/pending`` holds the rows
that miss.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (limit 1.0)
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - ``nand3_leak_ratio``
     - 0.9087
     - 0.9663
     - 0.9225
   * - ``nor3_leak_ratio``
     - 1.303
     - 0.4800
     - 1.499
   * - ``nand3_energy_ratio``
     - 0.9710
     - 0.9560
     - 1.002
   * - ``nor3_energy_ratio``
     - 0.9822
     - 0.9565
     - 1.040

The cases that the chain study found in the plan are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the chain input high, ``tm_nor3_1`` draws 2,668 pA from the own supply
       of the 1X chain against 2,048 pA for ``sg13g2_nor3_1`` at typ_1p20V_25C
       (4,011 pA against 2,676 pA at fast_1p32V_m40C). The tm gate puts A next
       to Y, so with A high its conducting PMOS B and C keep VDD across their gate
       oxide, and their gate current flows from the own supply into the tie. The
       kit gate puts A at VDD, where its conducting PMOS sit near 0 V, and its
       remaining gate current enters from the chain net, on the shared supply.
       The cell-level ``spare_power`` figure, mean over eight states with the
       inputs driven by ideal sources, does not show this.
     - high
     - None in this step. A NOR3 with A at VDD must go through the sizing study
       and its chain energy bound again, and be drawn again. Row
       ``nor3_chain_leakage_ratio`` stands in ``signoff/pending``.
     - Bench ``chains``, row ``nor3_chain_leakage_ratio``.
   * - C2
     - The sizing rule of D15 holds three 6X modules to the kit chain's energy at
       typ and slow only. At fast_1p32V_m40C the 6X chains draw 1.002 (NAND3)
       and 1.040 (NOR3) times the kit's energy per pulse.
     - high
     - None yet. The sizing study must add the fast corner to the chain energy
       bound, and the gates be sized again. Rows ``nand3_chain_energy_ratio`` and
       ``nor3_chain_energy_ratio`` stand in ``signoff/pending``.
     - Bench ``chains``, energy rows at fast_1p32V_m40C.
   * - C3
     - With each edge simulated as one run of the whole chain, the typical corner
       alone took 6 min 2 s on 2 cores (11.7 core-minutes, 3.5 s per simulated
       ns). In a monitor run on 2 cores with the typical and slow corners so
       simulated, the spec check took 19 min 17 s, which left the 2-core CI near
       55 min.
     - high
     - Segments of eight modules, as in D16. The typical corner takes 3 min 20 s
       on 2 cores, and delays agree with the whole chains within 0.1%.
     - ``tests/test_monitor_segments.py`` and the CI times below.

The whole of ``.ci/run`` on a clean clone took 40 min 8 s with ``taskset -c 0,1``
after this step, at commit ``ba62b2b``. Each step's time against its budget in the
architecture's section 11 is given in the following table, from the start times
that the Makefile prints.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Step
     - Measured
     - Budget (2 cores)
   * - Install, layouts, LEF, ``signoff extract``
     - 21 s
     - 3 min
   * - Characterisation of the two spare gates at three corners
     - 3 min 52 s
     - 8 min, with the seven kit cells of the prediction
   * - Verilog and datasheets
     - 2 min 38 s
     - none (taken from the margin)
   * - Monitor block through ORFS
     - 5 min 30 s
     - 12 min
   * - Block schematic and ``signoff extract signoff/monitor.toml monitor``
     - 52 s
     - none (taken from the margin)
   * - Unit tests (704 and one listed miss)
     - 2 min 53 s
     - 2 min
   * - ``signoff run signoff/tidy_margins.toml``, routed check included
     - 4 min 9 s
     - 8 min
   * - ``signoff run signoff/monitor.toml``: ``drc`` 174 s, ``lvs`` 118 s and
       ``pex`` 119 s, partly at once, ``spec`` (bench ``chains`` at three
       corners) 814 s, the pin-swap fault 376 s
     - 19 min 53 s
     - 20 min
   * - Total
     - 40 min 8 s
     - 60 min

The pin-swap fault routes the block again in a copy, which is most of its 376 s.
The unit tests are 53 s over their row, because they run the kit's antenna and
density decks on the block (section 8) and simulate the ``inv_1x`` chain whole and
in segments and several short chain cases.


10. Step 5 results, second part
===============================

The delay of every chain and input edge was predicted from Liberty by the table
lookup of Development of a 5V Digital Cell Library (section 4.3.4.2) at the three
corners, and bench ``chains`` prints the three columns beside the simulated delay.
The kit cells of the chains were characterised on the library's axes into
``build/lib/kit_CORNER.lib`` for the library and effective columns. The runs that
cover each part are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Run
   * - Table lookup, extrapolation and timing sense
     - ``tests/test_monitor_predict.py``: one stage worked by hand, each end of
       each axis, a swapped sense, Liberty files without the cell, arc, table,
       template, pin capacitance, units or thresholds, and the miss list and the
       greatest error in both orders
   * - Wire capacitance (D14)
     - ``tests/test_monitor_wires.py``
   * - Effective capacitance
     - ``tests/test_monitor_effective.py``: the contexts of ``tm_nand3_6x``, bad
       results, and the charge into a load inverter's input against C times V of
       its gate from the model (within 1.3%)
   * - Ramp against a real edge (C5)
     - ``tests/test_monitor_waveform.py``
   * - Kit cells on the library's axes
     - ``make lib`` in ``.ci/run``; ``tests/test_characterise.py`` and
       ``tests/test_characterise_arcs.py`` hold every figure to one deck per
       cell, so that no figure depends on the number of workers
   * - Errors of the three columns and the chains that miss
     - rows ``chain_error_*`` of bench ``chains`` at every corner

The error figures are given in the following table, from ``make chains`` on the
extracted block of this step's working tree. The 5% rule binds the effective
column, and the others are reported.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (%)
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - ``effective_error_max_pct`` (limit 5)
     - 5.651
     - 5.706
     - 6.353
   * - ``effective_error_median_pct`` (stretch 2)
     - 2.354
     - 2.359
     - 2.475
   * - ``library_error_max_pct`` (stretch 5)
     - 5.663
     - 5.744
     - 6.376
   * - ``shipped_error_max_pct`` (stretch 5)
     - 11.27
     - 12.17
     - 9.802

The chains that miss the effective column are listed in the following table, and
row ``chain_error_effective`` stands in ``signoff/pending`` with them.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Corner
     - Chains over 5%
   * - typ_1p20V_25C
     - ``kit_nor3_1x`` rise (-5.65%)
   * - slow_1p08V_125C
     - ``kit_nor3_1x`` rise (-5.71%), ``kit_nand3_1x`` fall (-5.09%)
   * - fast_1p32V_m40C
     - ``kit_nor3_1x`` rise (-6.35%), ``inv_1x`` rise (-6.01%) and fall
       (-5.95%), ``kit_nand3_1x`` fall (-5.62%), ``tm_nor3_1x`` fall (+5.18%)

The cases that the prediction found in the plan are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C4
     - The effective capacitance of the plan, the charge into a pin over its whole
       swing in context, depends only on the levels before and after the edge, so
       every context gives the same value. It equals the pin capacitance of the
       project's characteriser, which measures the same charge with the output
       switching (3.095 fF for ``sg13g2_inv_1`` A in both). The effective column
       differs from the library column by at most 0.063%.
     - medium
     - None needed for D7. The library column, with the project's pin
       capacitance, already holds the Miller share that the shipped column lacks
       (the 6X chains miss the shipped column by up to 12.2% and the library
       column by at most 3.1%). A charge counted to the 50% point instead gives
       about 2.2 fF for the same pin and predicts lower still.
     - Bench ``chains``, columns library and effective.
   * - C5
     - The tables are characterised with straight input ramps. In a chain of
       ``sg13g2_inv_1`` at fast_1p32V_m40C, stage four driven by stage three's
       edge (12.8 ps from 20% to 80%) takes 16.8 ps, and the same stage driven by
       a ramp of the same slew takes 15.4 ps. The lightly loaded chains, whose
       stages are fastest, are predicted 5% to 6.4% fast in the library and
       effective columns.
     - high
     - None in this step. The characteriser must drive its inputs with a real
       edge (a kit inverter as the driver), which changes every Liberty view of
       the library. Row ``chain_error_effective`` stands in ``signoff/pending``.
     - ``tests/test_monitor_waveform.py``, and the misses above.

A probe, not kept in the project, checked linear extrapolation below the first slew
point on ``sg13g2_inv_1`` at fast_1p32V_m40C with 3.8 fF, where the converged slews
of the 1X chains lie (11 ps to 15 ps). At 10.8 ps the table gives 16.76 ps rising and
the simulation 16.63 ps, so extrapolation accounts for less than 1.5% of the misses.

The whole of ``.ci/run`` on a clean clone took 45 min 53 s with ``taskset -c 0,1``
after this step, at commit ``08decd8``. Each step's time against its budget in the
architecture's section 11 is given in the following table, from the start times that
the Makefile prints.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Step
     - Measured
     - Budget (2 cores)
   * - Install, layouts, LEF, ``signoff extract``
     - 23 s
     - 3 min
   * - Characterisation of the two spare gates and the seven kit cells at three
       corners (kit cells 104 s, 99 s and 133 s)
     - 8 min 43 s
     - 8 min
   * - Verilog and datasheets
     - 2 min 37 s
     - none (taken from the margin)
   * - Monitor block through ORFS
     - 5 min 19 s
     - 12 min
   * - Block schematic and ``signoff extract signoff/monitor.toml monitor``
     - 51 s
     - none (taken from the margin)
   * - Unit tests (793 and one listed miss)
     - 3 min 14 s
     - 2 min
   * - ``signoff run signoff/tidy_margins.toml``, routed check included
     - 4 min 6 s
     - 8 min
   * - ``signoff run signoff/monitor.toml``: ``drc`` 157 s, ``lvs`` 102 s and
       ``pex`` 102 s, partly at once, ``spec`` (bench ``chains`` with the
       prediction at three corners) 895 s, the pin-swap fault 343 s
     - 20 min 38 s
     - 20 min
   * - Total
     - 45 min 53 s
     - 60 min

The characterisation is 43 s over its row and the monitor run 38 s over its own, and
the unit tests stay 1 min 14 s over theirs. The margin of 7 min holds all three. Before
this step each cell set shared one deck per worker, and with the kit cells the worker
that held five cells ran twice as long as the one that held two. Each cell now has a
deck of its own, which cut the kit cells at typ_1p20V_25C from 4 min 28 s to 1 min 27 s
on 2 cores in a run outside CI. With the prediction, the monitor run's ``spec`` took
895 s against 814 s in the 2-core run of section 9.
