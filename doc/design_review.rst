.. ----------------------------------------------------------------------------
.. design_review.rst  review findings of rhbd and what covers them
.. ----------------------------------------------------------------------------

====================
rhbd design review
====================

1. First review of the plan
===========================

The plan was reviewed before any design work, by three reviewers who had only the
specification and the plan. Each finding came with a failing case (a DRC run of a drawn mock,
an ngspice deck, or arithmetic on the plan's numbers), and the plan was corrected. The table
below keeps each finding with the test or run that now covers it. Where that part is not built
yet, the row of ``signoff/pending`` that holds it open is named.

.. list-table:: First review findings
   :header-rows: 1
   :widths: 6 7 35 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - An inverter drawn to the first template fails the maximal deck with pSD.i and pSD.j
       twice each, because the pSD bands stood 0.18 and 0.26 um from the NMOS gate and enclosed
       a 1.12 um PMOS by less than 0.30 um. The main deck alone is clean.
     - pSD bands at y = -0.18 to 0.39, 2.19 to 2.76 and 3.56 to 5.46 um, held in
       ``rules/rhbd.toml`` (section ``wells``).
     - ``signoff run`` drc with both the main and the maximal deck on every cell of the
       library, and the template proofs proof_inv_full (fingers at the full zone heights) and
       proof_inv_inner (X1 fingers at the inner zone edges) of ``signoff/template.toml``, built
       and run by ``make proofs`` in ``make test``. The generator refuses a finger wider than its
       device zone, which ``tests/test_layout_inputs.py`` holds
       (test_finger_at_zone_height_builds and test_finger_just_past_zone_height_fails).
   * - DR-2
     - high
     - A bare ring 11.52 um wide (and a mock 8.16 um wide) fails LU.d and LU.d1, because the
       inner ring segments were reached only through the side segments, more than 6.0 um of
       Activ from a contact.
     - Cross segments 0.36 um wide without contacts, so that vertical segments stand at most
       6.72 um apart.
     - The template proof proof_ring, a bare ring 20.16 um wide with two cross segments in each
       ring, clean in both decks in ``signoff/template.toml``. The generator's own tie reach
       check refuses a layout past 6.0 um, and ``tests/test_latchup.py`` holds it
       (test_strip_just_past_fails, test_bare_ring_just_inside_builds and
       test_bare_ring_just_past_is_refused) together with the cross segments it places
       (test_template_ring_gets_cross_segments and test_ring_just_past_cross_spacing_gets_one).
       Both flip-flops pass drc in both decks in ``signoff run`` and the generator's tie
       reach check: rhbd_dffdice_x1, 44.64 um wide with free columns for seven cross segments
       in each ring, and rhbd_dffdicecom_x1, 38.88 um wide.
   * - DR-3
     - high
     - With X1 sizes for every device, the DICE master is never written when D is driven by an
       X1 inverter. D stops near 0.3 to 0.4 V at tt and ss, and Q keeps its old value. An ideal
       ramp on D does not show it.
     - D drives only gates, D and D_N are buffered inside the cell, and the storage devices
       are weaker than the write path. Locked spec row dice_write (no missed capture).
     - The write bench (``rhbd.write``, the ``write`` bench of ``signoff/rhbd.toml``) drives D
       of both flip-flops from the extracted rhbd_inv_x1 and counts the captures missed on the
       first rising CLK edge, for both data values. In ``signoff run`` it misses none on
       rhbd_dffdice_x1 or rhbd_dffdicecom_x1 at tt and ss (the datasheet, Section 6).
       ``tests/test_write_bench.py`` runs the bench at tt on the schematic of rhbd_dffdice_x1,
       which misses no capture, and on a copy with X1 storage devices, which misses captures
       (test_schematic_takes_every_first_edge and test_x1_storage_devices_miss_captures). It
       also holds D and CLK to gates and the master's write from the buffered D
       (test_d_and_clk_drive_only_gates and test_master_is_written_from_buffered_d).
   * - DR-4
     - high
     - With only the inverter, NAND2, tap, tie cells and flip-flops, OpenROAD stops at
       repair_design with RSZ-0022 (no buffers found).
     - rhbd_buf_x2 moved into the central group and named as the flow's buffer and clock
       buffer.
     - rhbd_buf_x2 is drawn, characterised and signed off with the other cells, and the routed
       block rhbd_demo is synthesised, placed, buffered and routed with it as the flow's only
       buffer (``make block``, signoff's routed check). Clock tree synthesis builds the clock
       tree of the block's 32 flip-flops from five rhbd_buf_x2 (the datasheet, Section 8).
   * - DR-5
     - high
     - By the plan's own numbers CI overran 60 minutes on 2 cores (characterisation from 6 to
       24 minutes, the critical-charge study about 55 minutes).
     - Budget in core-minutes with a 2-core column, one 1000 fC screen per storage node at
       every corner, full bisections at tt only, one ngspice process per search.
     - Every step of ``.ci/run`` is timed on 8 cores and under ``taskset -c 0,1`` in the
       datasheet, Section 9, including the characterisation of both flip-flops, the routed
       block, the single-strike screen at tt and ss, the two faults and the study check. The
       run ends within 60 minutes on two cores. Each critical-charge search runs in one ngspice
       process (``rhbd.qcrit``). The full bisections take about an hour of CPU for both corners,
       so they run outside CI (``make study``), and CI runs the gate searches again, one sweep
       of each kind and the digest guard of the study report, Section 4.
   * - DR-6
     - medium
     - 14 bisection steps resolve 0.06 %, but a 10 fF capacitor struck with 6 fC at a 10 ps
       step ends at 0.604 V (0.65 % high), so a test of exactly C VDD / 2 fails by 12 steps.
     - 10 steps (0.9 %), a time step of at most 5 ps for 1 ns after the strike, and a
       capacitor test within 1 %.
     - ``tests/test_seu.py`` strikes a lone 10 fF capacitor at the engine's own
       settings (5 ps for 1 ns after the strike). With C VDD / 2 it ends within 1 % of half the
       supply, and with 2 % less or more charge on either side of it
       (test_lone_capacitor_crosses_half_the_supply_at_c_vdd_over_two). The bisection of
       ``rhbd.qcrit`` takes 10 steps between 0.1 fC and 1000 fC, whose last bracket is 0.9 %
       wide (``tests/test_qcrit.py``,
       test_bisection_lands_within_its_resolution_above_the_threshold), and it finds the lone
       capacitor's charge within 1 % of C VDD / 2 at the study's settings
       (test_search_on_a_lone_capacitor_finds_c_vdd_over_two).
   * - DR-7
     - medium
     - rhbd_fill_x1 fails Act.b twice (a 0.12 um hole inside each ring) and rhbd_fill_x2 fails
       pSD.b (a 0.24 um pSD gap). Every cell narrower than 1.03 um fails pSD.b.
     - Cells narrower than 1.08 um draw each ring as one solid Activ block under one pSD block.
     - rhbd_tap, rhbd_fill_x1 and rhbd_fill_x2 are drawn this way and pass drc and abutment
       (every pair and flip) in ``signoff run``, and all three fill cells fill the rows of the
       routed block rhbd_demo, whose DRC is clean.
   * - DR-8
     - medium
     - A 90 fC strike on the shared clock inverter upsets the DICE flip-flop when D differs
       from Q and CLK is high. With D equal to Q even 1000 fC shows nothing.
     - The single-node limit applies to storage nodes only. Clock nodes are struck with D
       opposite to the stored value and reported as numbers.
     - The screen of ``rhbd.seu`` strikes clk_n and clk_b with D opposite to Q, in the
       sense that their level calls for, and does not count them. ``tests/test_seu.py`` holds
       this (test_screen_strikes_every_storage_node_in_all_four_conditions,
       test_clock_nodes_are_struck_against_their_level and
       test_upsets_count_each_storage_node_once_and_leave_clock_nodes_out), and a recipe that
       names a clock node of unknown level is refused
       (test_recipe_with_an_unknown_clock_node_fails). With 1000 fC every such strike upsets
       both flip-flops at tt and ss (the study report, Section 3). ``rhbd.qcrit`` strikes the
       clock nodes the same way and reports their critical charge as numbers, from 71.7 fC at
       tt and 53.3 fC at ss on rhbd_dffdice_x1 (the study report, Section 4;
       ``tests/test_qcrit.py``,
       test_clock_nodes_are_struck_with_d_opposite_and_against_their_level).
   * - DR-9
     - medium
     - The aoi21_swap patch with a full rebuild makes the characteriser fail (a crash, not a
       catch). With no rebuild, lvs fails instead of logic.
     - The fault entry rebuilds only the layout of rhbd_aoi21_x1.
     - The [[fault]] aoi21_swap of ``signoff/rhbd.toml`` rebuilds that layout alone and is
       caught by the logic check in ``signoff run``. Its patch moves the pins of A1 and B1
       with their gates, because pins across the gate order leave a net unrouted. That case
       is a listed miss of ``tests/test_layout_inputs.py``
       (test_series_stack_with_crossed_pins_routes) under ``library:miss:crossed_pins``.

2. Second review of the plan
============================

A second review of the plan and the specification raised three cases by reading alone. The two
circuit cases were run as plain schematic decks at tt (1.20 V, 25 C) with the kit's models,
storage devices of 0.42/0.42 um and X1 write paths. The decks are in ``tests/cases`` and run in
CI by ``tests/test_review_cases.py``, which holds each result below. The figures come from
``bash tests/cases/run_review_cases.sh`` on commit 59f95a5. All three cases held for the plan.

.. list-table:: Second review cases
   :header-rows: 1
   :widths: 6 32 32 30

   * - ID
     - Case and result
     - Fix
     - Covered by
   * - RC-1
     - Neighbouring DICE nodes are sensitive pairs too. With the master holding 1, 0, 1, 0, a
       strike that pulls mn1 down and mn4 up together upsets the latch to 0, 1, 0, 1 from about
       8.5 fC on each node (bisection between 8.43 and 8.49 fC), while mn1 alone with 1000 fC
       does not. By symmetry each of the four neighbouring pairs of a latch is sensitive in one
       stored value.
     - The four neighbouring pairs of each latch join the study. They are struck together,
       the node at 1 downwards and the node at 0 upwards, and their NMOS to PMOS drain spacing
       is reported. The same-type pair spacing rule stays as it is.
     - ``review_case1_neighbour_pair.sp`` (test_neighbour_pair_upsets_where_one_node_does_not).
       Both flip-flops keep the NMOS drain of node i and the PMOS drain of node i-1 in
       different columns, as their device records, the placement tables of the datasheet
       (Section 5) and the spacing that ``rhbd.spacing`` measures on the GDS show. The
       measured spacing is 3.31 um to 7.37 um in rhbd_dffdice_x1 and 2.96 um to 8.72 um in
       rhbd_dffdicecom_x1 (the study report, Section 2). ``tests/test_spacing.py`` holds the
       measurement (test_neighbours_take_the_nmos_drain_of_node_i_and_the_pmos_drain_of_node_before)
       and ``tests/test_pairs.py`` the device record
       (test_neighbours_are_measured_nmos_of_a_node_to_pmos_of_the_one_before and
       test_neighbour_in_the_same_column_is_flagged). The critical charge of every neighbouring
       pair, struck in opposite senses, is in the study report, Section 4. On the extracted
       rhbd_dffdice_x1 it is 12.6 fC at tt and 10.4 fC at ss at the least
       (test_dice_searches_cover_nodes_pairs_and_neighbours_in_four_conditions).
   * - RC-2
     - A slave written from one master node through a shared pair of inverters stores a
       master strike when CLK falls during it. With 1000 fC on mn1, Q is wrong 2 ns later for a
       CLK fall 100 ps and 300 ps after the strike, and right with CLK held high, so a screen
       with a still clock passes.
     - Each slave node is written through its own non-inverting buffer from the master node
       of the same number, with no shared driver. With that fix Q stays right in all three
       clock cases. The screen gains master strikes just before CLK falls.
     - ``review_case2_slave_capture.sp`` and ``review_case2_fixed_buffers.sp``
       (test_shared_slave_driver_captures_a_master_strike and
       test_own_buffer_per_slave_node_holds). The schematic of both flip-flops writes each
       slave node through its own buffer (sw1 to sw4), which ``tests/test_write_bench.py``
       (test_each_slave_node_has_its_own_buffer) and ``tests/test_flop_topologies.py``
       (test_schematics_are_equal_apart_from_the_name) hold, and lvs in ``signoff run``
       matches each layout against that schematic. The screen of ``rhbd.seu`` strikes each
       master node 100 ps and 300 ps before CLK falls, at tt and ss
       (test_screen_strikes_every_storage_node_in_all_four_conditions in
       ``tests/test_seu.py``), and no such strike upsets either flip-flop (the study report,
       Section 3).
   * - RC-3
     - The diffusion sharing rule forbade, in both flip-flops, the source sharing that defines
       the common-topology reference, so a generator that enforces it would draw two separated
       layouts and the study would lose its reference.
     - The rule applies to rhbd_dffdice_x1 only (``topology.sharing_rule_cells`` in
       ``rules/rhbd.toml``).
     - rhbd_dffdicecom_x1 shares supply sources on ten islands of each row, the storage
       devices of every sensitive pair among them, and passes every cell check of
       ``signoff run``. ``tests/test_flop_topologies.py`` holds the sharing of its recipe
       against the separation of rhbd_dffdice_x1
       (test_common_cell_shares_diffusion_and_the_separation_cell_does_not), and
       ``tests/test_placement_table.py`` holds the pair spacing rule to the separation cell
       alone (test_only_the_separation_cell_is_held_to_the_pair_rule).

3. Flip-flop Metal2 and the block's rail vias
=============================================

With registers of rhbd_dffdice_x1 in rhbd_demo, the first routed block failed signoff's routed
check with 55 M2.b errors and an LVS short to VDD. The power grid places a Via1 stack wherever a
Metal4 strap crosses a rail. The grid is built before placement and takes no account of the
Metal2 inside the cells, and the Metal2 pad of each stack reaches 0.145 um from the rail's centre
line, while the flip-flop's Metal2 came within 0.14 um of its VDD edge. Two fixes were weighed: a
template rule keeping cell Metal2 at least 0.36 um from each row edge (0.5 V1.a + M2.c1 + M2.b),
and a flow step that removes every grid via stack near a cell's Metal2 or Metal3 once placement
is final.

The template rule was put to a review by a reviewer who had only the specification, the plan and
the rule. Its findings are below, each from its own OpenROAD and DRC runs on drawn mocks.

.. list-table:: Review of the Metal2 rail rule
   :header-rows: 1
   :widths: 6 7 45 42

   * - ID
     - Severity
     - Failing case
     - Proposed fix
   * - MR-1
     - high
     - With a Metal4 strap narrower than 1.12 um, pdngen places two rows of Via1 on a 0.72 um
       rail, whose Metal2 reaches 0.350 um from the rail's centre line. Cell Metal2 at 0.36 um
       then fails M2.b twice in the main deck (straps of 0.48 and 0.80 um); 0.56 um is clean.
       With straps of 1.12 um or more the pad reaches 0.145 um and 0.36 um is clean.
     - ``-max_rows 1`` on the Metal1 to Metal4 connection, a stated strap width of at least
       1.2 um, and a block check of the grid's pad reach.
   * - MR-2
     - low
     - A cell Metal2 shape 0.40 um wide and 2.0 um long at 0.36 um from the edge fails M2.e
       twice, because wide Metal2 needs 0.24 um. No rhbd cell draws Metal2 that wide.
     - Hold wide Metal2 0.385 um from the edge, or keep it 1 um away.
   * - MR-3
     - note
     - Straps of 0.48 and 0.80 um with single via rows break M2.d and M3.d in the maximal deck
       on the grid's own pads. A 2.2 um strap is clean.
     - Keep the straps wide.

The rule was then tried on rhbd_dffdice_x1. With it, the generator left net sn1 unrouted after
40 rounds (670 s of CPU), where it routed without the rule. By the reviewer's arithmetic the
rule leaves 13 horizontal Metal2 tracks of 0.41 um pitch instead of 14. The rule was therefore
not taken, and the flow step was (``flow/platform/strap_vias.tcl``,
run by the flow just before detailed routing, after every placement and repair step). It reads
each via's own geometry, so MR-1 does not apply to it, and the block's straps are 1.44 um wide.
In rhbd_demo it removes 60 stacks of 180 vias (the datasheet, Section 8), and it stops the flow
if a supply net, a rail or a rail's last stack is missing. The step was not put to a review of its
own. Its tests (``tests/test_strap_vias.py``) run OpenROAD on small blocks. A stack one database
unit inside the Metal2 spacing is removed and one at the spacing kept
(test_stack_one_unit_inside_spacing_is_removed), in every row orientation
(test_flipped_cell_metal_is_found), and each stop is reached (test_missing_supply_net_stops,
test_net_without_rail_stops, test_rail_left_without_stack_stops and test_turned_cell_stops).
Like MR-2, the step holds every shape to the least spacing and not to the wide-metal spacing,
which test_stack_beside_wide_cell_metal keeps as a listed miss
(``library:miss:strap_vias_wide_metal``).

4. Findings on the built library
================================

Six further findings were raised once both flip-flops were in the library. Each was measured
on the built library (its extracted cells, its own CI run or a design routed on its platform),
not by reading, and came with a failing case. They are listed below with their fix and what
covers it.

.. list-table:: Findings on the built library
   :header-rows: 1
   :widths: 6 7 35 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR-1
     - high
     - A copy of the project with its build folder, as signoff makes for each fault, imported
       rhbd from the original clone through an editable install. The copy ran unpatched code
       and wrote into the original's build folder.
     - The package is not installed. Every command runs ``python -m`` from the root of the
       tree it is started in, and ``build/venv`` holds only the dependencies.
       ``python -m rhbd.environment``, run by ``make venv`` ahead of every build target, stops
       when the venv would import rhbd from another tree, holds an installed rhbd package, or
       lacks klayout.db or numpy.
     - ``tests/test_copy.py`` copies a small tree with the original's ``build/venv``. The copy
       imports rhbd from itself and builds rhbd_inv_x1 into its own build folder while the
       original's is left unchanged (test_copy_imports_and_builds_into_itself). A copy whose
       venv lacks its Python, lacks klayout or holds an installed rhbd stops with a message and
       builds nothing (test_missing_python_fails_clearly,
       test_venv_without_klayout_fails_clearly and test_installed_rhbd_in_venv_fails_clearly).
       The two faults of ``signoff run`` rebuild their layouts in such copies.
   * - LR-2
     - high
     - At ss with D at 0 and CLK high, 1000 fC on mn2 or mn3 of an extracted flip-flop leaves
       sn2 or Q wrong 1.5 ns after the strike, while every node is right again by 6 ns. A
       fixed read 2 ns after the strike counts a slow recovery as an upset, and the Q transient
       can be captured downstream.
     - The screen reads each run once every storage node has settled within 10 % of a rail, a
       run that has not settled by its end fails, and the width of the Q transient is reported
       for every strike.
     - ``judge`` of ``rhbd.seu``, which ``tests/test_seu.py`` holds
       (test_run_is_read_once_its_nodes_have_settled and test_run_that_does_not_settle_fails).
       The ``seu`` bench of ``signoff/rhbd.toml`` prints the widest Q transient at tt and ss,
       and the study report, Section 3, lists the Q transient of every strike and the longest
       settling time of each flip-flop and corner.
   * - LR-3
     - medium
     - The characterisation of one DICE flip-flop took 2114 s of CPU, 63 % of a 2-core CI run
       of 39 minutes, so neither the second flip-flop nor the study fitted.
     - Characterisation at a third of the CPU with the same tables. The study runs in CI only
       as far as the budget allows, and a part run outside CI is guarded by the digests of the
       netlists it used.
     - The datasheet, Section 9, gives the CPU of the flip-flop's characterisation at tt and
       ss, 509 s on 4 cores against 2114 s before, with no delay moved by more than 0.02 % and
       no transition by more than 0.15 %. ``tests/test_sequential.py`` holds the held state and
       the guessed searches (test_table_points_start_from_the_held_state and
       test_search_finds_the_crossing_within_one_resolution). The critical-charge searches run
       outside CI (``make study``), and their tables carry the sha256 digest of every netlist
       they were made from. ``make study-check`` fails when a digest differs from the netlist
       just extracted (``tests/test_qcrit.py``, test_table_of_a_changed_netlist_fails), runs
       the gate searches again and compares them to the digit
       (test_search_run_again_that_differs_fails), and sweeps one value of each kind
       (test_gate_value_holds_in_a_sweep_and_half_of_it_fails). The whole run ends within 60
       minutes on two cores (the datasheet, Section 9).
   * - LR-4
     - high
     - A copy whose strike sources carry half the charge asked for passed the injected-charge
       test. It compared coulombs with pytest.approx, whose absolute tolerance of 1e-12 accepts
       anything within 1 pC, so neither 1000 fC nor 6 fC could fail. Only the lone capacitor
       test failed that copy.
     - The injected charge is compared in fC with no absolute tolerance. A source of 2 % less
       charge and one of half the charge must fail the same comparison.
     - ``tests/test_seu.py``, test_injected_charge_is_the_integral_of_the_source and the cases
       beside it.
   * - LR-5
     - high
     - A design from outside the project, routed on the rhbd platform with no change, came out
       with one of its 35 synthesised flip-flops as rhbd_dffdicecom_x1. The flow's floorplan
       step sizes cells up (repair_timing) before it applies DONT_USE_CELLS, and the two
       flip-flops have the same function and pins. Every check passed while a flip-flop below
       the pair spacing rule sat in the design.
     - The reference is dont_use in its own Liberty, so no tool picks it and instances named
       in the Verilog stay. The routed block's own check holds every flip-flop that the
       block's Verilog does not name to a separation-topology cell.
     - ``rhbd.liberty`` writes dont_use on rhbd_dffdicecom_x1 at every corner from its recipe
       (``tests/test_liberty.py``). The routed block's check is ``python -m rhbd.blockcheck``,
       the target ``block-check`` that ``make test`` runs (``tests/test_blockcheck.py``). The
       block built from the tree of commit 9181477 holds 16 rhbd_dffdice_x1, none named, and
       16 rhbd_dffdicecom_x1, all named (the datasheet, Section 8).
   * - LR-6
     - high
     - With CLK low, a master-node strike followed soon by the rising edge upsets both extracted
       DICE flip-flops through d_b or d_n. At -40 C, ss setup exceeds the ss Liberty.
     - Documents state the held clock and corners.
     - ``library:miss:data_net_strike``

5. Review of the flip-flop variants
===================================

The plan's parts for the next release were reviewed with the built library beside them, on
schematic decks of rhbd_dffdice_x1 with the reset and set schemes at tt and ss and on a scratch
copy of the routed block. The three findings on the variants that the reset flip-flop answers
are listed below with what covers each. rhbd_dffdicer_x1 has a routed layout but is not in the
library list yet, so the parts that need the built cell are held open under
``library:cell:dff_variants``.

.. list-table:: Findings on the flip-flop variants
   :header-rows: 1
   :widths: 6 7 35 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - VR-1
     - high
     - A set flip-flop whose first data buffer is a NOR2 (PMOS 1.12/0.13 um) leaves d_n at
       0.31 V (tt) and 0.34 V (ss) with D falling and CLK low, because two series PMOS lose to
       the 0.42/0.42 um storage NMOS of mn2 and mn4 through the open write gates.
     - The data gating's series stack fights a storage PMOS, never a storage NMOS. For reset
       the first data buffer is a NAND2 of D and the buffered RESET_B.
     - The schematic of rhbd_dffdicer_x1 gates d_n with a NAND2 whose series NMOS (0.74 um
       each) writes the 0 against the storage PMOS. The write bench takes every first edge on
       that schematic at tt and ss, with D driven by the extracted rhbd_inv_x1, and a write of
       1 right after release (``tests/test_write_bench.py``,
       test_reset_schematic_takes_every_first_edge and
       test_reset_schematic_takes_every_first_edge_at_ss). The set variant is not drawn.
   * - VR-2
     - high
     - The rule table named only rhbd_dffdice_x1 in its separation and sharing lists and only
       the two present flip-flops in flipflop_cells, so a variant would get no Metal2, no
       spacing figure and no rule keeping its reset pulls apart.
     - The variants join all three lists, the spacing figure is the least over every
       separation-topology flip-flop, the benches name the variants, and a planted fault puts
       two pull devices of one pair side by side.
     - rhbd_dffdicer_x1 stands in flipflop_cells, sharing_rule_cells and separation_cells of
       ``rules/rhbd.toml``. ``rhbd.spacing`` prints the least pair over the separation cells
       it is given and counts a pull device's drain as a drain of its node
       (``tests/test_spacing.py``, test_least_over_the_separation_cells_is_picked_in_either_order
       and test_drawn_pull_drain_sets_the_pair_spacing). The write bench and the screen take a
       flip-flop with RESET_B. The planted fault and the benches' run on the cell wait for its
       layout (``library:cell:dff_variants``).
   * - VR-5
     - medium
     - 100 fC on one inverted RESET_B net that reaches both halves of every pair clears a stored
       1 with CLK high and low.
     - PMOS pull-ups gated by RESET_B itself, the NMOS pulls of mn1 and sn1 on one inverter and
       those of mn3 and sn3 on another, and the data gating on a buffer of its own. The screen
       strikes these nets and counts them.
     - The schematic of rhbd_dffdicer_x1 has that split, and no net of RESET_B reaches both
       nodes of a pair (``tests/test_reset_schematic.py``,
       test_no_reset_net_reaches_both_nodes_of_a_pair, which also finds a planted shared net).
       Each pull overrides its node's storage device at tt and ss
       (test_every_pull_overrides_its_storage_device). The screen strikes rst_a, rst_b, rb_n and
       rb_d in four conditions and counts them (``tests/test_seu.py``,
       test_one_strike_on_each_reset_net_holds_a_stored_one, and
       test_reset_net_reaching_both_nodes_of_a_pair_is_counted on a patched copy with the mn3
       and sn3 pulls on rst_a).

6. Review of the reset flip-flop's pull inverters
=================================================

The reset flip-flop did not route in the row template (the datasheet, Section 5), so a change
was put to review: four inverters of RESET_B, each beside and driving one NMOS pull, in place
of the plan's two inverters that each reach one master and one slave node across the cell. The
reviewer had the plan, the specification's limits and both schematics, and ran schematic decks
at tt and ss (1248 single strikes of 1000 fC, 48 reset and release runs, skew and slow-release
sweeps). The change was not taken, because placement C of the datasheet, which uses it, did not
route either. The findings are listed below.

.. list-table:: Findings on the reset flip-flop's pull inverters
   :header-rows: 1
   :widths: 6 7 35 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RR-1
     - high
     - A strike on the PMOS drain of a reset inverter raises its net, and the NMOS pull then
       drags its storage node down, so that drain acts as a pull-down drain of mn1, mn3, sn1 or
       sn3 in the PMOS row. Beside the pull-up of the neighbouring node (XP_rst_b next to
       XP_rst_mn2, 0.45 um apart in placement C), a strike shared by both drains upsets the
       held master from 43 fC each at tt and 26 fC at ss. The two-inverter circuit has the same
       hazard (rst_b with mn2 from 45 fC at tt).
     - Count a reset inverter's PMOS drain as a pull-down drain of its node in the pair rule and
       the neighbouring-pair report, and place it away from the pull-up drains of its node's
       neighbours, or drop the NMOS pulls.
     - Open. In the placement of rhbd_dffdicer_x1 (its recipe at commit 86b877a) the PMOS drain
       of XP_rst_b stands 2.90 um from the PMOS drains of sn2, the PMOS drain of XP_rst_a
       12.65 um from those of mn4, and the other two distances are over 27 um. 2.90 um is above
       the 2.5 um pair rule, but ``rhbd.spacing`` counts only drains on storage nodes, so no
       check holds it.
   * - RR-2
     - medium
     - Four inverters load RESET_B with 24.9 fF at tt against 17.6 fF for two, and add two nets
       to the router.
     - State the pin load, or reset through the PMOS pull-ups alone (below).
     - The change was not taken.
   * - RR-3
     - medium
     - rb_n and rb_d reach all four master nodes through d_n, d_b and the open write gates while
       CLK is low. One 1000 fC strike on rb_d between 700 ps and 100 ps before the capturing edge
       (tt, D at 1 over a stored 0) makes the flip-flop capture 0, and on rb_n between 600 ps and
       350 ps. The same holds for both circuits.
     - Treat rb_n and rb_d as data-path nets and report their capture window.
     - The screen strikes rb_d 100 ps and 300 ps before the rising edge with D opposite to Q,
       reports each run and does not count it (``tests/test_seu.py``,
       test_data_gating_strike_before_the_edge_is_reported_and_not_counted). rb_n is not
       struck before the edge.
   * - RR-4
     - low
     - The proposal's schematic comment and recipe kept the two-inverter wording and dropped
       the recipe's notes, and the plan's set and scan variants mirror the reset scheme, whose
       set inverters would carry RR-1 in mirror form.
     - Change the reset, set and scan text of the plan together.
     - The change was not taken.
   * - RR-5
     - high
     - Outside the change, in rhbd_dffdice_x1 as well: a strike on d_n or d_b while CLK is high
       drives the net past a rail, opens the write gates that CLK holds shut and upsets the held
       master, from 190 fC on d_n and 133 fC on d_b at tt. d_n feeds mn2 and mn4, and d_b feeds
       mn1 and mn3. 1000 fC on d_b upsets the extracted rhbd_dffdice_x1 in both stored values.
     - One data buffer for each master write gate, as the slave has one buffer for each node.
     - Listed miss ``library:miss:data_net_strike`` (``tests/test_seu.py``,
       test_strike_on_the_master_data_net_with_clk_high_holds, xfail). The screen strikes no
       data net.

The reviewer also ran a reset through the PMOS pull-ups alone, without the NMOS pulls and their
inverters. Forcing mn2 and mn4 (and sn2 and sn4) forces both nodes of a pair, which flips each
latch. On the schematic at tt and ss it reset and released correctly in every case, and no
single 1000 fC strike of 480 upset it. It has 68 devices instead of 76 and no reset net across
the cell, and it loads RESET_B with 10.1 fF. Its least RESET_B pulse is about three times
longer (148 ps against 56 ps at tt, CLK high) and RESET_B to Q is 40 ps to 50 ps slower. It is
a change of the plan's circuit. Placement D of the datasheet (Section 5) tried its layout, which
did not route either: 16 of 29 nets still overlapped after the router's 40 rounds.

7. Third cell group
===================

The two findings of the shared review on the third cell group are listed below with what covers
each in the library as built.

.. list-table:: Findings on the third cell group
   :header-rows: 1
   :widths: 6 7 35 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - VR-3
     - high
     - The netlist reader refused every model but sg13_lv_nmos and sg13_lv_pmos, so no diode
       cell could be generated, and the LEF writer wrote no ANTENNADIFFAREA, so an inserted diode
       would repair nothing and every output was judged at the no-diffusion ratio.
     - Admit the diode models for the antenna cell alone, draw them with the kit's diode
       recognition layer, write ANTENNADIFFAREA on the diode pin and every output, give the cell
       signoff's no-logic reason, and show the repair on a routed block with a long net.
     - rhbd_antenna holds a dantenna and a dpantenna under the recognition layer, and the reader
       refuses the diodes in any other cell (``tests/test_antenna_cell.py``). ``rhbd/lef.py``
       writes ANTENNADIFFAREA from the drain Activ of each output net, held against a hand
       calculation in the same tests. The clamp bench stands in for logic and arcs. ``make
       antenna-check`` runs check_antennas on the routed block in ``make test``
       (``tests/test_antennacheck.py`` parses a passing, a failing and a garbled log). The
       repair inserted one rhbd_antenna on the clock net of a stretched floorplan of
       rhbd_demo (``tests/cases/antenna_stretch``), where the net reached a ratio of 292.8
       against 200 without it.
   * - VR-4
     - medium
     - The kit's mux2 needs four series-stack adjacencies that form a cycle, which one row of
       gate columns cannot keep, so one stack crosses the gate order and the router leaves it
       unrouted. xor2 and xnor2 were not proved.
     - Either the three cells use Metal2 under the flip-flops' OBS and pin rules, or their
       topologies keep one gate order in both rows.
     - None of the three routed in Metal1 alone (128 placements of rhbd_xor2_x1, 64 of
       rhbd_xnor2_x1, the kit's and a series-pair topology of rhbd_mux2_x1). They keep the kit's
       topologies and are listed under ``metal.two_layer_cells`` of the rule table, which
       allows Metal1 and Metal2 under the flip-flops' rules (``tests/test_route_layers.py``
       holds pins on Metal1 only, Metal2 and Via1 as OBS and the pin tracks free). The listed
       miss ``library:miss:crossed_pins`` stays.
