.. ----------------------------------------------------------------------------
.. seu_study.rst  SEU study of the rhbd DICE flip-flops
.. ----------------------------------------------------------------------------

=====================================
rhbd SEU study of the DICE flip-flops
=====================================

1. Design of the study
======================

The study compares one circuit in two layouts. rhbd_dffdice_x1 and rhbd_dffdicecom_x1 are the
same rising-edge DICE flip-flop, a master and a slave latch of four storage nodes each (mn1 to
mn4 and sn1 to sn4), with the same devices and sizes. rhbd_dffdice_x1 is drawn in the separation
topology of the reference study (Impact of adjacent transistors on the SEU sensitivity of DICE
flip-flop, Section 2): every transistor stands on an island of its own, and the transistors of
other nodes stand between the two halves of each sensitive pair. rhbd_dffdicecom_x1 is drawn in
the common topology, with the two storage devices of each pair side by side on one island and
sharing their supply source.

A DICE latch keeps its value when one node is struck, because the other three restore it. It is
upset when both nodes of a sensitive pair collect charge (mn1 and mn3, mn2 and mn4, sn1 and sn3,
sn2 and sn4), or when two neighbouring nodes collect charge in opposite senses: node i pulled down
through its NMOS drain while node i-1 is pulled up through its PMOS drain. The distance between
those drains is what the layout controls, so the study measures it on the GDS of both cells.
The specification holds rhbd_dffdice_x1 to a least same-type drain distance of 2.5 um for every
sensitive pair (row pair_spacing). rhbd_dffdicecom_x1 is the reference and is not held to it.

The study has three parts, listed below with their state.

.. list-table:: Parts of the study
   :header-rows: 1
   :widths: 25 50 25

   * - Part
     - Method
     - State
   * - Drain spacing
     - measured on the GDS of both flip-flops, Section 2
     - measured
   * - Single-strike screen
     - 1000 fC on every storage node of both flip-flops at tt and ss, read once every node has
       settled
     - not built yet (signoff/pending)
   * - Critical charge
     - per node, per sensitive pair and per neighbouring pair of both flip-flops and of
       sg13g2_dfrbp_1, and of the output node of every gate, by bisection of a
       double-exponential current on the extracted netlists
     - not built yet (signoff/pending)

The reference study measured a 65 nm process with heavy ions. Its figures are context for this
library and are never used as pass marks.

2. Drain spacing
================

``rhbd.spacing`` reads the GDS of each flip-flop and extracts its devices and nets with
klayout.db. NMOS and PMOS source and drain regions are Activ less GatPoly, outside and inside
NWell, and the ring ties are told apart from them by pSD. The layout's nets are then mapped to
the schematic's nodes by klayout.db's netlist comparer against cells/CELL/CELL.spice, so a layout
that does not match its schematic stops the measurement. For each sensitive pair the least
edge-to-edge distance between the drain regions of the two nodes is reported for each device
type, and for each neighbouring pair the least distance from the NMOS drain regions of node i to
the PMOS drain regions of node i-1. A node's drain regions are every source or drain region on
its net, the storage device's and the write gate's alike.

The measurement never reads the generator's device record, which computes the same spacings from
the placement. The two are compared for every spacing of both cells, and a difference of more than
the generator's 20 nm grid stops the report. In the run named below they agree exactly.

The spacing is the bench ``spacing`` of signoff/rhbd.toml, which prints the least pair spacing of
rhbd_dffdice_x1 for the row pair_spacing. The fault pair_spacing of the same file is a patch that
gives the recipe of rhbd_dffdice_x1 the placement and pins of rhbd_dffdicecom_x1, which brings the
two halves of every sensitive pair within 1.07 um to 1.32 um, and signoff's faults check requires
the row to fail on the patched copy. A fault that moves one pair alone was tried first, on scratch
copies of the recipe, and none of the five placements was taken. Trading XN_mn2 with XN_tg_mn3 in
the NMOS row, or putting XN_mn1 and XN_mn3 on one island, left sw1 unrouted after 40 rounds of
the generator. Trading XN_mn2 with XN_mn3 in the NMOS row had not routed after 14 minutes of one
core, and the same trade, or the trade of the whole node groups of mn2 and mn3, in both rows had
not routed after 11 minutes, when each was stopped. The common placement routes in about
5 minutes of one core.

The tables below were written by ``make study`` at |spacing_run|.

.. include:: seu_spacing.rst

In the separation topology every sensitive pair lies 3.94 um apart, 1.44 um beyond the rule, and
the neighbouring pairs 3.31 um to 7.37 um. The common topology puts the pairs 1.07 um to 1.32 um
apart, with only the two storage devices' gates and their shared source between them. Its
neighbouring pairs lie 2.96 um to 8.72 um apart, about as far as in the separation cell, because
both cells keep the NMOS drain of node i and the PMOS drain of node i-1 in different columns.
