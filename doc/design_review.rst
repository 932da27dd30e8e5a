.. ----------------------------------------------------------------------------
.. design_review.rst  review findings of the rhbd plan and their cover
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
     - ``signoff run`` drc with both the main and the maximal deck on rhbd_inv_x1 and
       rhbd_nand2_x1, and the template proofs proof_inv_full (fingers at the full zone heights)
       and proof_inv_inner (X1 fingers at the inner zone edges) in ``signoff/template.toml``.
   * - DR-2
     - high
     - A bare ring 11.52 um wide (and a mock 8.16 um wide) fails LU.d and LU.d1, because the
       inner ring segments were reached only through the side segments, more than 6.0 um of
       Activ from a contact.
     - Cross segments 0.36 um wide without contacts, so that vertical segments stand at most
       6.72 um apart.
     - The template proof proof_ring, a bare ring 20.16 um wide with two cross segments in each
       ring, clean in both decks in ``signoff/template.toml``. The generator's own tie reach
       check refuses a layout past 6.0 um (``tests/test_latchup.py``). rhbd_dffdice_x1, 44.64 um
       wide with free columns for seven cross segments in each ring, passes drc in both decks in
       ``signoff run`` and the generator's tie reach check. rhbd_dffdicecom_x1 is open under
       ``library:cell:rhbd_dffdicecom_x1``.
   * - DR-3
     - high
     - With X1 sizes for every device, the DICE master is never written when D is driven by an
       X1 inverter. D stops near 0.3 to 0.4 V at tt and ss, and Q keeps its old value. An ideal
       ramp on D does not show it.
     - D drives only gates, D and D_N are buffered inside the cell, and the storage devices
       are weaker than the write path. Locked spec row dice_write (no missed capture).
     - The write bench (``rhbd.write``, the ``write`` bench of ``signoff/rhbd.toml``) drives D
       from rhbd_inv_x1 and counts first-edge captures. On the schematic of rhbd_dffdice_x1
       (0.42/0.42 um storage devices) it misses none at tt and ss, and on a copy with X1 storage
       devices it misses both, which ``tests/test_write_bench.py`` holds. On the netlist that
       ``signoff extract`` writes from the layout of rhbd_dffdice_x1, the bench run by
       ``signoff run`` misses none at tt and ss. rhbd_dffdicecom_x1 joins the bench once it is
       drawn (``library:bench:write``).
   * - DR-4
     - high
     - With only the inverter, NAND2, tap, tie cells and flip-flops, OpenROAD stops at
       repair_design with RSZ-0022 (no buffers found).
     - rhbd_buf_x2 moved into the central group and named as the flow's buffer and clock
       buffer.
     - rhbd_buf_x2 is drawn, characterised and signed off with the other cells, and the routed
       block rhbd_demo is synthesised, placed, buffered and routed with it as the flow's only
       buffer (``make block``, signoff's routed check). Clock tree synthesis builds the clock
       tree of the block's 32 flip-flops from rhbd_buf_x2.
   * - DR-5
     - high
     - By the plan's own numbers CI overran 60 minutes on 2 cores (characterisation from 6 to
       24 minutes, the critical-charge study about 55 minutes).
     - Budget in core-minutes with a 2-core column, one 1000 fC screen per storage node at
       every corner, full bisections at tt only, one ngspice process per search.
     - Partly. Every step of ``.ci/run`` built so far, the characterisation of both flip-flops,
       the routed block, the single-strike screen at tt and ss and the faults among them, is
       timed on 8 cores and under ``taskset -c 0,1`` in the datasheet (section 9). The
       critical-charge bisections are not built yet (``library:study:qcrit_nodes``).
   * - DR-6
     - medium
     - 14 bisection steps resolve 0.06 %, but a 10 fF capacitor struck with 6 fC at a 10 ps
       step ends at 0.604 V (0.65 % high), so a test of exactly C VDD / 2 fails by 12 steps.
     - 10 steps (0.9 %), a time step of at most 5 ps for 1 ns after the strike, and a
       capacitor test within 1 %.
     - Partly. ``tests/test_seu.py`` strikes a lone 10 fF capacitor with C VDD / 2 at the
       engine's own settings (5 ps for 1 ns after the strike) and holds the end level within
       1 % of half the supply. The bisection itself is not built yet
       (``library:study:qcrit_nodes``).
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
     - Partly. The screen of ``rhbd.seu`` strikes clk_n and clk_b with D opposite to Q and
       does not count them, and ``tests/test_seu.py`` holds both. With 1000 fC every such
       strike upsets both flip-flops at tt and ss (the study report, section 3). The clock
       nodes' critical charge is not measured yet (``library:study:qcrit_nodes``).
   * - DR-9
     - medium
     - The aoi21_swap patch with a full rebuild makes the characteriser fail (a crash, not a
       catch). With no rebuild, lvs fails instead of logic.
     - The fault entry rebuilds only the layout of rhbd_aoi21_x1.
     - The [[fault]] aoi21_swap of ``signoff/rhbd.toml`` rebuilds that layout alone and is
       caught by the logic check in ``signoff run``. Its patch moves the pins of A1 and B1
       with their gates, because pins across the gate order leave a net unrouted
       (``library:miss:crossed_pins``).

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
     - ``review_case1_neighbour_pair.sp``. In the placement of rhbd_dffdice_x1 each NMOS drain
       of node i and PMOS drain of node i-1 stand in different columns, 3.31 um apart or more,
       which its device record, the placement table of the datasheet (section 5) and the
       spacing measured on the GDS by ``rhbd.spacing`` (the study report, section 2) give. The
       critical charge of the neighbouring pairs is open under
       ``library:study:qcrit_neighbours``.
   * - RC-2
     - A slave written from one master node through a shared pair of inverters stores a
       master strike when CLK falls during it. With 1000 fC on mn1, Q is wrong 2 ns later for a
       CLK fall 100 ps and 300 ps after the strike, and right with CLK held high, so a screen
       with a still clock passes.
     - Each slave node is written through its own non-inverting buffer from the master node
       of the same number, with no shared driver. With that fix Q stays right in all three
       clock cases. The screen gains master strikes just before CLK falls.
     - ``review_case2_slave_capture.sp`` and ``review_case2_fixed_buffers.sp``. The schematic
       of rhbd_dffdice_x1 writes each slave node through its own buffer (sw1 to sw4), which
       ``tests/test_write_bench.py`` holds, and its layout keeps the four buffers as islands of
       their own, which lvs in ``signoff run`` matches against that schematic. The screen of
       ``rhbd.seu`` strikes each master node 100 ps and 300 ps before CLK falls, at tt and ss,
       and no such strike upsets either flip-flop (the study report, section 3).
   * - RC-3
     - The diffusion sharing rule forbade, in both flip-flops, the source sharing that defines
       the common-topology reference, so a generator that enforces it would draw two separated
       layouts and the study would lose its reference.
     - The rule applies to rhbd_dffdice_x1 only (``topology.sharing_rule_cells`` in
       ``rules/rhbd.toml``).
     - rhbd_dffdicecom_x1 shares supply sources on ten islands of each row, the storage
       devices of every sensitive pair among them, and passes every cell check of
       ``signoff run``. ``tests/test_flop_topologies.py`` holds the sharing of its recipe
       against the separation of rhbd_dffdice_x1.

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
In rhbd_demo it removes 58 stacks (174 vias), and it stops the flow if a supply net, a
rail or a rail's last stack is missing. The step was not put to a review of its own. Its tests
(``tests/test_strap_vias.py``) run OpenROAD on small blocks: a stack one database unit inside the
Metal2 spacing is removed and one at the spacing kept, in every row orientation, and each stop is
reached. Like MR-2, the step holds every shape to the least spacing and not to the wide-metal
spacing, which one test keeps as a listed miss (``library:miss:strap_vias_wide_metal``).
