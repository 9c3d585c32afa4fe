.. ==============================================================
..  ci_budget.rst  CI step times against the planned budget
.. ==============================================================

=================
LUGS CI budget
=================

1 Budget
========

CI must finish within 60 minutes on a 2-core machine (architecture, section
11). Every run of ``.ci/run`` prints the time of each of its steps. This page
keeps the figures of the last run of each issue beside the planned line.

2 Central cells drawn (issue 2)
===============================

The figures below are those that ``.ci/run`` printed on a clean clone of
main at the commit that closed issue 2, on this machine's 8 cores. No run on
a 2-core machine has been measured.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - step
     - planned
     - measured
     - status
   * - install (apt, pip)
     - 3 min
     - 1 s
     - within, the packages were already present
   * - generate and LEF (``make cells``)
     - 1 min
     - 1 s
     - within
   * - unit tests (``make test``)
     - 1 min
     - 60 s
     - at the line, of which the DRC run of every cell alone and at row ends takes about 50 s
   * - signoff run without faults
     - 5 min
     - 7 s
     - within, with no routed block and no Liberty yet

3 Checks, faults and characterisation (issues 3, 4 and 7)
=========================================================

The figures below are those that ``.ci/run`` printed on a clean clone of
main after the rule probes, the geometry checks, the planted faults, the
density test and the characteriser were added, on this machine's 8 cores
with two characterisation workers.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - step
     - planned
     - measured
     - status
   * - install (apt, pip)
     - 3 min
     - 1 s
     - within, the packages were already present
   * - generate, own geometry checks, LEF (``make cells``)
     - 1 min
     - 1 s
     - within
   * - characterisation of the combinational cells, 2 corners
     - 8 min
     - 170 s
     - within, 62 s at typ_1p20V_25C and 108 s at slow_1p08V_125C
   * - unit tests with the rule probes, the cell DRC and the density arrays
     - 1 min and 2 min
     - 154 s
     - over the unit-test line, which now also holds the probe run of
       about 50 s and two 1 mm density runs of about 35 s
   * - signoff run with six fault entries (four generator faults, one rule probe fault, one logic fault)
     - 5 min and 6 min
     - 114 s
     - within

4 Routed block and gate-level comparison (issue 5)
==================================================

The figures below are those that ``.ci/run`` printed on a clean clone of
main at commit ffc54d1, on this machine's 8 cores. The characteriser used
its default of one worker a core, and the gate-level comparison two
ngspice runs of one thread each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - step
     - planned
     - measured
     - status
   * - install (apt, pip)
     - 3 min
     - 2 s
     - within, the packages were already present
   * - generate, own geometry checks, LEF (``make cells``)
     - 1 min
     - 1 s
     - within
   * - characterisation of the combinational cells, 2 corners
     - 8 min
     - 12 s
     - within, 6 s at each corner
   * - block synthesis, place and route (``make routed``)
     - 6 min
     - 5 s
     - within
   * - block Icarus against ngspice
     - 3 min
     - 67 s
     - within, of which ngspice takes 67 s
   * - unit tests with the rule probes, the cell DRC and the density arrays
     - 1 min and 2 min
     - 158 s
     - within the two lines together, over the unit-test line alone
   * - signoff run with the routed block and six fault entries
     - 5 min and 6 min
     - 135 s
     - within, of which the faults check takes 115 s and the routed check
       20 s

signoff reports the time of the faults check as a whole and not per fault,
so the budget line of each fault that DR-9 asks for is not measured yet.
The whole run took about 6.5 minutes.


5 Ring repairs and hardening study (issues 9, 10 and 11)
========================================================

The figures below are those that ``.ci/run`` printed on a clean clone of
main at commit 382a58b, on this machine's 8 cores. The study benches run
inside the signoff step, one ngspice run a core.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - step
     - planned
     - measured
     - status
   * - install (apt, pip)
     - 3 min
     - 1 s
     - within, the packages were already present
   * - generate, own geometry checks, LEF (``make cells``)
     - 1 min
     - 3 s
     - within
   * - unringed builds with their drc and lvs run
     - none of its own
     - 10 s
     - taken from the margin
   * - characterisation of the combinational cells, 2 corners
     - 8 min
     - 12 s
     - within, 5 s and 7 s
   * - block synthesis, place and route (``make routed``)
     - 6 min
     - 7 s
     - within
   * - block Icarus against ngspice
     - 3 min
     - 72 s
     - within
   * - unit tests with the rule probes, the cell DRC and the density arrays
     - 1 min and 2 min
     - 237 s
     - over both lines together, because the density test now runs four
       1 mm arrays (two at 45 % and two beside the GatPoly limit)
   * - critical-charge, energy and well-lift benches, 2 corners, 3 builds
     - 6 min
     - 44 s
     - within, the spec check of the signoff step
   * - signoff run with the routed block and seven fault entries
     - 5 min and 6 min
     - 155 s
     - within, of which the faults check takes 110 s

The whole run took about 8.5 minutes.

6 Eleven cells (issue 12)
=========================

The figures below are those that ``.ci/run`` printed on a clean clone of
main at commit 3533dca, on this machine's 8 cores, with the eleven drawn
cells of release 1 but lugs_dfrbp_1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - step
     - planned
     - measured
     - status
   * - install (apt, pip)
     - 3 min
     - 2 s
     - within, the packages were already present
   * - generate, own geometry checks, LEF (``make cells``)
     - 1 min
     - 2 s
     - within
   * - unringed builds with their drc and lvs run
     - none of its own
     - 9 s
     - taken from the margin
   * - characterisation of the combinational cells, 2 corners
     - 8 min
     - 32 s
     - within, 16 s at each corner
   * - block synthesis, place and route (``make routed``)
     - 6 min
     - 6 s
     - within
   * - block Icarus against ngspice
     - 3 min
     - 67 s
     - within
   * - unit tests with the rule probes, the cell DRC and the density arrays
     - 1 min and 2 min
     - 230 s
     - over both lines together
   * - critical-charge, energy and well-lift benches, 2 corners, 3 builds
     - 6 min
     - 118 s
     - within, the spec check of the signoff step, now with eight cells
   * - signoff run with the routed block and seven fault entries
     - 5 min and 6 min
     - 230 s
     - within, of which the faults check takes 112 s

The whole run took about 10 minutes.

7 Antenna views and the antenna run (issue 13)
==============================================

The figures below are those that ``.ci/run`` printed on a clean clone of
main at commit b2ecff5, on this machine's 8 cores, with lugs_diode drawn,
the port diodes in the block and the antenna step added.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - step
     - planned
     - measured
     - status
   * - install (apt, pip)
     - 3 min
     - 1 s
     - within, the packages were already present
   * - generate, own geometry checks, LEF (``make cells``)
     - 1 min
     - 4 s
     - within
   * - unringed builds with their drc and lvs run
     - none of its own
     - 13 s
     - taken from the margin
   * - characterisation of the combinational cells, 2 corners
     - 8 min
     - 45 s
     - within, 25 s and 20 s
   * - block synthesis, place and route (``make routed``)
     - 6 min
     - 7 s
     - within
   * - antenna run, two routes of the reach block and two kit checks
     - none of its own
     - 11 s
     - taken from the margin
   * - block Icarus against ngspice
     - 3 min
     - 84 s
     - within
   * - unit tests with the rule probes, the cell DRC and the density arrays
     - 1 min and 2 min
     - 302 s
     - over both lines together
   * - critical-charge, energy and well-lift benches, 2 corners, 3 builds
     - 6 min
     - 143 s
     - within, the spec check of the signoff step
   * - signoff run with the routed block and eight fault entries
     - 5 min and 6 min
     - 268 s
     - within, of which the faults check takes 124 s

The whole run took about 12.5 minutes. The faults check now routes the reach
block once more for the fault lef_gate_area_dropped.

8 Masked node-states and sized cells (issues 18 and 19)
=======================================================

The figures below are those that ``.ci/run`` printed on a clean clone of
main at commit 73ba63e with an empty HOME, held to two cores of this
machine with ``taskset -c 0,1``. The lines are those of architecture
section 11.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - step
     - line
     - measured
     - status
   * - install (apt, pip)
     - 3 min
     - 3 s
     - within, the packages were already present
   * - cells, own checks, LEF, extraction, unringed builds
     - 1 min
     - 50 s
     - within, 6 s, 10 s and 34 s
   * - characterisation of the logic cells, 2 corners
     - 2 min
     - 281 s
     - over, 144 s at typ_1p20V_25C and 136 s at slow_1p08V_125C
   * - block, antenna run, gate-level simulation
     - 4 min
     - 181 s
     - within, 29 s, 15 s and 137 s
   * - unit tests
     - 4 min
     - 729 s
     - over, the density arrays and the DRC of every cell alone and at
       row ends take most of it
   * - signoff run with the logic cells' study and the faults
     - 9 min
     - 1479 s
     - over, of which the spec check with the study benches takes
       1232 s and the faults check 241 s

The whole run took 2723 s, about 45 minutes, within the limit of 60
minutes. Three steps overrun their lines, and the 9 minutes of margin and
the 20 minutes planned for the study of the storage cells no longer fit
beside them, so the split has to be reviewed before lugs_dfrbp_1 joins the
study.

An earlier run of the same kind at commit 4e517c8, before the sizing
searches, took 2283 s. Its unit tests took 559 s and its signoff step
1178 s.

A run of the same kind at commit 9a7a06c, with lugs_mux2_1 redrawn with
its consensus NMOS, took 2665 s and ended in SIGNOFF OPEN with exit 0. Its
steps are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - step
     - measured
   * - install
     - 3 s
   * - cells, extraction, unringed builds
     - 45 s (7 s, 9 s and 29 s)
   * - characterisation, 2 corners
     - 300 s (142 s and 158 s)
   * - block, antenna run, gate-level simulation
     - 214 s (29 s, 20 s and 165 s)
   * - unit tests
     - 719 s
   * - signoff run
     - 1384 s, of which the spec check took 1171 s and the faults check
       209 s
