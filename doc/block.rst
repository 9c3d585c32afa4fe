.. ==============================================================
..  block.rst  Routed SEC-DED block of the LUGS central cells
.. ==============================================================

=======================
LUGS routed block
=======================

1 Design
========

The routed block is a Hamming SEC-DED (22,16) encoder and decoder built
from the central LUGS cells alone. Its ports and code layout are given in
the block's README. Yosys maps it onto the typical Liberty, the project's
OpenROAD script places and routes it on lugs_site rows with the template's
tracks, and KLayout merges the cells' GDS into the block's GDS. signoff's
routed check judges the result with the kit's DRC deck and LVS.

All figures on this page come from one run of ``.ci/run`` on a clean clone
of main at commit ffc54d1, on this machine's 8 cores.

2 Cells
=======

The cells of the routed block are given in the following table, from
build/block/report.txt of that run.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - cell
     - instances
     - placed by
   * - lugs_nand2_1
     - 281
     - ABC
   * - lugs_inv_1
     - 155
     - ABC, and two in series on each of the 16 data bits of ``code``
   * - lugs_aoi21_1
     - 14
     - ABC
   * - lugs_tie
     - 4
     - hilomap, on the constant ``code_id``
   * - lugs_fill_2
     - 1010
     - filler placement
   * - lugs_fill
     - 118
     - filler placement, in gaps of one site

3 Floorplan and routing
=======================

The floorplan and routing figures of the same run are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - core
     - 97.44 x 105.84 um, 10313.0 um2, 21 rows of 203 sites
   * - logic cell area
     - 5140.8 um2
   * - utilisation
     - 49.8 %
   * - detailed-route wire length
     - 6388 um, of which 3799 um on Metal2, 2570 um on Metal3 and 19 um
       on Metal4
   * - detailed-route violations
     - 0
   * - flow time (``make routed``: synthesis, usage check, OpenROAD, merge)
     - 5 s
   * - signoff routed check
     - DRC with no violation, LVS with 1526 devices matching, every drawn
       row cell used

Every site of the core holds a cell, so that the rings of each row close.
The flow stops with an error when a site is left empty.

4 Gate level against transistor level
=====================================

``python3 -m lugs.gatesim`` applies the 48 vectors of block/vectors.txt to
the mapped netlist twice. Icarus runs it on the LUGS Verilog models, and
ngspice runs it on the extracted cell netlists at typ_1p20V_25C with a
4 ns vector period, a 50 ps input edge and 5 fF on each output. An ngspice
sample counts as 1 above 90 % of VDD and as 0 below 10 %. Anything between
is a failure, as is any disagreement between the two sides. The Icarus
samples are also compared with the code's own definition, computed in
Python from the same code layout.

The result of the run is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - figure
     - value
   * - vectors
     - 48: 8 valid words, one single flip at each of the 22 bits, 10 double
       flips, 4 triple flips whose syndrome names no bit, 4 random words
   * - outputs compared
     - 44 bits, every vector
   * - disagreements
     - 0 between Icarus and ngspice, 0 between Icarus and the code
   * - Icarus time
     - 0.1 s
   * - ngspice time
     - 67 s, in two runs of one thread each
