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

LibreCell's lclayout 0.0.18 was tried first on INV_X1 and NAND2_X1, with a technology file
written from the rule table (``rhbd/lclayout_tech.py``) and no poly routing layer. The trial is
``make lclayout-trial``, which installs lclayout in a separate environment. The trial module of
commit 9ca2a3c, run with lclayout 0.0.18, printed the lines below.

.. code-block:: text

   INV_X1: not served: exit 1: networkx.exception.NetworkXPointlessConcept: Connectivity is undefined for the null graph.
   NAND2_X1: not served: exit 1: networkx.exception.NetworkXPointlessConcept: Connectivity is undefined for the null graph.

lclayout takes a device as NMOS only where its model name begins with n, so every
sg13_lv_nmos became a PMOS and the placer found an empty NMOS row. Past that, lclayout places
gates at its unit width. A unit of 0.48 um leaves no room for a contact between two gates at the
0.60 um hardening pitch, and a unit of 0.96 um would hold series stacks at that pitch too. It
draws its own wells and implants and no guard rings, and it can make a pin of any Metal1 grid
point, so the pin tracks and pad rows of the template could not be held from its technology
file. These points were read from its source, not run.

The engine of each cell is written in its device record (``build/cells/NAME.json``).

5. Cells
========

The cells drawn so far are listed below with their area beside the kit cell of the same
function. Areas are the ``CELL.area_um2`` figures of ``make signoff`` on a fresh clone of commit
3ef3214, and the kit's area is the one in its typical Liberty file.

.. list-table:: Cell areas
   :header-rows: 1
   :widths: 20 12 12 18 12 10

   * - Cell
     - Width (um)
     - Area (um2)
     - Kit match
     - Kit area (um2)
     - Ratio
   * - rhbd_inv_x1
     - 1.92
     - 11.29
     - sg13g2_inv_1
     - 5.44
     - 2.07
   * - rhbd_nand2_x1
     - 2.88
     - 16.93
     - sg13g2_nand2_1
     - 7.26
     - 2.33
   * - rhbd_tap
     - 0.48
     - 2.82
     - none
     -
     -

rhbd_nand2_x1 has its NMOS series stack and its parallel PMOS pair on one island each, B's
gates on the left. Its B pin takes the left track and A the right, because pins across the gate
order leave one gate net walled in by the other (a listed miss of the generator).

6. CI run time
==============

Each step of ``.ci/run`` was timed on a fresh clone of commit 3ef3214 with an empty HOME, once
on this 8-core machine and once under ``taskset -c 0,1``. The steps were run one after another
as the make targets that ``make test`` calls, and then ``bash .ci/run`` was run again as a
whole with its environment in place.

.. list-table:: CI steps (seconds)
   :header-rows: 1
   :widths: 40 15 15

   * - Step
     - 8 cores
     - 2 cores
   * - Python environment (``make venv``)
     - 20.0
     - 18.1
   * - Unit tests (``make unit``)
     - 19.3
     - 18.0
   * - Cells (``make cells``)
     - 4.1
     - 3.1
   * - Template proofs (``make proofs``)
     - 18.5
     - 21.1
   * - Sign-off (``make signoff``)
     - 19.8
     - 30.8
   * - ``bash .ci/run`` with the environment in place
     - 51.6
     - 81.1
