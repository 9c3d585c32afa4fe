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
main at the commit that closed issue 2, on this machine's 8 cores. A 2-core
machine is expected to take up to about three times as long on the DRC steps.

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
