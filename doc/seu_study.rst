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
       settled, Section 3
     - measured
   * - Critical charge
     - per node, per sensitive pair and per neighbouring pair of both flip-flops and per
       node of sg13g2_dfrbp_1, and of the output node of every gate and its kit match, by
       bisection of a double-exponential current on the extracted netlists, Section 4
     - measured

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

3. Single-strike screen
=======================

``rhbd.seu`` strikes the netlists that ``signoff extract`` writes, with the kit's models at each
corner. The screen runs at tt and ss only. At fs, 1.08 V, -40 C a strike on a master node with
CLK high does upset both flip-flops. A strike is a double-exponential current (rise time
constant 10 ps, fall time constant 100 ps, equal delays), whose charge is I0 (tau_fall -
tau_rise). It is drawn out of a node that holds 1 and driven into a node that holds 0. The time
step is held at 5 ps or less for 1 ns after the strike by the corners of an idle source, and at
50 ps or less elsewhere. Each run loads the flip-flop through its pins: D at the value to store,
a CLK rise that stores it, and for the strikes with CLK low a CLK fall 1 ns later. The strike
comes 2.5 ns after the start, and the run goes on for 8 ns after it. The flip-flop's Q output
carries 1 fF.

A run is read once every storage node stands within 10 % of a rail. A node still outside at the
end of the run fails the run, as does a Q output that stands between the bands. The flip-flop is
upset when Q stands at the wrong rail at the end, and for every strike the time Q spends on the
wrong side of half the supply is reported, because a flip-flop downstream can capture it. The
strikes are listed below.

.. list-table:: Strikes of the screen, each of 1000 fC, for each flip-flop and corner
   :header-rows: 1
   :widths: 25 45 15

   * - Strike
     - Conditions
     - Counted
   * - Storage node
     - each of the eight nodes, Q at 0 and at 1, CLK held high (master holding) and held low
       (slave holding), D equal to Q
     - yes
   * - Master node before CLK falls
     - each master node with CLK high, CLK falling 100 ps and 300 ps after the strike, Q at 0
       and at 1, so that the slave closes on whatever the master shows
     - yes
   * - Clock node
     - clk_n and clk_b, Q at 0 and at 1, CLK high and low, D opposite to Q, because a clock
       strike with D equal to Q cannot show an upset
     - no, reported

The screen is the bench ``seu`` of signoff/rhbd.toml at tt and ss. It prints the count of
storage nodes of both flip-flops that any counted strike upsets, which the specification row
dice_single_upsets holds at 0, and the widest Q transient of a counted strike.

The engine is checked by the unit tests of tests/test_seu.py. The current of a 1000 fC and of a
6 fC strike, integrated by ngspice, lies within 1 % of the charge asked for, compared in fC with
no absolute tolerance, and sources built for 2 % less, 2 % more and half the charge fail the same
comparison. A lone 10 fF
capacitor struck with C VDD / 2 ends within 1 % of half the supply, and 2 % less or more charge
ends on either side of it. A strike of the wrong sense on a storage node of rhbd_dffdice_x1 does
not upset it, a strike of both nodes of the pair mn1 and mn3 does, and 1000 fC drawn out of the
output of rhbd_inv_x1 at 1 takes it past half the supply while 1000 fC driven into it does not.

The tables below were written by ``make study`` at |screen_run|.

.. include:: seu_screen.rst

No counted strike upsets either flip-flop at tt or ss. Every strike on a clock node with D
opposite to Q does, in both cells: clk_n and clk_b are shared by both latches, so the clock path
is a single point of failure, as the specification expects. Its critical charge belongs to the
critical-charge part of the study. The widest Q transients follow strikes on mn2 with CLK high,
when the slave is open and passes the master's disturbance to Q before the master recovers.

4. Critical charge
==================

``rhbd.qcrit`` finds the least charge that upsets each case, on the same netlists, models,
strike source, stimulus and reading as the screen of Section 3. The charge is found by
bisection in log space between 0.1 fC and 1000 fC. Both ends are run first, and then 10
bisection steps, which leave the charge that upset within 0.9 % of the greatest charge that did
not. The report gives the charge that upset, with the time Q spent on the wrong side of half the
supply at that charge. A case that holds at 1000 fC is reported as "> 1000", and one that upsets
at 0.1 fC stops the study, because its condition upsets the cell without a strike. Each search
runs in one ngspice process, which loads the deck once and takes each step's strike, transient
and waveform file on its standard input (ngspice's pipe mode), and the searches share the cores
one process each.

The searches are listed below. Each flip-flop is struck with Q at 0 and at 1 and with CLK held
high and held low, and every strike draws charge out of a node that holds 1 and drives it into a
node that holds 0.

.. list-table:: Searches of the critical-charge study, at tt and ss
   :header-rows: 1
   :widths: 25 50 25

   * - Result
     - Strike
     - Cells
   * - Per node
     - each storage node with D equal to Q, each clock node with D opposite to Q
     - rhbd_dffdice_x1, rhbd_dffdicecom_x1, sg13g2_dfrbp_1
   * - Per sensitive pair
     - both nodes of mn1/mn3, mn2/mn4, sn1/sn3 and sn2/sn4, each with the same charge
     - rhbd_dffdice_x1, rhbd_dffdicecom_x1
   * - Per neighbouring pair
     - nodes i and i-1 of each latch, each with the same charge, the node at 1 pulled down and
       the node at 0 pulled up
     - rhbd_dffdice_x1, rhbd_dffdicecom_x1
   * - Output node
     - the output of the gate, in every input state, driving the input of its own X1 inverter
       (rhbd_inv_x1 for the rhbd gates, sg13g2_inv_1 for the kit's), upset when it crosses half
       the supply within 3 ns
     - every rhbd gate and tie cell and its kit match

The kit cells are extracted by ``signoff extract`` from the kit's own layouts (``make
kit-extract``). signoff matches each layout against the kit's CDL netlist and names every
extracted net after the schematic net it matches, so the storage nodes of sg13g2_dfrbp_1 are
taken by their schematic names. In the kit's CDL the master loop is net6 and its inverter net4,
the slave loop is net5 and net2 (the NAND of net5 and RESET_B), Q follows net5 through net1, and
the clock nodes are clkneg and clkpos. tests/test_qcrit.py holds these roles against the kit's
CDL. RESET_B is held at the supply.

Every value stands on the engine checks of Section 3 and on a lone 10 fF capacitor searched by
``rhbd.qcrit`` itself at the study's settings, which lands within 1 % of C VDD / 2 (6.0 fC). One
value of each kind is checked by a second simulation in every CI run (``make study-check``): on
rhbd_dffdice_x1, the first bisected clock node, sensitive pair and neighbouring pair of the
table, and on rhbd_inv_x1 the first bisected output, each at tt and ss. A new ngspice process
strikes the same netlist with six charges at 0.875 to 1.125 of the value in 5 % steps, and the
upset must fall between the two charges around the value. A value of half or twice the right one
fails this check, which tests/test_qcrit.py shows on rhbd_inv_x1.

Each corner takes 336 searches and 2580 ngspice runs with the third cell group. ``make study`` at
commit 9787d9f, with 264 searches and 1716 runs, which also measures the spacing and runs the
screen, took 60 minutes of CPU and 20 minutes on 8 cores that other jobs shared, and at commit
79db2cd it took 14 minutes on 8 cores that other jobs shared, more than CI can afford on two cores. ``make study`` therefore runs the
searches and copies their tables to doc/study/qcrit_tt.csv and doc/study/qcrit_ss.csv. Each table carries the sha256 digest of every netlist it was made from.
``make study-check`` fails when a digest differs from the netlist just extracted, and it runs the
gate searches again, which are cheap, and compares them with the table to the digit.

The tables below were written by ``make study`` at |qcrit_run|.

.. include:: seu_qcrit.rst

With CLK held high or held low, no single strike of up to 1000 fC on a storage node upsets
either DICE flip-flop at tt or ss, while the kit's sg13g2_dfrbp_1 upsets from 12.6 fC at tt and
9.56 fC at ss. A DICE latch is upset only by charge on two of its nodes. A sensitive pair struck
together upsets it from 20.2 fC at tt, and a neighbouring pair struck in opposite senses from
12.6 fC, each node taking that charge. Only one sense of each neighbouring pair upsets the
latch: the node at 1 pulled down through its NMOS drain while the node before it, at 0, is
pulled up through its PMOS drain. The other sense holds at 1000 fC. Strikes on the master with
CLK low hold at 1000 fC while CLK stays low, because the open write gates restore the master
from D. A strike on a master node with CLK low does upset both flip-flops when CLK rises soon
after it, because the struck node pulls its shared data net (d_b or d_n) past a rail, and that
net writes the other node of the pair. The shared clock inverters are the weakest single nodes
of both DICE flip-flops, from 71.7 fC at tt and 53.3 fC at ss, against 43.3 fC and 30.5 fC on
the kit's clock nodes. Just below each critical charge Q hardly moves, because the latch holds
until the charge is enough to flip it.

The two DICE flip-flops have the same circuit, so their critical charges differ only through
the capacitance of their wiring. Case by case, rhbd_dffdicecom_x1 needs 4 % less to 11 % more
charge than rhbd_dffdice_x1 at tt, and 6 % less to 13 % more at ss. A current source on one node is what the circuit
simulation can model. It cannot show how the charge of one particle track spreads between
adjacent drains, which is the mechanism by which one particle strikes both nodes of a pair, and
which the separation topology works against. That is a layout effect, and the drain spacing of
Section 2 stands for it: the sensitive pairs of rhbd_dffdice_x1 lie 3.94 um apart against
1.07 um to 1.32 um in rhbd_dffdicecom_x1. The reference study measured the effect with heavy
ions on a 65 nm process (Impact of adjacent transistors on the SEU sensitivity of DICE
flip-flop, Sections 3 and 4), and its figures are context only.

The rhbd gates need up to 9 % more charge on their output than their kit matches at tt and up
to 21 % more at ss (rhbd_tiehi), mostly from the capacitance of their longer wiring. Only rhbd_tielo takes less than its kit
match, 2 % at tt. The least charge of each output lies in the input state with the weakest path
holding it: one of two parallel devices (a NAND2 output at 1 with one input low) or a series
stack (a NOR2 output at 1 through both PMOS).
