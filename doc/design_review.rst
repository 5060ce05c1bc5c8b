=====================================
tidy-margins design review record
=====================================

1. Scope
========

The plan of the library, the monitor block and the flow was reviewed against the
specification before design work began, and again after the chain study changed
it. Each row below is a failing case that was worked through the plan, with its
severity, the fix or the reason for none, and the test or run of this project that
covers it. Cases that a later step found while it was built are recorded in the
same way. A row whose part is not built yet names the delivery step that brings
its cover, and the part stands in ``signoff/pending`` until then. The delivery
order has eight steps: (1) frame, PCells, tap and tie cells, (2) decap cells,
(3) sizing study and spare gates, (4) monitor block through ORFS, (5) chain study,
(6) repairs from the chain study, (7) antenna and fill cells, (8) droop-sized filler
decaps.

2. First round
==============

The findings of the first review of the plan are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ORFS writes ``6_final.v`` without the physical-only masters (spacer,
       welltap, antenna cell), but Magic extracts their devices from
       ``6_final.gds``, so block LVS finds extra devices and the chain bench
       cannot start.
     - high
     - The block schematic takes the physical cells from ``6_final.odb`` (R1
       covers the logic instances), never from the layout.
     - lvs of ``signoff/monitor.toml`` and
       ``signoff extract signoff/monitor.toml monitor`` in CI.
   * - D2
     - Yosys ``opt_clean``, ``eliminate_dead_logic`` and ``remove_buffers`` run
       before a ``dont_touch`` set after the grid. Load inverters, spare gates
       and head buffers with open outputs are removed, and 3X and 6X chains
       become 1X.
     - high
     - ``block/monitor.v`` is handed to the flow as ``SYNTH_NETLIST_FILES``.
       ``dont_touch`` is set in ``PRE_FLOORPLAN_TCL``, cleared in
       ``PRE_PDN_TCL`` and set again after the grid.
     - Instance count test of every master in ``6_final.odb`` and of supply pins
       on no net (``tests/test_monitor_census.py``).
   * - D3
     - The characteriser wrote the committed Liberty in place, so ``rebuilt``
       compared a file with itself and a stale view could never fail.
     - medium
     - Every generator writes under ``build/`` only. ``make views`` copies the
       built views to their committed places.
     - ``[[rebuilt]]`` entries in ``signoff/tidy_margins.toml`` for LEF,
       Liberty, Verilog and datasheets.
   * - D4
     - The fill bench named fill cells drawn after the block, so the tap cell
       could not pass in step 1.
     - medium
     - The tap needs no bench for ``logic``. The tap and fill DC rows are locked
       with the fill cells.
     - ``signoff run`` passes ``logic`` for ``tm_tap_1`` with no bench. Step 7:
       ``fill_dc``.
   * - D5
     - Magic's extraction has no NWell-to-substrate junction, so an extracted
       fill cell leaks exactly 0 pA. The dantenna leakage is its soft-breakdown
       term and barely depends on area, so a ratio to the kit sits at 1.000001.
     - medium
     - The fill and tap bench adds ``ddnwpsub`` from the drawn NWell area and
       perimeter. The antenna cell is bounded by capacitance, an absolute
       leakage and its drawn diffusion area.
     - Step 7: ``fill_dc`` and ``antenna_dc`` rows, and a junction and metal
       capacitance calculation for ``tm_fill_1``.
   * - D6
     - Two chain sets of the block cost about 34 core-minutes of transient
       simulation, and the study ran twice, far past the CI budget.
     - high
     - One inverter chain set serves both, and the study runs once, inside
       signoff. Chains run in parallel with one thread each, and decaps and
       fill are left out of chain decks.
     - Step times of ``.ci/run`` on 2 cores (README, section 3.1).
   * - D7
     - Load inverters whose outputs switch draw about twice their gate-drain
       overlap, so the Liberty pin capacitance predicts a NAND3 6X chain 6% fast.
     - medium
     - The chain study reports a prediction from effective load capacitance
       beside the Liberty one, and the 5% rule binds the effective column.
     - Bench ``chains`` (library and effective columns). C4 shows that the
       project's pin capacitance already holds the overlap of a switching
       output. The effective column's context runs and their test against C
       times V of the model were replaced by receiver capacitance tables (C6).
   * - D8
     - The kit's first two load points (1 fF and 23.4 fF) enclose every monitor
       load, and bilinear interpolation there errs by up to 17%.
     - medium
     - The project's Liberty has load points at most a factor of 2 apart from
       1 fF to 32 fF and a slew axis of the same kind. Kit cells of the chains
       are characterised on the same axes for the prediction.
     - ``arcs`` on the spare gates, bench ``chains`` (shipped against library
       column) and ``tests/test_monitor_predict.py`` (one stage worked by hand,
       extrapolation past each end of each axis).
   * - D9
     - A decap gate charged through the other device's channel keeps 4.4 fF of
       17.1 fF at 1 GHz at the slow corner.
     - medium
     - Decap gates are driven from the rails or from a small separate tie pair.
       ``tm_decap_4`` and ``tm_decap_8`` contact each gate along a poly bar and
       wire it in Metal1 to its rail.
     - Rows ``decap4_capacitance_ratio_1ghz`` and ``decap8_density_ratio_1ghz``
       of bench ``decap_dc`` at every corner. The models are quasi-static, so
       ``tests/test_decap_dc.py`` also holds each finger to at least 90% of its
       1 MHz capacitance at 1 GHz at the slow corner in non-quasi-static mode.
   * - D10
     - ``signoff/monitor.toml`` extracts capacitance only, so VDD is one ideal
       node and the droop is exactly zero.
     - medium
     - The droop study takes the grid resistance from ``analyze_power_grid`` or
       an RC extraction of a copy without antenna cells.
     - Step 8: the droop bench.
   * - D11
     - The chain cells need about 16,300 um2, more than a 120 um die holds at
       any legal density.
     - medium
     - A die of about 200 um square at a density of at most 0.5 (230 um after
       B1).
     - The CI log and the instance count test.
   * - D12
     - With the load's CV2 counted, the energy stretch of 0.5 cannot be met even
       by a cell with no internal energy.
     - low
     - Energy figures are internal energy, the supply energy less leakage and
       less the load's CV2. The sizing sweep runs length from 0.13 um to
       0.25 um.
     - ``spare_power`` rows and a unit test of the energy definition.

3. Second round
===============

In the second round the plan was read again against the specification, and the
chain study was worked through concrete cases in ngspice on the kit's models, with
the findings in the following table.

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
       input from a tie-low to a tie-high net, changes both alike, so LVS
       matches and the instance count is unchanged.
     - high
     - Logic instances and their connections are written into the block
       schematic from ``block/monitor.v``. Only the physical cells, which have
       no signal pins, and antenna diodes added by the router come from the
       database.
     - ``tidy_margins/monitor/schematic.py`` writes the schematic. The
       ``[[fault]]`` with ``tests/faults/nand3_pin_swap.patch`` (A and B of
       ``tm_nand3_1x_m20_dut`` swapped before routing) is caught by ``lvs`` of
       ``signoff run signoff/monitor.toml``, and
       ``tests/test_monitor_schematic.py`` holds the schematic to
       ``block/monitor.v`` on the routed block.
   * - D13
     - Four kit NAND3 modules driven on C, the bottom of the stack, draw
       0.392 nA at DC but 37.7 nA 5 ns and 3.72 nA 50 ns after the input falls.
       A leakage read from a transient measures stack-node creep.
     - high
     - Every leakage figure is read from a DC operating point (the eight held
       copies of ``spare_power``, the eight states of the sizing sweep and the
       chain study at each input level). Energy subtracts that DC figure.
     - ``tests/test_sizing.py`` (the operating point within 2% of the supply
       current averaged 200 ns to 400 ns after the input rose), bench ``chains``
       (operating point seeded with ``.nodeset``), and
       ``tests/test_monitor_stack.py`` (four kit NAND3 modules driven on C draw
       55 times the operating point 5 ns after the edge, and driven on A the two
       agree).
   * - D14
     - The flat block netlist holds the cells' own extracted capacitance again
       on the nets whose Liberty tables and pin capacitances already include
       it. A NAND3 3X module is predicted at 178.6 ps against 157.5 ps, about
       13% slow.
     - high
     - A net's wire capacitance is its capacitance in the extracted block less
       the driver's output and every load's input capacitance in their own
       extracted netlists (``build/extracted/CELL.spice``).
     - ``tests/test_monitor_wires.py`` (the wire of ``kit_nand3_3x_y5`` against
       a line-by-line sum less the cells' own, and the middle module of
       ``kit_nand3_3x`` 1.13 times slower with the cells counted twice), and
       bench ``chains`` in every column.
   * - D15
     - The sizing rule picks a NAND3 of 0.15 um by 0.15 um at 0.13 um, which
       draws 1.37 times the kit's energy per pulse in three 6X modules because
       its slow edges cause crowbar current in the load inverters.
     - high
     - A size is legal only if a chain of three 6X modules built with it draws
       no more energy per input pulse than the same chain built with the kit's
       gate, at typ and at slow. C2 adds the fast corner and every load.
     - ``tidy_margins/sizing`` and ``tests/test_sizing.py`` (a chain ratio just
       past 1.0 is not legal, and the choice skips a better size that is not
       legal). The sweep gives that size 1.41 (``doc/sizing/sweep_nand3.csv``).
   * - D16
     - Both chain sets and the inverter chains come to about 631 ns simulated
       over three corners, about 36 core-minutes at 3.4 s per simulated ns,
       over the 20 min row of the monitor run on 2 cores.
     - high
     - Each edge's run ends 0.5 ns after the output crosses, from a seeded
       operating point. Each chain is simulated in segments of eight modules
       that overlap by one, each driven by the previous segment's waveform.
     - Step times of ``.ci/run`` on 2 cores (README, section 3.1), and
       ``tests/test_monitor_segments.py`` (segments against the whole
       ``inv_1x`` chain at typ_1p20V_25C).
   * - D17
     - Cells that the tm set shares with the kit set draw most of a chain's
       leakage, so even a device with none could not meet the stretch of 0.5.
     - low
     - The devices under test and their ties have a supply of their own in each
       chain deck, and the locked leakage ratio is read on it.
     - Rows ``nand3_chain_leakage_ratio`` and ``nor3_chain_leakage_ratio`` of
       ``signoff run signoff/monitor.toml``, and
       ``tests/test_monitor_study.py`` (the ratio is taken on the own supply).

4. Routed probe
===============

A small counter placed and routed by ORFS with the library's tap and tie cells and
the platform's default fill gave the case in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The kit's pSD reaches 0.16 um past the side edge in
       ``sg13g2_decap_4``, ``sg13g2_buf_2``, ``sg13g2_buf_8`` and
       ``sg13g2_slgcp_1``. The n-tap of ``tm_tap_1`` started 0.185 um inside
       its edge, 0.025 um from that pSD against 0.03 um (pSD.d1). The routed
       check failed at 4 places, each a tap with ``sg13g2_decap_4`` on its
       right, while the abutment check passed with its three default kit
       neighbours.
     - high
     - ``tidy_margins/neighbours.py`` scans the kit's layout for what each cell
       draws near its side edges. The frame check lays every kit cell side
       beside each new cell, in either flip, and fails a spacing or overlap
       across the junction. The tap's n-tap clears the deepest pSD reach at its
       height plus pSD.d1 (0.19 um). ``library.abuts`` names the cells that reach furthest
       on some layer and the kit cells that the block places beside ours.
     - ``abutment`` of ``signoff run signoff/tidy_margins.toml`` with 19 kit
       neighbours, and ``tests/test_neighbours.py`` (a junction just past
       pSD.d1 on each side, the abutment list against the scan).

5. Spare gate sizing
====================

The sizing study of the spare gates found the cases in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With one NMOS and one PMOS width, as the plan sweeps, the best legal
       NAND3 (0.74 um by 0.56 um at 0.13 um) leaks 0.568 of ``sg13g2_nand3_1``
       against the specification's 0.5, and the best size under 0.5 (0.90 um by
       0.42 um) draws 1.0067 times the kit's chain energy at typ.
     - high
     - The parallel transistors of B and C get their own width. They are held
       in the chains, so they only add leakage and load. With 0.15 um the
       chosen NAND3 leaks 0.309 of the kit on the schematic.
     - ``doc/spare_sizing.md`` section 4 and row ``nand3_leakage_ratio`` of
       ``spare_power``.
   * - S2
     - No NOR3 size of the sweep that keeps the chain energy at or below the
       kit's leaks less than 0.61 of ``sg13g2_nor3_1``. The series PMOS must
       stay wide for the rising edge, and their gate and subthreshold leakage
       dominate. Longer lengths and a tapered PMOS stack, probed on the
       schematic and not kept, did not bring it near 0.5.
     - high
     - None within one thin-oxide length. Row ``nor3_leakage_ratio`` stands in
       ``signoff/pending`` with the figure.
     - The attempts table of ``doc/spare_sizing.md``.
   * - S3
     - Extraction adds diffusion and wiring capacitance to Y, so the eight best
       legal NOR3 sizes on the schematic draw 1.005 to 1.030 times the kit's
       chain energy at typ once drawn and extracted.
     - medium
     - The legal sizes are drawn and extracted in order of rank until one stays
       legal, and that one is drawn as the cell.
     - ``python3 -m tidy_margins.sizing confirm`` and ``doc/spare_sizing.md``
       sections 3 to 5.
   * - S4
     - In the second round the eight legal NOR3 sizes with A in the middle pass
       the 6X chain energy at fast on the schematic (0.991 to 0.999) and read
       1.014 to 1.049 once extracted, because the sweep's gate carries no drain
       and source areas while the kit's netlist does. The first size that holds
       has A next to VDD and leaks 0.8966 of ``sg13g2_nor3_1``, against 0.7461
       for the choice on the schematic. With no size left that holds, the plan
       names nothing to draw.
     - medium
     - The search tries the legal sizes in order of choice and then the nearest
       misses, and draws the first that holds, or else the try of least greatest
       chain ratio with its misses left open.
     - ``doc/spare_sizing.md`` section 5, and ``tests/test_sizing.py``
       (order of trial and the drawn try in both orders, a search that stops
       early or goes on past a hold fails).

6. Monitor block
================

Placing and routing the monitor block through ORFS found the cases in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The chain cells, spare bank and taps take 15,821 um2. In a 220 um die
       with 20 um for the power ring on each side, the placer found the core
       51.8% filled and raised the target density from 0.5 to 0.52
       (GPL-0302). A 200 um die holds the cells only at about 0.6.
     - medium
     - The die is 230 um square (core 189.6 um by 185.2 um, 46.0% filled before
       decaps), and the placement density stays at 0.5.
     - ``make block`` (the placer's log states density 0.5 without adjustment)
       and the census test.
   * - B2
     - The kit's density deck measures the unfilled block at 21.1% Activ,
       13.6% GatPoly, 16.9% Metal1, 3.2% Metal2 down to 0.4% Metal4 and 12.5%
       TopMetal1, under the global minimum of AFil.g, GFil.g, M1.j to M5.j,
       TM1.c and TM2.c. Metal fill over the die (``density_fill`` with the
       platform's rules) and the kit's Activ and GatPoly filler, probed on a
       copy that is not kept, still leave AFil.g (33.6%), M1.j (27.2%), M2.j
       (22.5%) and M3.j (29.5%). The rows leave no room for Activ fill, and the
       rails that run into the margins block the Metal1 fill shapes.
     - medium
     - None yet. The block is not filled, and ``block:density`` stands in
       ``signoff/pending``. The 800 um window rules do not apply to a 230 um
       die.
     - ``tests/test_monitor_kitdrc.py`` (listed miss).

7. Chain study
==============

The chain study on the extracted block and its Liberty prediction found the cases
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With A next to Y, the held PMOS B and C of ``tm_nor3_1`` sit at VDD
       while A is high, and their gate current flows from the own supply into
       the tie. ``sg13g2_nor3_1`` has A at VDD. With its input high the tm
       chain leaked 1.303 (typ_1p20V_25C) and 1.499 (fast_1p32V_m40C) times the
       kit chain on its own supply (2,668 pA against 2,048 pA on the 1X chain
       at typ). The cell's ``spare_power`` mean over eight states does not show
       this.
     - high
     - The place of A in the series stack (next to Y, middle, next to the rail)
       is a variable of the sizing study, and the chain leakage at each input
       level is a bound of its legality.
     - ``tests/test_sizing.py::test_a_next_to_y_leaks_more_into_the_tie_with_a_high``
       (three NOR3 modules on one tie on the schematic at typ, input high, where
       A next to Y draws more than 1.5 times the own-supply current of A next
       to the rail), and row ``nor3_chain_leakage_ratio`` of
       ``signoff run signoff/monitor.toml``.
   * - C2
     - The first sizing round bounded the 6X chain energy at typ and slow only
       (D15). At fast_1p32V_m40C the block's 6X chains drew 1.002 (NAND3) and
       1.040 (NOR3) times the kit's energy per pulse.
     - high
     - The chain energy at 1X, 3X and 6X is bound at typ, slow and fast.
     - ``tests/test_sizing.py::test_energy_over_the_kit_at_fast_alone_is_not_legal``
       (stored case ``tests/cases/sizing/c2_nand3.csv``, the first round's
       ``tm_nand3_1`` on the schematic, reads 0.975 at typ and 0.953 at slow but
       1.015 at fast on the 6X load),
       ``::test_chain_energy_ratio_just_past_one_is_not_legal``, and the energy
       rows of ``signoff/monitor.toml``.
   * - C3
     - With each edge simulated as one run of the whole chain, the typical
       corner alone took 6 min 2 s on 2 cores (11.7 core-minutes, 3.5 s per
       simulated ns). With
       typ and slow so simulated, the monitor run's ``spec`` took 19 min 17 s
       and left the 2-core CI near 55 min.
     - high
     - Segments of eight modules, as in D16. The typical corner takes
       3 min 20 s on 2 cores, and delays agree with the whole chains within
       0.1%.
     - ``tests/test_monitor_segments.py`` and the step times of ``.ci/run`` on
       2 cores (README, section 3.1).
   * - C4
     - The plan's effective capacitance, the charge into a pin over its whole
       swing in context, depends only on the levels before and after the edge,
       so every context gives the same value. It equals the project's pin
       capacitance, which is measured with the output switching (3.095 fF for
       ``sg13g2_inv_1`` A in both), and the two columns differ by at most
       0.063%.
     - medium
     - None needed for D7. The library column already holds the Miller share
       that the shipped column lacks (the 6X chains miss the shipped column by
       up to 12.2% and the library column by at most 3.1%). A charge counted
       to the 50% point gives about 2.2 fF and predicts lower still.
     - Bench ``chains``, columns library and effective.
   * - C5
     - The tables are characterised with straight input ramps. In a chain of
       ``sg13g2_inv_1`` at fast_1p32V_m40C, stage four takes 16.8 ps when
       driven by stage three's edge (12.8 ps from 20% to 80%) and 15.4 ps when
       driven by a ramp of the same slew. The lightly loaded chains are
       predicted 5% to 6.4% fast in the library and effective columns.
     - high
     - Every arc, pin capacitance and internal energy is characterised with
       the input driven by the edge of ``sg13g2_inv_1`` driven by another, at
       each slew index, and every library carries these edges as
       ``normalized_driver_waveform`` groups named by each input pin. With the
       new fast tables stage four is predicted at 17.0 ps from its simulated
       slew and the charge that stage five draws before 50%. The chain row is
       not met by this fix alone (C6).
     - ``tests/test_monitor_waveform.py::test_real_edge_tables_predict_stage_four_at_its_simulated_load``
       (a listed miss since the 10 ps slew index, at 16.42 ps, C7),
       ``tests/test_characterise_drivers.py``, and the liberty and arcs checks
       of ``signoff run signoff/tidy_margins.toml``.
   * - C6
     - With the tables of C5 the library and effective columns predict every
       lightly and moderately loaded chain slow, up to 9.6% (typ), 9.1% (slow)
       and 10.2% (fast), worst on ``tm_nand3_1x`` rising. A net's load is the
       Liberty pin capacitance or the charge over the whole swing, and a gate
       draws much of that charge after its input has crossed 50%. Stage four of
       the C5 chain is predicted at 19.0 ps (+13%) with stage five's pin
       capacitance (3.22 fF) and at 17.0 ps with the 2.21 fF it draws before
       50%. The ramp tables' fast bias had hidden this. Stage by stage in the
       block's ``inv_6x`` chain at typ, from the simulated input slews, each
       device stage (19.3 fF of Liberty load, mostly gates) is predicted 27% to
       29% slow with an output slew 16% fast, so a chain's error is the balance
       of larger ones.
     - high
     - Every timing group carries receiver capacitance tables, C1 (charge from
       the start of the input edge to 50%, over half the swing) and C2 (50% to
       80%, over 0.3 of the swing), named by the input edge. The effective
       column loads a stage with the wire and its receivers' C1 for the delay
       and with the wire and their C2 for the slew it hands on, each read at
       the net's slew and the receiver's own output load (D26 to D30). The
       context runs of the old effective column are gone. Stage four of the C5
       chain is now predicted from the tables alone, with stage five's C1
       (2.22 fF against 3.22 fF of pin capacitance), at 16.42 ps against
       16.81 ps, 2.3% fast, the edge error of C7. The chain row is still not
       met (C7).
     - ``tests/test_monitor_waveform.py::test_real_edge_tables_predict_stage_four_at_the_next_stage_c1``
       (a listed miss against its 2% band, C7),
       ``tests/test_monitor_figures.py::test_receivers_load_a_stage_less_than_their_pin_capacitance``,
       ``tests/test_monitor_predict.py::test_effective_stage_worked_by_hand``,
       ``::test_delay_takes_c1_and_slew_takes_c2``, and bench ``chains``. The
       miss with pin capacitance stays listed
       (``::test_real_edge_tables_predict_stage_four_at_its_liberty_load``).
   * - C7
     - With the receiver capacitances of C6 the effective column predicts every
       missing chain fast: 10.86% (typ), 8.74% (slow) and 11.45% (fast) at
       most, on ``tm_nor3_6x`` falling, then ``kit_nor3_6x`` falling (up to
       9.5%), ``inv_1x`` on both edges (6.95% to 7.68%) and the 1X NAND3 and
       NOR3 falls. The median falls from about 6% to 2.8% to 3.5%. The plan
       expected the 1X chains at the 5% limit. The stage bench at
       typ_1p20V_25C holds every stage's delay within 1.5% with C1 and C2 and
       its recorded edge, so the load is right for the delay, and C2 alone
       puts the 6X device stage's slew 16% to 25% high. The table's driver
       edge at the recorded slew moves a 1X stage's delay by -2.6% to -4.0%
       and its slew by -5% to -10%, and the 6X stages' delays by +9% to +11%
       (device) and -9% to -16% (module inverter). The remaining error is the
       shape of the input edge, which a slew-indexed table cannot hold.
     - high
     - None in this step. The inverter edges of the tables are drawn into a
       linear capacitor, while a chain's edge is drawn into the Miller load of
       the next gate. Waveform propagation from current-source tables, or
       driver edges drawn into a gate load, are the next models to try. Row
       ``chain_error_effective`` stands in ``signoff/pending`` with the chains
       that miss and the stage bench's shares.
     - Bench ``chains`` at three corners, and the stage bench of ``make chains``
       (``doc/monitor.md``, section 3).

8. Third round
==============

The changes made to the plan for C1, C2 and C5 were worked through concrete cases
in ngspice on the extracted cells, with the findings in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D18
     - The sizing chain's leakage bound, three modules on one tie, passes a NOR3
       that fails the block's row. With 0.68 um series PMOS and A next to Y it
       reads 0.958 (typ) and 0.984 (fast) on three modules but 1.011 and 1.153
       in the block, extracted. On the schematic at typ it reads 0.996 against
       1.055.
     - high
     - The bound is the DC operating point of the chain's devices and ties at
       the block's counts from ``tidy_margins/monitor/chains.py`` (42 devices,
       11 ties). Ties and devices are drawn once each, with their counts as the
       ngspice multiplier.
     - ``tests/test_sizing.py::test_block_counts_reject_the_nor3_that_three_modules_pass``
       (stored cases ``tests/cases/sizing/d18_block.csv`` and
       ``d18_three.csv``),
       ``::test_multiplied_copies_leak_as_every_copy_drawn_out``,
       ``::test_block_counts_come_from_the_chain_description``.
   * - D19
     - The mean leakage over the eight input states does not change with stack
       order (39.5 pW at typ with A next to Y and with A at VDD at the same
       widths), so the old tie-break, least energy per edge, always took A next
       to Y, the order that C1 blames.
     - medium
     - Among legal points within 2% of the least mean leakage, the one with the
       least greatest chain ratio (leakage per level and energy, over loads and
       corners) is chosen.
     - ``tests/test_sizing.py::test_within_two_percent_the_least_greatest_ratio_wins_in_both_orders``,
       ``::test_just_past_two_percent_the_mean_leakage_decides``,
       ``::test_choice_is_the_least_mean_leakage_in_both_orders``.
   * - D20
     - ``sg13g2_inv_1`` gives a rising edge of only 0.781 ns at fast and
       1.877 ns at slow into 0.3 pF, the table's largest load, so the 2.5074 ns
       index has no driver edge, and a larger inverter is faster still. Its
       unloaded edge (15.5 ps at slow, 6.5 ps at fast) is the fastest any
       inverter gives.
     - low
     - The second inverter is loaded past the table's loads where needed (about
       0.98 pF rising and 1.24 pF falling for 2.5074 ns at fast). An index below
       the unloaded edge takes the unloaded edge, scaled in time.
     - ``tests/test_characterise_drivers.py::test_top_index_at_fast_takes_a_load_past_the_table``,
       ``::test_index_below_the_unloaded_edge_takes_its_shape_scaled``,
       ``::test_missing_driver_netlist_fails``.

9. Fourth round
===============

The plan of delivery step 7, the antenna diode and the fill cells, was reviewed
before the step began, with the findings in the following table. Their cover comes
with step 7, and the cells, benches and rows stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D21
     - NW.d and Act.b leave one n diode in the frame at most 0.75 um by
       1.08 um (0.81 um2), while the plan asked for the kit antenna cell's
       diffusion per um of width, which is mostly a p diode in the NWell.
     - high
     - ``tm_antenna_1`` holds the largest n diode the frame allows, at least
       the kit's n diode (0.6084 um2), declared as drawn.
     - Step 7: the antenna diffusion test and the kit's antenna deck on the
       routed block.
   * - D22
     - ORFS calls ``repair_antennas`` with no cell, and OpenROAD takes the first
       antenna cell in library order, ``sg13g2_antennanp``.
     - high
     - ``SKIP_ANTENNA_REPAIR`` and ``SKIP_ANTENNA_REPAIR_POST_DRT`` are set, and
       the block's hooks run ``repair_antennas tm_antenna_1``.
     - Step 7: the instance count test (no ``sg13g2_antennanp``).
   * - D23
     - With the decaps in ``FILL_CELLS``, OpenDP takes every 4- and 8-site slot
       for them, and no ``tm_fill_8`` or ``tm_fill_4`` is placed.
     - medium
     - ``FILL_CELLS`` holds the fill cells alone. Decaps are placed by the
       block's own step before global routing.
     - Step 7: the instance count test (at least one of each ``tm_fill_N``).
   * - D24
     - The fill's leakage at 25 C is ngspice's gmin across the added NWell
       junction, and its capacitance was unbound.
     - low
     - ``fill_dc`` sets gmin far below the junction's conductance and bounds
       the capacitance against the kit's fill.
     - Step 7: ``fill_dc`` rows at every corner, and a hand calculation of the
       junction and metal capacitance.
   * - D25
     - The users' ORFS recipe test has no CI budget row.
     - low
     - Section 11 of the plan holds a row for it (2 min).
     - Step 7: the 2-core CI run.

10. Fifth round
===============

The receiver capacitance load model of C6 was worked through concrete cases in
ngspice on the extracted cells before it was built, with the findings in the
following table. The figures in the fix column come from bench ``chains`` and the
stage bench of ``make chains`` on the block of this step (``doc/monitor.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D26
     - The 1X nets run at 15.4 ps to 18.7 ps at typ and 13.2 ps to 15.1 ps at
       fast, below the first slew index (18.6 ps), so every lookup there
       extrapolates, and the 1X chains came -5.0% to -5.6% on ideal wires.
     - high
     - Every library's slew axis starts at 10 ps, with the other points kept.
       The 10 ps edge at slow_1p08V_125C lies below the unloaded edge of
       ``sg13g2_inv_1`` (15.5 ps) and takes that edge, scaled. In the block
       the ``inv_1x`` chain still comes -6.95% to -7.68% (C7).
     - ``tests/test_monitor_figures.py::test_every_net_slew_lies_inside_the_slew_axis``
       at each corner,
       ``tests/test_characterise_arcs.py::test_library_axes_are_dense_enough``,
       ``::test_wide_gap_in_the_dense_range_is_refused``, and bench ``chains``.
   * - D27
     - C2 sets the 6X device stage's output slew 16% to 25% high, the next
       inverter errs the other way, and a list of stage delays cannot show
       whether a miss comes from the load or from the edge.
     - medium
     - A stage bench drives one module of each load at typ_1p20V_25C with its
       recorded chain edge or the table's driver edge, loaded by its real
       receivers or by C1 and C2, and ``doc/monitor.md`` gives the four
       cases. It confirms the slew of C2 (+15.5% and +24.8% on the 6X device
       stage).
     - ``tidy_margins/monitor/stages.py`` in ``make chains``,
       ``tests/test_monitor_stages.py::test_recorded_edge_and_real_receivers_repeat_the_chain``,
       ``::test_table_edge_into_a_capacitor_repeats_the_library``,
       ``tests/test_monitor_document.py::test_stage_section_holds_every_stage_and_case``.
   * - D28
     - Pin B of ``sg13g2_xor2_1`` reads C2 27% apart with A at 0 and at 1, and
       one non-unate group from the slowest state at the middle point cannot
       hold either. Its slowest state changes across the table, and 8 of its
       arcs failed signoff's re-simulation.
     - low
     - A non-unate arc gets one timing group per side state, with ``when``, its
       own sense and tables from that state. The predictor reads the XOR in
       the state the block holds: the head switches with the tail at its old
       level and the tail with the head at its new one.
     - ``tests/test_characterise_arcs.py::test_non_unate_arc_has_a_group_per_side_state``,
       ``tests/test_characterise_receivers.py::test_both_side_states_of_the_xor_read_apart``,
       ``tests/test_monitor_predict.py::test_the_xor_is_read_in_the_side_state_the_block_holds``,
       ``::test_a_when_group_that_holds_comes_before_one_without``.
   * - D29
     - An open output lies below the first load index (1 fF), where C2 of
       ``sg13g2_inv_1`` extrapolates 6.8% low.
     - low
     - The receiver tables have a template of their own whose loads start at
       0 fF.
     - ``tests/test_characterise_receivers.py::test_c2_of_nand3_pin_a_against_a_direct_run``
       at 0 fF, ``tests/test_characterise_arcs.py::test_library_axes_are_dense_enough``.
   * - D30
     - Liberty names receiver capacitance by the input edge and ``cell_rise``
       by the output edge, and C1 rising and falling lie within 2% of each
       other, so a second opinion on C1 cannot catch a swapped edge.
     - low
     - The second opinion takes C2 of ``sg13g2_nand3_1`` pin A, whose edges lie
       18% (4 fF) and 27% (0 fF) apart, within 5% of a direct ngspice
       integration (0.01% to 0.14% in the run of this step).
     - ``tests/test_characterise_receivers.py::test_c2_of_nand3_pin_a_against_a_direct_run``,
       ``tests/test_characterise_arcs.py::test_receiver_tables_take_the_input_edge``.


11. Characterisation
====================

Checking the Liberty tables against direct runs of the extracted cells found the case
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``rise_power`` of ``tm_nand3_1`` B and C at slow_1p08V_125C fell to
       -8.19 fJ. Leakage was read at a window's end while Y charged.
     - high
     - Leakage is taken from DC runs of the states before and after.
     - ``tests/test_characterise_power.py``, one listed miss.
