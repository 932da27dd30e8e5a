.. ----------------------------------------------------------------------------
.. datasheet.rst  rhbd library datasheet
.. ----------------------------------------------------------------------------

==================
rhbd datasheet
==================

1. Design
=========

rhbd is a radiation-hardened standard-cell library for IHP SG13G2. Each cell is one row of the
RhbdSite template, 5.88 um high and a whole number of 0.48 um sites wide. The NMOS devices
stand inside a p+ guard ring tied to VSS and the PMOS devices inside an n+ guard ring tied to
VDD. Every gate is a straight GatPoly stripe that ends on a poly pad inside its own ring, so no
poly crosses a ring, and the NMOS and PMOS gates of one input are joined in Metal1. Each cell
is tapped through its own rings, and rhbd_tap stands at both row ends.

2. Row template
===============

The numbers below are the ones two cells must agree on to abut. They are held in
``rules/rhbd.toml`` and drawn by the generator. All values are in um from the cell's lower left
corner, with y = 0 on the VSS rail.

.. list-table:: Row template
   :header-rows: 1
   :widths: 30 40

   * - Item
     - Value
   * - Site
     - RhbdSite, 0.48 x 5.88, symmetry Y
   * - VSS and VDD rails
     - Metal1, y = -0.36 to 0.36 and 5.52 to 6.24
   * - P-ring segments
     - y = 0.00 to 0.36 (contacted) and 2.22 to 2.58
   * - N-ring segments
     - y = 3.06 to 3.42 and 5.52 to 5.88 (contacted)
   * - Ring width and side segments
     - 0.36, side segments 0.18 inside each cell edge
   * - NMOS and PMOS zones
     - y = 0.72 to 1.78 and 3.86 to 5.16
   * - Gate pads
     - y = 1.85 to 2.15 (NMOS) and 3.49 to 3.79 (PMOS)
   * - NWell
     - y = 2.82 to 6.12, 0.24 beyond each cell edge
   * - Signal pins
     - Metal1 bars 0.28 wide (0.26 at least), y = 2.30 to 3.34, centred on x = 0.24 + 0.48 k
   * - Ring cross segments
     - 0.36 wide, centres at most 6.72 apart with the cell edges counted as centres, and at
       least 1.08 from a cell edge
   * - Narrow cells
     - below 1.08 wide, each ring is one solid Activ block under one pSD block

A cross segment joins the two horizontal segments of one ring where a cell is wider than the
cross segment spacing. It stands where a cell edge could stand, in a column free of devices of
its row by at least the 0.36 um ring clearance, and it carries the implants of two abutted side
segments (a pSD band across a P-ring cross segment, a gap in the PMOS pSD band at an N-ring cross
segment). The generator takes the farthest legal place within reach of the previous vertical
segment, and stops with an error naming the cell where no column is free.

3. Template proofs
==================

The template was proved in the kit's DRC decks at its extremes before wider cells were drawn.
The proof cells below are test inputs in ``tests/cases`` and are built by ``make proofs`` with the
same generator as the library. ``signoff run signoff/template.toml --only drc`` runs the kit's
main deck and its maximal deck on each of them, together with rhbd_tap, in every CI run.

.. list-table:: Template proof cells
   :header-rows: 1
   :widths: 20 50 15

   * - Cell
     - What it holds at its limit
     - Covers
   * - proof_inv_full
     - inverter with fingers at the full zone heights (NMOS 1.06 um, PMOS 1.30 um)
     - DR-1
   * - proof_inv_inner
     - X1 inverter with both fingers at the inner zone edges, next to the gate pads (rhbd_inv_x1
       stands at the outer edges)
     - DR-1
   * - proof_ring
     - bare ring 20.16 um wide (42 sites) with two cross segments in each ring
     - DR-2

The generator also refuses any layout in which tie Activ lies farther from a contact than the
kit's LU.d value (6.0 um, read from the kit's rule values). The distance is walked inside the tie
Activ in x and y steps on the 20 nm route grid, from the pixels wholly inside a contact, so it can
only overstate the distance that the kit's deck measures. The reach of each cell is written in its
device record as ``tie_reach_um``. The 20.16 um proof ring reaches 5.80 um, and rhbd_inv_x1 and
rhbd_nand2_x1 reach 3.38 um and 3.84 um.

The check was compared with the kit's maximal deck on bare rings with no cross segment, drawn by
the generator of commit 3ef3214 from a rule table copy with the cross segment spacing raised to
30 um, and checked by ``signoff run --only drc``. The scratch configuration and its cells were
written under ``build/`` and are not committed. The own
check is stricter than the deck by one to two sites of ring width, as the table below shows.

.. list-table:: Bare rings without cross segments
   :header-rows: 1
   :widths: 15 15 30 30

   * - Sites
     - Width (um)
     - Own check
     - Kit maximal deck (LU.d, LU.d1)
   * - 15
     - 7.20
     - passes, 5.98 um
     - clean
   * - 16
     - 7.68
     - refused
     - clean
   * - 17
     - 8.16
     - refused
     - clean
   * - 18
     - 8.64
     - refused
     - LU.d
   * - 19 and 20
     - 9.12 and 9.60
     - refused
     - LU.d and LU.d1

4. Layout engine
================

Every cell is drawn by the project's klayout.db engine. It places the devices of each row in
islands at the hardening pitches (0.60 um between gates with a contact between them, 0.50 um
in a series stack), draws the template, and routes each net in Metal1 with a maze router on a
20 nm grid. The router keeps every wire 0.18 um from other nets and 0.22 um from the rails.
Nets are joined one after another, and a net that finds no path is moved to the front of the
order and every net is routed again, with no more retries than there are nets. Every Metal1 edge of a terminal
lies on the route grid, because a wire that meets a terminal 10 nm off its edge leaves a notch
that M1.b flags. Where both diffusion nets of the first device in an island are shared with the
next device, the supply net is put in the middle, so that the outputs at the island ends can
leave past the gate pads.

LibreCell's lclayout 0.0.18 was tried first and was not taken, because none of the cells it
wrote lies inside the row template or passes the kit's DRC decks. It draws no guard ring, and it
places device Activ, gate contacts and pins off the zones, pad rows and Metal2 tracks of the
template. At the 0.48 um site width it writes no NAND2_X1 at all.

The trial is ``make lclayout-trial`` (module ``rhbd.lclayout_trial``). It runs INV_X1 and
NAND2_X1 at the kit's X1 sizes (NMOS 0.74 um, PMOS 1.12 um, L 0.13 um) with a technology file
written from the rule table for each lclayout unit width, the 0.48 um site and 0.96 um. lclayout
reads the device type from the model name, and with the kit's names it stops on an empty NMOS
row (``NetworkXPointlessConcept: Connectivity is undefined for the null graph``). The trial
hands it sg13_lv_nmos and sg13_lv_pmos renamed to NMOS and PMOS, the device classes of its own
LVS, and writes the kit's names back into the schematic that signoff reads. Each run is bounded
to 10 placement candidates and 1000 routing iterations. lclayout offers no other count limit, so
a 900 s guard is kept, and a run that reaches it counts as failed. Where lclayout writes no GDS,
the cell is run again with ``--ignore-lvs``. Every GDS is checked against the row template by
the trial's own template check, and in the kit's DRC decks by ``signoff run --only drc`` with
rhbd_tap beside it, on a configuration written under ``build/`` and not committed. The GDS
carries the kit's layer numbers, and the template check reports any other layer.

lclayout has no seed option. With address randomisation on, the same command gave a different
layout from run to run while the trial was set up (INV_X1 at 0.48 um at times passed lclayout's
own LVS, and NAND2_X1 at 0.96 um at times failed it), with the same kinds of template fault and
DRC rule as below. Every run is therefore made with a fixed environment, hash seed 0 and
``setarch -R``, under which each case gave the same result in five runs. A run with
``--ignore-lvs`` is a run of its own and need not repeat the layout of the failed run before it.

The runs were made on the tree of commit 682466a, with lclayout 0.0.18 and klayout 0.29.12,
and are listed below. Each used the command

.. code-block:: text

   setarch x86_64 -R lclayout --cell CELL --netlist CELL.sp --tech ../../sg13g2_rhbd_tech.py
       --output-dir . --debug-output-dir . --place-max-candidates 10 --route-max-iter 1000

with ``--ignore-lvs`` added where the table says so. The error line is lclayout's last line
with the time stamp and column padding removed. The DRC counts are the violations per rule that
signoff reports for the cell, and for rhbd_tap beside it where the tap is not clean.

.. list-table:: lclayout trial runs
   :header-rows: 1
   :widths: 12 8 12 10 43 15

   * - Cell
     - Unit (um)
     - Option
     - Exit
     - Error line or DRC rules
     - Template faults
   * - INV_X1
     - 0.48
     - none
     - 1
     - ``standalone ERROR: LVS check failed!``
     - no GDS
   * - INV_X1
     - 0.48
     - ``--ignore-lvs``
     - 0, LVS failed
     - Act.b 4, Cnt.g1 2, Cnt.g2 5, M1.d 2, NW.b 2, pSD.c 4, pSD.e 2, pSD.g 2, pSD.i 2,
       pSD.j 2, and NW.b 2 on rhbd_tap
     - 11
   * - NAND2_X1
     - 0.48
     - none
     - 1
     - ``AssertionError: Nets without terminals. Check the routing graph
       (--debug-routing-graph)!``
     - no GDS
   * - NAND2_X1
     - 0.48
     - ``--ignore-lvs``
     - 1
     - the same line
     - no GDS
   * - INV_X1
     - 0.96
     - none
     - 0
     - Cnt.g2 4, pSD.c 4, pSD.d 2, pSD.i 2
     - 10
   * - NAND2_X1
     - 0.96
     - none
     - 0
     - Cnt.g2 5, pSD.c 4, pSD.d 2, pSD.i 4
     - 13

Before its LVS fails, INV_X1 at 0.48 um logs a failed minimum-area fix (``drc_cleaner ERROR:
UNSAT: Constraints not satisfiable.``). NAND2_X1 at 0.48 um logs ``router ERROR: Net 'MID' has no
routing terminal.`` for the node inside its NMOS stack. The template faults are of the same kinds
in every GDS. No guard ring Activ is drawn at any of the four ring rows (4 faults), the NMOS and
PMOS device Activ lies outside the zones (2), the gate contacts of each input stand at y 1.68 and
3.78 um, off the pad rows (2 per input), and every signal pin is off the Metal2 tracks (1 per
pin). The Y pin of INV_X1 at 0.48 um is also 0.26 um long, against the template's 0.84 um.

A recipe can widen the Metal1 gap between the gate pads and the diffusion contacts
(``[place] gaps.pad``, at least the kit's M1.b). rhbd_buf_x2 takes 0.52 um, which leaves one
wire track there, because the two ends of each output pair can be joined nowhere else without
cutting the pair's gate pads off from the first stage. Its PMOS contact strips hold two contacts
instead of three as a result.

Gates longer than 0.13 um are drawn as wider straight stripes, with the hardening pitches held
between stripe edges. In the cells that the rule table lists under ``metal.flipflop_cells`` or
``metal.two_layer_cells`` (the logic cells that Metal1 alone cannot route), and only where the recipe asks for it (``[route] layers``), nets are joined on Metal1 and Metal2 with
Via1, Metal2 on the 0.48 um tracks and across them, by a router that negotiates shared grid points
between nets over a fixed count of rounds. Every Metal2 shape is OBS in the LEF, and the Metal2
track above each pin is kept free over the pin's length. A copy of the NAND2 case whose pins
cross the gate order, which Metal1 alone cannot route, and an inverter with 0.42 um gates were
built by the generator of commit 0fbeb67 with its working changes and were clean in signoff's
drc, lvs and lef checks. The router first searches each net within 2.4 um of its terminals and
searches the whole cell only where that fails.

A row longer than the reach of a ring cross segment (6.72 um) gets a free column before the
island that would run past it, 1.08 um wide for the segment and its clearance on both sides, and
a cell whose last segment is out of reach of its right edge is widened until one more fits. The
generator draws each segment at the farthest legal place within reach.

For every cell with DICE latches in its recipe, the device record also holds the drain spacing of
each sensitive pair (same device type, least edge-to-edge distance between the drain Activ of the
two nodes) and of each neighbouring pair (the NMOS drain of node i to the PMOS drain of node i-1,
the sense in which one strike upsets the latch), with whether the two stand in one column.

The engine of each cell is written in its device record (``build/cells/NAME.json``).

5. Cells
========

The cells drawn so far are listed below with their area beside the kit cell of the same
function. Areas are the ``CELL.area_um2`` figures of ``signoff run signoff/rhbd.toml`` (those of
rhbd_inv_x1, rhbd_nand2_x1 and rhbd_tap on a fresh clone of commit 3ef3214, those of the fill cells
in ``bash .ci/run`` on a fresh clone of commit ec9477c, that of rhbd_dffdicecom_x1 in a run of
``signoff run signoff/rhbd.toml --only drc,abutment,lvs,pex,lef,original`` on the tree that added
it, those of rhbd_inv_x4, rhbd_nor2_x1, rhbd_aoi21_x1 and rhbd_oai21_x1 in ``signoff run
signoff/rhbd.toml`` on the tree that added them, those of the third group and the redrawn
rhbd_inv_x4 in ``signoff run signoff/rhbd.toml --only
drc,abutment,lvs,pex,lef,liberty,logic,arcs,original,rebuilt`` on the trees that added them, the
others in the CI step timing of Section 8), and the kit's area is the one in its typical Liberty
file.

.. list-table:: Cell areas
   :header-rows: 1
   :widths: 20 12 12 18 12 10

   * - Cell
     - Width (um)
     - Area (um2)
     - Kit match
     - Kit area (um2)
     - Ratio
   * - rhbd_antenna
     - 1.92
     - 11.29
     - sg13g2_antennanp
     - 5.44
     - 2.07
   * - rhbd_aoi21_x1
     - 3.84
     - 22.58
     - sg13g2_a21oi_1
     - 9.07
     - 2.49
   * - rhbd_buf_x2
     - 3.84
     - 22.58
     - sg13g2_buf_2
     - 9.07
     - 2.49
   * - rhbd_buf_x4
     - 5.76
     - 33.87
     - sg13g2_buf_4
     - 14.52
     - 2.33
   * - rhbd_dffdice_x1
     - 44.64
     - 262.48
     - sg13g2_dfrbp_1
     - 52.62
     - 4.99
   * - rhbd_dffdicecom_x1
     - 38.88
     - 228.61
     - sg13g2_dfrbp_1
     - 52.62
     - 4.34
   * - rhbd_fill_x1
     - 0.48
     - 2.82
     - sg13g2_fill_1
     - 1.81
     - 1.56
   * - rhbd_fill_x2
     - 0.96
     - 5.64
     - sg13g2_fill_2
     - 3.63
     - 1.56
   * - rhbd_fill_x4
     - 1.92
     - 11.29
     - sg13g2_fill_4
     - 7.26
     - 1.56
   * - rhbd_inv_x1
     - 1.92
     - 11.29
     - sg13g2_inv_1
     - 5.44
     - 2.07
   * - rhbd_inv_x2
     - 2.88
     - 16.93
     - sg13g2_inv_2
     - 7.26
     - 2.33
   * - rhbd_inv_x4
     - 3.84
     - 22.58
     - sg13g2_inv_4
     - 10.89
     - 2.07
   * - rhbd_mux2_x1
     - 5.76
     - 33.87
     - sg13g2_mux2_1
     - 18.14
     - 1.87
   * - rhbd_nand2_x1
     - 2.88
     - 16.93
     - sg13g2_nand2_1
     - 7.26
     - 2.33
   * - rhbd_nand3_x1
     - 3.84
     - 22.58
     - sg13g2_nand3_1
     - 9.07
     - 2.49
   * - rhbd_nor2_x1
     - 2.88
     - 16.93
     - sg13g2_nor2_1
     - 7.26
     - 2.33
   * - rhbd_nor3_x1
     - 3.84
     - 22.58
     - sg13g2_nor3_1
     - 9.07
     - 2.49
   * - rhbd_oai21_x1
     - 3.84
     - 22.58
     - sg13g2_o21ai_1
     - 9.07
     - 2.49
   * - rhbd_tap
     - 0.48
     - 2.82
     - none
     -
     -
   * - rhbd_tiehi
     - 1.92
     - 11.29
     - sg13g2_tiehi
     - 7.26
     - 1.56
   * - rhbd_tielo
     - 1.92
     - 11.29
     - sg13g2_tielo
     - 7.26
     - 1.56
   * - rhbd_xnor2_x1
     - 4.80
     - 28.22
     - sg13g2_xnor2_1
     - 14.52
     - 1.94
   * - rhbd_xor2_x1
     - 4.80
     - 28.22
     - sg13g2_xor2_1
     - 14.52
     - 1.94

rhbd_nand2_x1 has its NMOS series stack and its parallel PMOS pair on one island each, B's
gates on the left. Its B pin takes the left track and A the right, because pins across the gate
order leave one gate net walled in by the other (a listed miss of the generator).

The second group adds rhbd_inv_x4, rhbd_nor2_x1, rhbd_aoi21_x1 and rhbd_oai21_x1 with the kit's
device sizes, including the 0.15 um gates of sg13g2_o21ai_1. rhbd_nor2_x1 is the mirror of
rhbd_nand2_x1. In rhbd_aoi21_x1 and rhbd_oai21_x1 the series stack is placed in the order of the
pins (A1, A2, then B1 from the left in both rows), because pins across the gate order leave a
gate net walled in, the listed miss of the generator. The B1 devices of rhbd_oai21_x1 and the PMOS B1
device of rhbd_aoi21_x1 stand on islands of their own, so that the net each shares with the A1
and A2 devices lies at island ends. Like rhbd_buf_x2, these cells and rhbd_inv_x4 keep a pad gap of 0.52 um, one Metal1
track between the gate pads and the devices. All four routed on the first placement tried.

The third group begins with rhbd_nand3_x1 and rhbd_nor3_x1 at the device sizes of
sg13g2_nand3_1 and sg13g2_nor3_1, including the 0.77 um NMOS of the kit's NOR3. As in the kit,
the A device of the NAND3 stack and the C device of the NOR3 stack stand next to Y. Each series
stack is placed in the order of its pins, C, B and then A from the left in rhbd_nand3_x1 and A,
B and then C in rhbd_nor3_x1. The parallel device of the last input stands on an island of its
own, so that Y lies at island ends only, and both cells keep a pad gap of 0.52 um. Their pins
stand on the tracks below. Both routed in Metal1 on the first placement and net order tried.

.. list-table:: Pin tracks of the three-input gates
   :header-rows: 1
   :widths: 25 10 10 10 10

   * - Cell
     - A
     - B
     - C
     - Y
   * - rhbd_nand3_x1
     - 4
     - 2
     - 1
     - 5
   * - rhbd_nor3_x1
     - 1
     - 2
     - 4
     - 5

rhbd_inv_x2 and rhbd_buf_x4 take the device sizes of sg13g2_inv_2 and sg13g2_buf_4, and the
first-stage PMOS of rhbd_buf_x4 (1.68 um) is drawn as two fingers of 0.84 um. The output fingers
of each drive cell (rhbd_inv_x2, rhbd_inv_x4 and the output stage of rhbd_buf_x4) stand on one
island per row with the supply at both ends, so that two fingers share each output drain as in
the kit cells. The first finger of such an island names its supply as drain in the schematic and
is turned in the recipe (``!XN0``), which puts the supply on the left. The output joins its inner
drains on the Metal1 track of the 0.52 um pad gap. The first stage of rhbd_buf_x4 stands on
islands of its own. ``tests/test_drives.py`` holds the pins and summed device widths of every
drive cell to the kit's CDL and counts the output drains of each row in the placement. All three
cells routed on the first placement tried. rhbd_inv_x4 had its fingers on two islands per row
until this release, and why that made it slow is given in Section 7.

rhbd_xor2_x1, rhbd_xnor2_x1 and rhbd_mux2_x1 take the topologies of sg13g2_xor2_1,
sg13g2_xnor2_1 and sg13g2_mux2_1 with the kit's device sizes. Devices of unequal width stand on
separate islands, and each cell keeps a pad gap of 0.52 um. None of the three was routed in Metal1
alone. The generator left a net unrouted in every one of 128 island orders and orientations of
rhbd_xor2_x1 and 64 of rhbd_xnor2_x1, each tried with one pin placement, so this does not prove
that no Metal1 layout exists. In rhbd_mux2_x1 the kit's NMOS stacks pair A0 with the inverted
select and A1 with S, while its PMOS stacks pair A0 with S and A1 with the inverted select, so the
two rows cannot share one gate order. A pull-up of two parallel pairs in series keeps one order
but was also left unrouted in Metal1, and is 6.24 um wide. The three cells are therefore listed
under ``metal.two_layer_cells`` of the rule table and are routed in Metal1 and Metal2 under the
flip-flops' rules, with every Metal2 shape OBS in the LEF and the Metal2 track above each pin kept
free over the pin's length. The list is kept apart from ``metal.flipflop_cells`` because the
block check counts every cell of that list as a flip-flop. Each routed in two rounds of the
negotiating router. Their horizontal Metal2 (net1 of rhbd_xor2_x1 runs from x = 1.58 um to
3.70 um) takes Metal2 tracks from the block router over the cell.

.. list-table:: Two-layer logic cells
   :header-rows: 1
   :widths: 25 12 10 30

   * - Cell
     - Router rounds
     - Via1
     - Pin tracks
   * - rhbd_xor2_x1
     - 2
     - 6
     - X 1, A 5, B 7
   * - rhbd_xnor2_x1
     - 2
     - 7
     - A 1, B 3, Y 8
   * - rhbd_mux2_x1
     - 2
     - 8
     - S 1, A0 3, A1 6, X 9

rhbd_antenna is the diode cell of the flow's antenna repair (LEF class CORE ANTENNACELL). Pin A
joins an n+ diode to VSS (dantenna, 0.84 by 0.84 um) in the NMOS zone and a p+ diode to VDD
(dpantenna, 0.84 by 1.30 um) in the PMOS zone. Both lie under the kit's diode recognition layer
inside the cell's own rings and are joined in Metal1 only. It is the only cell whose schematic
may hold the diode models. It has no logic, so signoff judges it by the clamp bench, which pushes
1 uA past each rail and holds A at each rail on the extracted netlist. The bounds of its rows are
the project's own, since the specification gives none for the diode cell. The values below are
those of the run on the tree that added the cell (commit 4d289e0).

.. list-table:: Clamp bench of rhbd_antenna
   :header-rows: 1
   :widths: 28 18 12 12

   * - Row
     - Bound
     - tt
     - ss
   * - antenna_clamp_high
     - at most 1.0 V
     - 0.870 V
     - 0.730 V
   * - antenna_clamp_low
     - at most 1.0 V
     - 0.876 V
     - 0.737 V
   * - antenna_leakage_high
     - at most 1000 pA
     - 88.6 pA
     - 680 pA
   * - antenna_leakage_low
     - at most 1000 pA
     - 3.60 pA
     - 3.26 pA

The characteriser gives the cell only a pin capacitance and leakage. A transient edge on the kit's
diode models stops with a time step too small, so the capacitance of A is the small-signal
capacitance at 13 bias points integrated over the swing (2.01 fF at tt and 2.26 fF at ss,
against 1.08 fF for the kit cell). Signoff does not simulate that capacitance again, because the
clamp bench stands in for its arcs check. Its Liberty leakage (51 pW at tt, 366 pW at ss) is far
above the kit cell's 4.32 pW and 3.57 pW, from the reverse current of the n+ diode with A high.

Every output pin and the diode pin carry ANTENNADIFFAREA in the LEF, the Activ area of the drain
regions on the net, which equals the drain area that signoff's extraction reports. Without it an
inserted diode would repair nothing and every net would be judged at the no-diffusion ratio.

The fill cells hold the rails and the ring segments only, with rail contacts on the outer ring
segments. rhbd_fill_x1 and rhbd_fill_x2 are narrower than 1.08 um, so each of their rings is one
solid Activ block under one pSD block. rhbd_fill_x4 has hollow rings like the logic cells.

rhbd_dffdice_x1 is the DICE flip-flop in the separation topology. Its 58 transistors each stand
on an island of their own, in the order below, with island gaps of 0.45 um and seven ring cross
segments in each row. Each storage node has its write gate beside its storage device, so the two
nodes of a sensitive pair are kept apart by the node between them. Both rows follow the same node
order. The NMOS drain of node i and the PMOS drain of node i-1 therefore stand in different
columns, one node pair apart. A placement with the PMOS nodes rotated by one (2, 3, 4, 1 over
1, 2, 3, 4) puts that pair 4.89 um apart instead of 3.31 um. On a scratch copy of the recipe
with that rotation, the generator of this section's commit stopped after 40 rounds with three nets
(sn1, sn3 and clk_n) still overlapping others, so the rotation was not taken. Metal1 and Metal2 join its
nets, and its pins CLK, D and Q stand on tracks 1, 5 and 88. Its area is about five times that of
sg13g2_dfrbp_1, which has a reset and no hardening. The tables are written from the recipe by
``make placement``, and the spacings are those of the device record, which the study checks
against the GDS.

.. include:: placement_rhbd_dffdice_x1.rst

rhbd_dffdicecom_x1 is the same circuit in the common topology of the reference study (Impact of
adjacent transistors on the SEU sensitivity of DICE flip-flop, Section 2), the reference against
which the separation topology is judged. Its schematic is that of rhbd_dffdice_x1 with the
subcircuit renamed, and a unit test holds the two equal. The two storage devices of each
sensitive pair stand side by side on one island and share their supply source, so only their
own drains lie between the two nodes of the pair. The clock and data inverters and the two
inverters of each slave buffer share their supply source as well. The write gates stand alone.
Placements that shared the data net of two write gates left a net unrouted: with island gaps of
0.45 um the generator stopped after 40 rounds with sw2 still overlapping, and with gaps of 0.60
and 0.90 um it found no path for d_b, d_n or sw2 in the first round. With supply sharing alone
and island gaps of 0.60 um the cell routes in about 3.5 minutes of one core and is 38.88 um wide,
5.76 um narrower than rhbd_dffdice_x1. Its pins CLK, D and Q stand on tracks 1, 5 and 79.

The common cell is not held to the pair spacing rule, which the specification sets for
rhbd_dffdice_x1 alone. Its pairs lie 1.07 um to 1.32 um apart, against 3.94 um in the
separation cell. Both cells keep the NMOS drain of node i and the PMOS drain of node i-1 in
different columns. The tables below are written by ``make placement`` from the recipes.

.. include:: placement_comparison.rst

.. include:: placement_rhbd_dffdicecom_x1.rst

rhbd_buf_x2 has the kit's buf_2 sizes (first stage 0.64 um and 1.00 um, two output fingers of
0.74 um and 1.12 um). The tie cells drive their output from the drain of an X1 transistor whose
gate is held by a diode-connected 0.30 um transistor of the other type, so no gate and no rail
is joined to the output pin. In signoff's logic check L_HI stands at the supply and L_LO within
8 nV of ground at tt and ss.

rhbd_dffdicer_x1 is the DICE flip-flop with an asynchronous active-low reset. Its core is that of
rhbd_dffdice_x1 with the same devices and sizes. The PMOS pull-ups of mn2, mn4, sn2 and sn4 are
gated by RESET_B itself, the NMOS pulls of mn1 and sn1 hang on one inverter of RESET_B (rst_a) and
those of mn3 and sn3 on another (rst_b), and the first data buffer is a NAND2 of D and a buffer of
RESET_B of its own (rb_n, rb_d). Every device is X1. The schematic's own testbench
(``tests/test_reset_schematic.py``) forces all eight storage nodes and Q with RESET_B low at tt
and ss, for both clock levels and both stored values, and writes a 1 on the first edge after
release. Each pull overrides the storage device of its node, and a copy with pulls of
0.15/2.0 um fails the same bench. The write bench takes every first edge of the schematic at tt
and ss, including a write right after release.

Its 76 transistors stand on islands of their own, with island gaps of 0.90 um, and the drains of
the pull devices count as drains of their nodes. The cell is 70.56 um wide, its least pair
spacing is 4.82 um, and its pins CLK, D, RESET_B and Q stand on tracks 28, 5, 70 and 140. The
generator of commit 86b877a routed it in Metal1 and Metal2 in 9 rounds of the router's
negotiation, in 203 s of one core.

The cell is not in the library list of the sign-off configuration yet, so no build makes it.
In a trial build with it in that list (commit 86b877a and its views, 7330fd7), it passed
signoff's drc, lvs, pex, lef, original and abutment checks and, once characterised, its logic,
liberty, arcs and rebuilt checks, and no single 1000 fC strike of the screen upset the
extracted cell at tt or ss. Its characterisation took 1625 s of CPU for both corners, against a
2-core CI run that already takes 55.9 minutes (Section 9), so it joins the library once the run
has room for it.

The column order is not a node-by-node order as in rhbd_dffdice_x1. Every placement of the
earlier series below, which kept each latch together, had eleven nets crossing some vertical cut
of the row, against eight in rhbd_dffdice_x1, because RESET_B, rst_a and rst_b run from the
master to the slave beside the clocks. A scratch simulated-annealing search over the order of
both rows (not kept in the project) lowered the greatest count to eight while holding the pair
spacing rule, by mixing master and slave devices along the row. Its orders were then routed by
the generator of commit 446ca00 with the island gaps below. The two orders named in the table
come from different seeds of the search, each with its own pins.

.. list-table:: Routing of annealed orders of rhbd_dffdicer_x1 (generator of commit 446ca00)
   :header-rows: 1
   :widths: 16 14 20 40

   * - Order
     - Island gap (um)
     - Rounds run
     - Result
   * - 1
     - 0.45
     - 29, stopped
     - 6 of 31 nets overlapping (master storage nets, d_b, clk_b)
   * - 1
     - 0.60
     - 21, stopped
     - 4 of 31 nets overlapping
   * - 2
     - 0.45
     - 11, stopped
     - 10 of 31 nets overlapping
   * - 2
     - 0.60
     - 30, stopped
     - 2 of 31 nets overlapping (mn2 and mn4 on one track over VDD)
   * - 2
     - 0.75
     - 40, the router's limit
     - 4 of 31 nets overlapping
   * - 2
     - 0.90
     - 8
     - routed; with the pins moved to the tracks nearest their gates, routed in 9 rounds (the
       cell's recipe)

The earlier series kept each pull device beside its node's write gate and storage device, with
the reset inverters at the left end, between master and slave, or split over four inverters,
with island gaps from 0.45 um to 1.20 um and with the long nets routed first, and ran the
generators of commits 9787d9f and 8fbb9c0. Every one of them still had 16 or more nets
overlapping after 10 to 40 rounds. A trial router that drew RESET_B, rst_a and rst_b as fixed
Metal2 spines left 22 to 24 nets overlapping after 4 to 6 rounds and was not kept. The wider
island gap is what let order 2 finish. It leaves more Metal1 columns between the islands for
the nets that change tracks, at the cost of 15 % more width than the same order at 0.60 um
(61.44 um).

6. Characterisation
===================

Every cell with logic is characterised by ``rhbd.characterise`` (``make lib``) on the netlist that
``signoff extract`` writes, which is the netlist that signoff's arcs check simulates again. The
Liberty files (``rhbd.liberty``) and the Verilog models (``rhbd.verilog``) are written from its
records, and committed copies in ``lib/`` and ``verilog/`` are compared with the rebuilt ones on
every run. The method is summarised below.

.. list-table:: Characterisation method
   :header-rows: 1
   :widths: 25 60

   * - Item
     - Method
   * - Corners
     - tt (1.20 V, 25 C) and ss (1.08 V, 125 C) only, from the locked limits file, with the
       kit's mos_tt and mos_ss model sections. No other supply or temperature is characterised.
       The ss tables are no bound below 25 C, because at ss, 1.08 V, -40 C the D-fall setup of
       both flip-flops exceeds the ss table
   * - Index grid
     - input transitions 0.0186 to 2.5074 ns and loads 0.001 to 0.3 pF, seven each, the grid of
       the kit's own Liberty, shared by every cell and corner
   * - Thresholds
     - delay at 50 %, transition 20 % to 80 %, input driven by a straight ramp whose 20-80 % time
       is the index transition
   * - Side states
     - every side state that sensitises an arc is simulated, and each table keeps the slowest
       value point by point
   * - Pin capacitance
     - charge drawn from the input source over a rising and a falling ramp of 0.0966 ns,
       divided by the supply
   * - Internal energy
     - supply charge over the event less the load's charge where the supply charges it, times
       the supply, less leakage over the window
   * - Leakage
     - static power of every source (supply and inputs) in every input state, and their mean as
       the cell's figure
   * - Runs
     - one single-threaded ngspice process per table, sweeping its 49 points in a ``.control``
       loop, in its own folder, with as many workers as the process may use

Each Verilog ``specify`` delay is the cell_rise or cell_fall entry of the typical Liberty table at
0.0966 ns and 0.0234 pF. The time steps were checked against a run with a 25 times finer step and
reltol 1e-5, whose worst delay or transition differs by 0.18 %. In ``signoff run`` every
delay and transition that signoff simulates again lies within 1 % of the tables.

One kit delay is simulated again as a check on the characteriser. sg13g2_inv_1, extracted by
``signoff extract`` from the kit's layout, is characterised at tt at 0.0186 ns and 0.3 pF, where the
kit's rise and fall delays differ by 24 %, so a tolerance of 10 % catches a swapped edge and a
factor of 2. The test ``tests/test_kit_delay.py`` runs in ``make test``. The figures below come from
``rhbd.characterise`` at commit d3eb4fb, run on that point and on the comparison point of Section 7.

.. list-table:: sg13g2_inv_1 at tt, 0.0186 ns and 0.3 pF
   :header-rows: 1
   :widths: 20 20 20 15

   * - Delay
     - rhbd.characterise (ns)
     - Kit Liberty (ns)
     - Ratio
   * - cell_rise
     - 0.8435
     - 0.8495
     - 0.99
   * - cell_fall
     - 0.6738
     - 0.6824
     - 0.99

At the comparison point (0.0966 ns, 0.0234 pF) the same run gives 0.1155 ns and 0.1030 ns
against the kit's 0.1274 ns and 0.1179 ns, 9 % and 13 % faster. The kit's tables are
slower than its own extracted layout over the middle of the grid, so the comparison in Section 7
favours the rhbd cells by about that much at that point.

The flip-flop rhbd_dffdice_x1 is characterised on the same netlist and corners by the
sequential part of ``rhbd.characterise``, and its Liberty cell carries an ``ff`` group. Its method
differs from that of the gates as listed below.

.. list-table:: Flip-flop characterisation method
   :header-rows: 1
   :widths: 25 60

   * - Item
     - Method
   * - Held state
     - every table, clock run and setup or hold search starts from one held state. A short run
       first stores the old value through the pins (a CLK pulse with D at that value, then the
       D change) and lets every node settle for 2 ns. Its final node voltages then start each
       point of the table through ``.ic``, so the preset's edges are simulated once per table
       and not once per point
   * - CLK to Q
     - rise and fall delay and transition on the 7 x 7 grid (CLK transition by Q load), each point
       a single CLK edge from the held state
   * - Setup and hold
     - for D rising and D falling against the rising CLK edge, on a 3 x 3 grid of D and CLK
       transitions (0.0186, 0.3294 and 1.263 ns), at the least load; the least setup or hold at
       which Q takes D with a CLK to Q delay at most 10 % longer than with D far from the edge.
       The first run, with D far from the edge, gives that reference and checks the passing end.
       Points of the first row and column check the failing end and halve the bracket 10 times.
       The other four points start from the guess that setup and hold add up over the grid
       (left neighbour plus upper neighbour less the corner between them), run 8 resolutions to
       either side of it, and halve what is left until the bracket is one resolution wide. The
       resolution is that of 10 halvings of the full bracket, and the passing end is reported
   * - Pin capacitance
     - CLK and D, charge over swing as for the gates
   * - Internal energy
     - CLK edges with no data change on the CLK pin, and CLK edges that change Q on the CLK to Q
       arc, without the clock's own energy
   * - Leakage
     - for each stored value, the mean over the four CLK and D states
   * - Verilog
     - ``specify`` delays as for the gates; ``$setup`` and ``$hold`` the larger of the rise and
       fall constraint at 0.0966 ns on both axes

rhbd_dffdicecom_x1 is characterised by the same method on its own extracted netlist. Section 7
lists both flip-flops beside sg13g2_dfrbp_1. At tt and at the comparison point, the common cell's
CLK to Q delays are 377 ps (rise) and 390 ps (fall) against 381 ps and 391 ps, and its setup
times are 186 ps (D rise) and 533 ps (D fall) against 270 ps and 599 ps. The two cells have the
same devices, so the differences come from the layout: the common cell is 5.76 um narrower and
its nets are shorter.

Both flip-flops must be written by an X1 gate on their first clock edge. The write bench
(``rhbd.write``, the bench ``write`` of signoff/rhbd.toml) drives D of each from the extracted
rhbd_inv_x1, stores the opposite value first, and counts the captures missed on the first rising
CLK edge, for both data values. It runs at tt and ss only. In ``signoff run`` it misses none on
either cell at either corner, so the specification row dice_write holds.

signoff's arcs check runs the cell at the setup and hold of one grid point, which it draws
itself, and 30 % short of them. The cell must work at the first and be disturbed at the second. A
negative value is held to the same test, so every point of the grid is meant to be true.

The CLK to Q delay is checked once more by a deck of its own (``rhbd.handcheck``, run by
``make hand`` in ``make test``). It simulates the extracted flip-flop at tt with a 0.0966 ns clock
ramp and a load of 0.3 pF, where the Q rise and fall delays differ by 12 to 14 %, and compares
both with the typical Liberty table within 5 %, so a swapped edge and a factor of 2 are caught.
At 0.0234 pF the two delays lie only 2.5 % apart, which is why the larger load is used.

A flip-flop whose recipe names a clear pin (``clear = "!RESET_B"``) gets the further items below,
read by ``rhbd.characterise`` and written into its Liberty cell as the ``clear`` of the ``ff``
group, the RESET_B pin and the clear arc on Q.

.. list-table:: Characterisation of an asynchronous clear
   :header-rows: 1
   :widths: 25 60

   * - Item
     - Method
   * - RESET_B to Q
     - Q falling from a held Q = 1, fall delay and transition on the 7 x 7 grid. Each CLK and D
       level is run first at the grid centre, and the slowest (CLK high on both cells tried) is
       run over the grid
   * - Recovery and removal
     - release of RESET_B against the rising CLK edge on the 3 x 3 grid, D at 1, from a held
       state with RESET_B asserted, 10 halvings as for setup and hold. Recovery passes when Q
       takes the 1 with a CLK to Q delay at most 10 % longer than with the release 2 ns before
       the edge, removal when Q stays within 10 % of 0 V throughout
   * - Pulse width
     - the least low pulse of RESET_B, 50 % to 50 %, that clears a stored 1 (Q within 10 % of
       0 V 1.5 ns after the pulse) in every CLK and D level, at the three constraint transitions,
       written as a ``min_pulse_width`` timing group so that signoff's arcs check runs it
   * - RESET_B pin
     - capacitance and energy from assert and release with Q already at 0, the mean of the four
       CLK and D levels
   * - Leakage
     - three states (RESET_B with Q at 0 and at 1, and RESET_B asserted), each held 10 us and read
       at its end, because a node passed high through an NMOS decays for longer than the 6 ns
       segments of the plain flip-flops
   * - Verilog
     - ``always @(posedge CLK or negedge RESET_B)``, the clear path delay, ``$recovery``,
       ``$removal`` and ``$width`` from the typical tables at 0.0966 ns

The method is checked on the kit's sg13g2_dfrbp_1, extracted by ``signoff extract`` from the
kit's layout and characterised at tt (``tests/test_reset_kit.py``, in ``make test``). At 0.0186 ns
and 0.001 pF its RESET_B to Q delay is 240.1 ps against the kit Liberty's 242.1 ps, within the
test's 10 %, which the kit's own CLK to Q fall (29 % apart) and a factor of 2 would miss. Its
recovery and setup both come out about 50 ps above the kit's, because the kit ends its
constraint searches by another criterion, so the test holds recovery less setup to the kit's
within 10 ps (6.9 ps against 7.3 ps). Its removal is -118.8 ps against -102.7 ps, within 25 %.
The run took 337 s of CPU on 8 cores. In a run of signoff's arcs and liberty checks on that
cell, made with a scratch configuration of kind models, its recovery, removal, pulse width,
clear arc, leakage states and RESET_B pin passed.

7. Kit comparison
=================

Each rhbd cell with a kit match is compared below with the kit's cell at the same corner.
Delays, transitions and the rise plus fall internal energy are those of the arc from the first
input, at an input transition of 0.0966 ns and a load of 0.0234 pF. Capacitance is the Liberty
pin capacitance, leakage the cell's mean. For the flip-flops the arc is CLK to Q, and their setup
and hold of D are read at a D and a CLK transition of 0.0966 ns. The kit's sg13g2_dfrbp_1 has an
asynchronous reset, which neither DICE flip-flop has. The tables are written by ``make compare``
(module ``rhbd.compare``) from the committed ``lib/`` files and the kit's sg13g2_stdcell Liberty,
and a unit test holds them equal to what the committed libraries give. ``lib/`` was last written
for the commit that added the third cell group, and the CI runs of Section 9 rebuilt it within
the 1 % of the rebuilt check.

.. include:: kit_comparison.rst

The kit's Liberty tables of its X2 and X4 cells are indexed on loads two and four times those of
its X1 cells (from 0.001 pF, then 0.0468 pF and 0.0936 pF and up), while the rhbd tables keep
the X1 index. ``rhbd.compare`` therefore reads sg13g2_inv_4 at 0.0234 pF by linear
interpolation between 1 fF and 93.6 fF, where the delay curve bends, and the value read lies
below the cell's own. The figures of this part were made on the tree that redrew rhbd_inv_x4
and added the drive cells (commit ccd19da). The table below gives sg13g2_inv_4, extracted by ``signoff extract`` from
the kit's layout and characterised by ``rhbd.characterise`` at tt and 0.0966 ns, beside the
kit's Liberty.

.. list-table:: sg13g2_inv_4 simulated and read from the kit's table, tt
   :header-rows: 1
   :widths: 15 25 30

   * - Load (pF)
     - Simulated rise / fall (ps)
     - Kit Liberty rise / fall (ps)
   * - 0.001
     - 31.3 / 31.4
     - 31.1 / 32.0
   * - 0.0234
     - 62.9 / 59.4
     - 54.2 / 52.7, interpolated
   * - 0.0936
     - 114.7 / 102.4
     - 126.8 / 117.7

At the least load the two agree within 2 %. At 0.0234 pF the interpolated kit value is 14 % and
11 % below the cell's own delay, which accounts for a factor of 1.16 (rise) and 1.13 (fall) in
the ratios of 1.21 and 1.17 that rhbd_inv_x4 had at tt with its fingers on two islands per row.
The X1 gates are read at points of the kit's own index and carry no such factor. For X2 cells the
same reading is up to 3.5 % low.

The rest of the earlier ratio, 1.045 and 1.04, came from the layout. With two islands per row Y
had four unshared drains against two shared ones in the kit cell. Parts of the extracted netlist
were replaced by the kit cell's values, one at a time, and each copy was characterised at the
comparison point at tt (the copies were not committed).

.. list-table:: rhbd_inv_x4 against the extracted sg13g2_inv_4, tt, 0.0966 ns, 0.0234 pF
   :header-rows: 1
   :widths: 45 12 12 18

   * - Netlist
     - Rise (ps)
     - Fall (ps)
     - A capacitance (fF)
   * - rhbd_inv_x4 on two islands per row
     - 65.7
     - 61.9
     - 14.2
   * - with the kit's Y drain areas and perimeters
     - 64.6
     - 60.9
     - 14.2
   * - and the kit's wiring capacitance
     - 62.9
     - 59.4
     - 12.2
   * - sg13g2_inv_4, extracted
     - 62.9
     - 59.4
     - 12.2
   * - rhbd_inv_x4 on one island per row
     - 64.0
     - 60.4
     - 13.6

Each unshared Y drain held 0.255 um2 of NMOS and 0.386 um2 of PMOS Activ, against 0.141 um2 and
0.213 um2 per finger in the kit cell, so Y carried 1.82 times the kit's drain area, and the
wiring added 2.60 fF to Y against 1.58 fF. Most of that difference is the A to Y coupling
(1.23 fF against 0.47 fF). The extraction holds capacitance only, so wiring resistance plays no
part. rhbd_inv_x4 now has one island of four fingers per row, ordered VSS, Y, VSS, Y, VSS. Y
carries 1.24 times the kit's drain area and 2.02 fF of wiring, of which 0.95 fF couples to A, and
the cell is 3.84 um wide instead of 4.32 um. It is 1.02 times the extracted kit cell at tt and ss,
against 1.005 for rhbd_inv_x1. What remains is the coupling of the Y wire on the pad gap track
to the gate pads of A. The interpolation factor of the kit's table is unchanged, so its ratios
in the table above stay near 1.18 and 1.15 at tt.

The drive cells against their kit matches, each extracted and characterised the same way at the
comparison point, are given below as ratios of delay.

.. list-table:: Drive cells against the extracted kit cells
   :header-rows: 1
   :widths: 25 12 12 12 12

   * - Cell
     - Rise tt
     - Fall tt
     - Rise ss
     - Fall ss
   * - rhbd_inv_x2
     - 1.01
     - 1.01
     - 1.02
     - 1.02
   * - rhbd_inv_x4
     - 1.02
     - 1.02
     - 1.02
     - 1.02
   * - rhbd_buf_x2
     - 1.03
     - 1.03
     - 1.04
     - 1.04
   * - rhbd_buf_x4
     - 1.05
     - 1.05
     - 1.07
     - 1.06

rhbd_buf_x4's output wire couples 1.11 fF onto net1, against 0.30 fF in the kit cell, and net1
is driven by a first stage of one 0.74 um NMOS. With the kit's value of that one capacitor its
tt delays fall from 121.8 ps and 109.8 ps to 116.8 ps and 105.2 ps, within 1.1 % of the kit cell.
The coupling comes from the output wire on the one Metal1 track between the gate pads and the
devices, where it runs beside net1's pad bar.

rhbd_buf_x4 is the clock-tree buffer beside rhbd_buf_x2. The table below gives its input
capacitance and its delay into the largest load of the tables (0.3 pF) at 0.0966 ns, from the
Liberty files.

.. list-table:: Clock-tree buffers into 0.3 pF
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure
     - rhbd_buf_x4 tt
     - sg13g2_buf_4 tt
     - rhbd_buf_x4 ss
     - sg13g2_buf_4 ss
     - rhbd_buf_x2 tt
   * - A capacitance (fF)
     - 4.28
     - 3.70
     - 4.13
     - 3.46
     - 3.07
   * - Rise delay (ps)
     - 316
     - 334
     - 475
     - 498
     - 507
   * - Fall delay (ps)
     - 266
     - 281
     - 412
     - 430
     - 432
   * - Rise transition (ps)
     - 312
     - 314
     - 484
     - 485
     - 612
   * - Fall transition (ps)
     - 235
     - 238
     - 389
     - 392
     - 459

8. Routed block
===============

The block rhbd_demo is placed and routed by OpenROAD-flow-scripts (``make block``) on a copy of the
kit's ihp-sg13g2 platform made in ``build/``, with the rhbd overlay of ``flow/platform`` laid over
it. The overlay keeps the kit's technology LEF and replaces every cell view with the rhbd ones. Its
settings are listed below.

.. list-table:: Platform overlay
   :header-rows: 1
   :widths: 30 55

   * - Setting
     - Value
   * - Site
     - RhbdSite
   * - Tracks
     - Metal1, Metal3 and Metal5 horizontal at 0.42 um; Metal2 and Metal4 vertical at 0.48 um
       through the pin centres
   * - Power grid
     - Metal1 followpins 0.72 um wide, Metal4 straps 1.44 um wide, VDD and VSS alternating every
       7.2 um and carrying the supply pins; no TopMetal ring, for which the block is too small
   * - End caps
     - rhbd_tap at both ends of every row, no tap inside a row
   * - Fill
     - rhbd_fill_x4, _x2 and _x1
   * - Ties and buffers
     - rhbd_tiehi, rhbd_tielo; rhbd_buf_x2 as the minimum buffer and the ABC driver;
       rhbd_buf_x2 and rhbd_buf_x4 as clock buffers, with rhbd_buf_x4 named as the root buffer
   * - Antenna repair
     - rhbd_antenna as the diode cell of the repair after global and after detailed routing,
       kept out of synthesis and resizing
   * - Libraries
     - rhbd tt as the typical and rhbd ss as the slow Liberty; no kit cell
   * - Rail vias
     - every Via1 to Via3 stack of the power grid that comes within the Metal2 or Metal3
       spacing of a cell's metal is removed before detailed routing (``strap_vias.tcl``), and
       a rail left with no stack stops the flow

The block follows the test chip of the reference study (Impact of adjacent transistors on the SEU
sensitivity of DICE flip-flop, Section 4.1) as far as the cells allow.
It holds a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, with the zero state included, so the
register needs no reset) of rhbd_dffdice_x1 and a 16-bit shift register of rhbd_dffdicecom_x1
fed by the bit that leaves it, on one clock port. Synthesis maps the LFSR to rhbd_dffdice_x1.
The shift register is instantiated by name, because the platform lists the common-topology
reference among the cells that synthesis and repair never pick. Each output bit of ``difference`` checks one bit of the
32-bit history against the feedback of the 16 bits before it, so an upset in either register
shows at once, and ``mismatch`` is their OR. Two revision bits are driven by rhbd_tiehi and
rhbd_tielo, instantiated by name. The block is timed at tt against a 10 ns clock on its clock
port. Four status outputs are driven by rhbd_nor2_x1, rhbd_aoi21_x1, rhbd_oai21_x1 and
rhbd_inv_x4, instantiated by name from bits of ``difference`` and ``mismatch``, so that the block
holds every gate whatever synthesis picks. An 8-bit counter loads the low byte of the LFSR
whenever its three top bits are set and counts up otherwise (``count``), and ``parity`` is the
parity of the LFSR. Synthesis builds them from the third group's XOR, multiplexer and
three-input gates, none of which is named in the source. One rhbd_antenna is placed by name on
the clock port (``clock_diode``), because no net of the block breaks an antenna ratio, so the
repair inserts none, and signoff's routed check asks for every row cell in the block. The figures
below come from ``make block`` on the tree of commit 79db2cd, read from the final database and
the flow's logs, except the flow stage time, which comes from the 8-core CI run of Section 9.

.. list-table:: rhbd_demo
   :header-rows: 1
   :widths: 35 50

   * - Figure
     - Value
   * - Flip-flops
     - 24 rhbd_dffdice_x1 and 16 rhbd_dffdicecom_x1
   * - Logic cells
     - 244 (67 rhbd_xnor2_x1, 30 rhbd_buf_x2, 25 rhbd_nor2_x1, 23 rhbd_xor2_x1,
       20 rhbd_inv_x1, 19 rhbd_nor3_x1, 16 rhbd_nand2_x1, 14 rhbd_nand3_x1, 8 rhbd_buf_x4,
       8 rhbd_mux2_x1, 5 rhbd_aoi21_x1, 3 rhbd_oai21_x1, 2 rhbd_inv_x4, 1 rhbd_inv_x2,
       1 rhbd_antenna, 1 rhbd_tiehi, 1 rhbd_tielo)
   * - Clock tree
     - 8 clock buffers, rhbd_buf_x4 at the root, and 3 clock inverters, counted in the logic
       cells
   * - End caps and fill
     - 62 rhbd_tap and 1654 fill cells
   * - Die and core
     - 195.84 x 194.04 um, core 182.4 x 182.28 um in 31 rows
   * - Utilisation
     - 48 % (15834 um2 of cells, 9957 um2 of them flip-flops)
   * - Worst setup slack at tt
     - 5.33 ns
   * - Antenna check
     - no net or pin violation (``make antenna-check``), no diode inserted by the repair
   * - Rail vias removed
     - 78 stacks (234 vias)
   * - Flow stages
     - 155 s on 8 cores, summed over the stage logs from synthesis to the final database

signoff's routed check passes on this block: every row cell is used as now drawn, and the block's
GDS is clean in the kit's DRC decks and matches its netlist in LVS. That check judges neither
timing, antennas nor density, and the flow's metal fill step is not run. The antenna rules are
checked by ``make antenna-check`` on the routed database. The block is timed only at tt.

The same source was also built with the library as it stood before the third group (the tree of
commit 042b374 with this source applied, in a scratch clone). The table below sets the two
blocks side by side, with the cell area summed over the final database without fill and end
caps. The third group takes 23 % of the cell area off the block, mostly because synthesis maps the
checker's XOR trees to rhbd_xnor2_x1 and rhbd_xor2_x1 instead of NAND2 and NOR2 networks.

.. list-table:: rhbd_demo with and without the third group
   :header-rows: 1
   :widths: 40 25 25

   * - Figure
     - Library of commit 042b374
     - Library of commit 79db2cd
   * - Cell area without fill and end caps (um2)
     - 20248
     - 15659
   * - Logic cells
     - 603
     - 244
   * - rhbd_buf_x2 / rhbd_buf_x4
     - 35 / none
     - 30 / 8
   * - rhbd_nand2_x1 / rhbd_nor2_x1
     - 188 / 238
     - 16 / 25

rhbd_dffdicecom_x1 carries ``dont_use`` in both rhbd Liberty files, written by ``rhbd.liberty``
from its recipe, as well as standing in the platform's DONT_USE_CELLS. The flow's floorplan step
sizes cells up before it applies DONT_USE_CELLS, and the two flip-flops have the same function
and pins, so without the Liberty attribute a synthesised rhbd_dffdice_x1 can be swapped for the
smaller reference. Instances named in the Verilog stay. ``make block-check`` reads the routed
netlist (``6_final.v``) and the block's source, and fails when a flip-flop is neither
instantiated by name in the source nor a cell of ``separation_cells`` in rules/rhbd.toml. On the
block built from the tree of commit 79db2cd it counts 24 rhbd_dffdice_x1, none named, and 16 named
rhbd_dffdicecom_x1.

9. CI run time
==============

``bash .ci/run`` was run on fresh clones with an empty HOME, on this 8-core machine and under
``taskset -c 0,1``. The run of commit ce12de2 ran under ``taskset -c 1-7``, because a layout
generator held the eighth core at the time, and the 6-core runs ran under ``taskset -c 2-7``
beside the 2-core run of the same commit. The steps are the make targets that ``make test``
calls, in its order, and each step's time is taken from the time stamps of the run's output, from
the first command of the step to the first command of the next. The columns of commits ce12de2
and f079543 are the runs that added the critical-charge check of the study, the kit cells it
extracts, the routed block's flip-flop check and the unit tests of the clear characterisation and
the reset flip-flop's schematic. Those of commit e2504b9 added the third cell group, the antenna
check and a larger rhbd_demo. Those of commit c1ae7d2 run the unit tests one process per core,
let the study check take the screen tables of the sign-off run, and give the planted pair spacing
fault of rhbd_dffdice_x1 an island gap that routes in fewer rounds. A dash marks a step that the
commit did not have.

.. list-table:: CI steps (seconds)
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Step
     - ce12de2, 7 cores
     - f079543, 2 cores
     - e2504b9, 6 cores
     - e2504b9, 2 cores
     - c1ae7d2, 6 cores
     - c1ae7d2, 2 cores
   * - Python environment (``make venv``)
     - 17.4
     - 15.9
     - 15.5
     - 15.6
     - 14.5
     - 17.0
   * - Unit tests (``make unit``)
     - 272.3
     - 296.0
     - 315.7
     - 345.9
     - 110.5
     - 220.6
   * - Cells (``make cells``)
     - 226.9
     - 195.7
     - 216.7
     - 255.3
     - 242.4
     - 243.3
   * - Template proofs (``make proofs``)
     - 13.2
     - 18.3
     - 18.5
     - 23.4
     - 16.3
     - 18.4
   * - Extraction, characterisation, Liberty and Verilog (``make lib``)
     - 242.5
     - 731.5
     - 492.0
     - 1266.5
     - 453.9
     - 1499.1
   * - Routed block (``make block``)
     - 285.8
     - 321.9
     - 192.7
     - 297.1
     - 222.5
     - 337.4
   * - Sign-off (``signoff run signoff/rhbd.toml``)
     - 418.3
     - 725.8
     - 361.0
     - 589.2
     - 363.2
     - 661.3
   * - Routed block's flip-flop check (``make block-check``)
     - 0.4
     - 0.3
     - 0.3
     - 0.2
     - 0.3
     - 0.3
   * - Routed block's antenna check (``make antenna-check``)
     - -
     - -
     - 0.8
     - 0.5
     - 0.8
     - 0.6
   * - Flip-flop hand check (``make hand``)
     - 23.2
     - 16.4
     - 15.3
     - 13.3
     - 24.7
     - 16.0
   * - Kit cells and study check (``make study-check``)
     - 204.2
     - 345.5
     - 218.2
     - 544.2
     - 204.4
     - 465.6
   * - ``bash .ci/run`` as a whole
     - 1704.2
     - 2667.3
     - 1846.8
     - 3351.3
     - 1653.5
     - 3479.6

The run of commit c1ae7d2 took 58.0 minutes under ``taskset -c 0,1``, within the 60 minutes
allowed, and 27.6 minutes on 6 cores. The unit tests run tests/test_copy.py alone, because it
holds the project's build folder unchanged while it copies the project, and then the rest one
process per core (pytest-xdist), which took 221 s on two cores against 346 s. The study check no
longer runs the single-strike screen, because the sign-off run's screen bench writes the same
tables at tt and ss. It screens again only when a table is missing or older than a netlist or
the screen's code, and the tables written by the sign-off run of commit 446ca00 give the
committed study report exactly. The gains are offset in this run by a library step 233 s longer
than that of commit e2504b9, whose characterisation code and cells are the same, and these runs
do not explain the difference. A later run of commit 5f831c0, which changes only this section,
ran alone under ``taskset -c 0,1`` and took 61.0 minutes (library step 1620 s, sign-off 620 s,
study check 446 s), over the 60 minutes allowed. The 2-core run has no margin for the spread of
this machine, which ``signoff/pending`` holds open as ``library:ci:two_core_time``.

rhbd_dffdicer_x1 is not in the library yet for this reason. In a trial run of commit 62c270a
under ``taskset -c 0,1``, with the cell, its views and its planted fault in the library but not
in the benches or rhbd_demo, the library step took 2103 s and the cells step 377 s, and the run
was stopped after the library step. With the screen of three flip-flops (413 s on two cores
against about 146 s for two) and the rebuild of the new fault, the whole run would take about 75
minutes. The critical-charge searches themselves run outside CI (the study report, Section 4).

The characterisation of rhbd_dffdice_x1 at both corners was timed alone with
``/usr/bin/time`` on the extracted netlist of the 8-core CI run. Most of the saving comes from
the held state, which simulates each table's preset once instead of before every point (about
two thirds of every CLK to Q point and a third of every setup or hold run). The rest comes
from a looser truncation error tolerance (``trtol`` 0.5 instead of 0.15) and a 0.1 ns step
limit in place of 0.02 ns for the tables, and from the guessed setup and hold searches, which
took 704 runs at both corners against 864 for plain bisection.

.. list-table:: CPU of the flip-flop's characterisation at tt and ss (seconds)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Cores
     - CPU
     - Wall
   * - commit 1ea5e70
     - 4
     - 2114
     - 620
   * - commit ee544b2
     - 4
     - 509
     - 132
   * - commit ee544b2, first run
     - 8
     - 519
     - 82
   * - commit ee544b2, second run
     - 8
     - 598
     - 103

The two 8-core runs of the same code differ by 15 %, which is the spread of CPU time on this
machine. In the second 8-core run the wall time of each job, summed per kind, was as follows:
the two CLK to Q tables 96 s at tt and 83 s at ss, the four setup and hold searches 191 s and
180 s, the two clock runs 23 s and 18 s, and the data pin and leakage runs 6 s and 5 s.

Against the records of commit 357f901 the new characterisation moves no delay by more than
0.02 % and no transition by more than 0.15 %. Every setup and hold lies within one resolution of
its search (one step of the old bisection) of the old value. The committed Liberty files were
rewritten for two reasons. Setup and hold values that moved by one resolution differ by more
than 1 % where they lie near zero. The clock's rise energy at the two slowest CLK transitions
at ss rose by up to 2.7 %, because the old clock runs read the supply current 0.8 ns after the
preset's CLK fall, while the cell still drew 164 nA to 407 nA, against 6 nA to 9 nA of leakage
once it had settled, and took that current for leakage.
