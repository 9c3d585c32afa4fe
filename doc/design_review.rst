.. ==============================================================
..  design_review.rst  Findings of the plan review and their cover
.. ==============================================================

=============================
LUGS design review findings
=============================

1 Scope
=======

These tables answer the findings DR-1 to DR-24 of the reviews of the LUGS
plan and the faults found in the library. Each row names the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A finding whose part is
built later names the build order step that will cover it. The commands are
those of the repository, run from its root.

2 Findings
==========

The findings and their cover are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Half-width side strips (0.075 um of Activ, 0.135 um of pSD) fail
       Act.a and pSD.a in a cell alone and at every row end.
     - blocks the library
     - Each cell draws a full 0.15 um side strip inside each edge, with a
       pSD band reaching 0.31 um into the cell on the ptap legs. The first
       device diffusion starts 0.49 um in, so lugs_inv_1 is four sites.
       lugs_fill is one site of solid tap.
     - ``tests/test_drc_alone.py``: one run of the kit's DRC on every cell
       placed alone and on two rows that start and end on each cell kind,
       which must give no marker, and a geometry test of lugs_fill alone.
       signoff's drc judges every cell alone, and signoff's routed check
       runs the kit's DRC on the routed block, whose rows end on fill and
       logic cells.
   * - DR-2
     - The stock flow's resizer and clock-tree steps stop with no buffer.
     - blocks the library
     - The block is placed and routed by the project's own OpenROAD script
       ``block/flow.tcl``, which has no resizer or clock-tree step.
     - ``make routed`` in CI builds the block from its RTL, and signoff's
       routed check passes DRC and LVS on its GDS.
   * - DR-3
     - The SEC-DED block places no lugs_tie, and ABC may leave out
       lugs_aoi21_1.
     - blocks the library
     - A constant output field, a cell-usage check before placement, and
       explicit instances of cells that ABC never chooses.
     - The block's ``code_id`` field places lugs_tie on HI and LO.
       ``python3 -m lugs.usage`` runs in ``make routed`` before placement,
       and ``tests/test_usage.py`` holds a case netlist without
       lugs_aoi21_1 that must fail. signoff's routed check finds every
       drawn row cell used.
   * - DR-4
     - Global density markers cover every rule probe.
     - blocks requirement 1
     - The probes run with --no_density and are judged by their own rule's
       markers inside their own window.
     - ``python3 -m lugs.probes`` runs one DRC on all probes, and
       ``tests/test_probes.py`` holds the judge's own cases and that run.
       The fault rule_value_lowered must make the probe fail.
   * - DR-5
     - A generator that refuses a bad cell hides the planted fault.
     - breaks a requirement
     - The generator never refuses geometry that the template allows, and
       the ring and spacing checks run as a later step.
     - ``python3 -m lugs.geometry`` runs after the generator in
       ``make cells``, with ``tests/test_rings.py`` and
       ``tests/test_spacing.py``. The faults ring_segment_opened and
       nodes_under_s_min reach it through a generator patch.
   * - DR-6
     - A cell without rings has untied bodies and cannot be extracted.
     - breaks requirement 5
     - The unringed build keeps the contacted rail strips.
     - ``make unringed`` draws and extracts the unringed central cells,
       and the unringed step of ``.ci/run`` passes them in signoff's drc
       and lvs against the same CDL. ``tests/test_unringed.py`` holds
       their layers to the ringed build less the mid and side strips.
   * - DR-7
     - The energy hand check misses by a factor of 2 to 4.
     - breaks a requirement
     - E_rise is supply energy less C_L * VDD^2, E_fall is supply energy,
       and the hand check doubles the load.
     - The bench ``hand`` of signoff/lugs.toml runs lugs_inv_1 at its FO4
       load and at twice that load at both corners, and signoff holds the
       rising difference to C1 * VDD^2 within 2 %, the falling one under
       5 % of it and E_rise above E_fall. ``tests/test_energy.py`` runs
       the same check on the extracted lugs_nand2_1 of the test cases.
   * - DR-8
     - 7 x 7 flip-flop constraint tables overrun the characterisation
       budget.
     - breaks the CI limit
     - 4 x 4 constraint tables and bisection inside one ngspice process.
     - The characteriser runs each arc's 49 grid points in one ngspice
       process with ``alter``. The flip-flop tables are not built yet and
       come with lugs_dfrbp_1 (build order step 6).
   * - DR-9
     - Faults and benches overrun the sign-off budget.
     - breaks the CI limit
     - One budget line per fault and bench, and generator faults that
       rebuild only the patched cell.
     - ``python3 -m lugs.generate CELL`` rebuilds that cell alone
       (``tests/test_generate.py``), and every generator fault of
       signoff/lugs.toml builds only its cell. The signoff run with faults
       is timed in doc/ci_budget.rst.
   * - DR-10
     - The platform's 0.42 um Metal2 pitch meets a pin only every 3.36 um.
     - degrades routing
     - Tracks from the template.
     - ``block/flow.tcl`` lays Metal2 and Metal4 tracks at 0.48 um from
       0.24 um and Metal1, Metal3 and Metal5 at 0.42 um from 0.21 um, and
       ``tests/test_block.py`` holds them to the template. The detailed
       router ends with no violation and signoff's routed check passes.
   * - DR-11
     - The kit Liberty's 16 % difference was attributed to the wrong figure.
     - text
     - Corrected in section 9.2 of the architecture.
     - No test. It is a correction of the text.

3 Second review cases
=====================

The four cases of the second review of the plan are findings DR-12 to
DR-15 of the design review. Their state is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 34 28 28

   * - finding
     - failing case
     - state
     - covered by
   * - DR-12 (case 1)
     - Sizing each cell at four copies of its own input lets the FO4 rule
       accept ever smaller devices, so that critical charge falls below
       the kit's.
     - Fixed. The critical-charge benches drive every netlist at the kit
       cell's own FO4 load, and each logic cell has its own sizing search
       at that load, which chooses the widths of least energy that meet the
       cell's study rows at both corners, its least critical charge at
       least the kit cell's among them.
     - signoff's qcrit_ratio rows of each logic cell at both corners.
       ``make sizing`` runs the searches outside CI, and
       ``tests/test_sizing.py`` holds the choice to each row just inside
       and just past its limit.
   * - DR-13 (case 2)
     - Same-sense node pairs of the DICE and BCDMR cells may sit at
       minimum Activ space, and a strike on one node at a time never
       upsets them.
     - Not built yet. Each hardened recipe will list its redundant
       same-sense pairs, the spacing check will hold their same-type
       diffusions at least 2.0 um apart, and a bench will strike both
       nodes of a pair together.
     - signoff/pending row plan:case:same_sense_pairs.
   * - DR-14 (case 3)
     - Solid-tap fill gives about 68 % Activ on a core at 45 %
       utilisation, over AFil.g1 and AFil.g3.
     - Fixed. lugs_fill_2 is two sites of ring with an empty interior, and
       the one-site solid lugs_fill is kept for odd gaps.
     - ``tests/test_density.py`` runs the kit's density rules on a tiled
       array of about 1 mm at 45 % utilisation. The solid fill gives 68.4 %
       Activ with AFil.g1 and AFil.g3 markers, the ring fill 40.1 % with
       none (``python3 -m lugs.density``). At 65 % utilisation the solid
       fill gives 58.4 % with one AFil marker and the ring fill 39.8 % with
       none.
   * - DR-15 (case 4)
     - The LEF has no antenna areas and the library no antenna diode, so a
       router cannot see or repair a long net on a gate.
     - Fixed. The LEF writer gives each input pin ANTENNAGATEAREA and
       each output pin ANTENNADIFFAREA from the nets of the built GDS.
       lugs_diode is drawn on the template and its LEF class is CORE
       ANTENNACELL. The block flow runs antenna repair, and the kit's
       antenna rules judge the reach block, whose input pins sit 604.8 um
       from its core.
     - ``tests/test_lef.py`` holds lugs_inv_1's input to (0.64 + 1.12) x
       0.13 = 0.2288 um2 and its output to 0.5984 um2, and OpenROAD reads
       the same areas back. ``make antenna`` (the antenna step of
       ``.ci/run``) routes the reach block without repair, with 50
       violations of the kit's rules, and with repair, with none. The
       fault lef_gate_area_dropped must make the repaired route fail.

4 Review of the changes for the second review
=============================================

The findings DR-16 to DR-19 came from reading the changed plan. Their
state is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 34 28 28

   * - finding
     - failing case
     - state
     - covered by
   * - DR-16
     - A net driven by a cell is allowed far more metal than the ratio of
       200, so antenna repair inserts no diode, the filler leaves no site
       for one, and signoff's routed check fails on an unused lugs_diode.
     - Fixed. The SEC-DED block places lugs_diode on each of its 38
       input bits. The flow runs antenna repair, held to diodes, between
       global routing and filler placement. The diode is an n-diode
       inside the ptap ring, and its pin carries ANTENNADIFFAREA of
       0.3864 um2.
     - signoff's routed check finds lugs_diode used, and
       ``tests/test_block.py`` holds the flow's order. On the reach block
       repair inserts 7 diodes and the kit's rules then find no
       violation (LUGS routed block, section 5).
   * - DR-17
     - A 45 % array of LUGS cells holds about 2.3 % GatPoly against GFil.g's
       15 %, whichever fill is used.
     - Fixed. lugs_fill_2 carries field GatPoly in both ring interiors,
       Gat.d inside the ring Activ, and the array is judged on AFil and
       GFil only. The README states the utilisation limit.
     - ``tests/test_density.py`` runs the kit's density deck on 1 mm
       arrays. At 45 % the ring fill gives 24.9 % GatPoly with no AFil or
       GFil marker and the solid fill 4.1 % with a GFil.g marker. The
       ring fill holds GFil.g up to 76.0 % and fails it at 79.2 %.
   * - DR-18
     - A DICE node struck alone never upsets, so every single-node search
       of a DICE cell would be a miss with no cell figure.
     - Fixed for single nodes. The critical-charge search tries the top
       of its range first and reports "no upset up to 1000 fC" as its own
       reason on the miss list. The DICE pair strike comes with the
       hardened cells.
     - ``tests/test_study.py`` runs the bench on a node whose edge lies
       just over 1000 fC and judges a search that never upsets, and both
       are misses with that reason. signoff's qcrit_misses rows count the
       misses of each central cell.
   * - DR-19
     - Two 1 % brackets of a critical-charge search can move a device
       width by two grid steps.
     - Fixed. The bisection narrows to 0.2 % within at most 30
       iterations, and the least over nodes and states is tested with
       unequal values in both orders.
     - ``tests/test_study.py`` judges brackets of 0.19 % and 0.21 % and a
       search of 31 iterations. The fault least_not_reported must make the
       least test fail.

5 Faults found by the first review of the library
=================================================

Four faults were found by using the library as a new user would, by a
random draw of 60 damaged rings (seed 20261222) and by reading the plan's
changes. Their state is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 34 28 28

   * - fault
     - failing case
     - state
     - covered by
   * - 1
     - In a cell with no devices the ring check asked only for one piece of
       tap per band, so a lugs_fill_2 ring cut across once passed. Eight of
       the 60 damaged cells survived, all of them lugs_fill_2.
     - Fixed. A device-less cell that is not solid is held to a closed loop
       around the interior inside its strips, as a logic cell is held
       around its devices. lugs_fill alone is held to one piece per band.
     - ``tests/test_rings.py`` builds the eight survivors (m03, m17, m21,
       m31, m39, m46, m52 and m56, listed in
       ``tests/cases/rings/fill_2_cuts.txt``) from the generated cell, and
       each fails with RING OPEN. Eight edits that keep both rings closed
       (``fill_2_harmless.txt``) pass, among them the stub of section 6.
   * - 2
     - A side strip cut inside a row is closed by the neighbour's strip, so
       only a row end shows it, and the row check had put one cell kind at
       the row ends.
     - Fixed. Each cell kind, fill cells included, starts and ends both
       rows of two row pairs, once drawn and once mirrored.
     - ``tests/test_rings.py`` cuts a side strip of lugs_nand2_1 and three
       side strips of lugs_fill_2, and each fails in exactly the two row
       pairs that end on the cut cell.
   * - 3
     - ``make`` stopped at its first Python step on a machine without
       gdstk, because nothing installed ``requirements.txt``.
     - Fixed. Every make target that runs Python first installs the pinned
       packages into the interpreter that ``PYTHON`` names.
     - ``tests/test_setup.py`` runs ``make gds`` in a new virtual
       environment without site packages. A whole ``make`` in such an
       environment ended in SIGNOFF OPEN with exit 0 at commit a018db1.
   * - 4
     - The fill cells carried no GatPoly, so a 45 % array of LUGS cells
       held far less than GFil.g's 15 %, whichever fill was used.
     - Fixed, as DR-17 in section 4.
     - ``tests/test_density.py``, with the figures of DR-17.

6 Review of the changes for storage cells and the shared strike
===============================================================

The findings DR-20 to DR-24 came from reading the plan as changed for
lugs_dfrbp_1, masked node-states, the well model, the shared strike, the
registered block and the redundant cells, and from working cases on
sg13g2_dfrbp_1 in ngspice. The random draw of 80 damaged rings of the same
review (seed 20261223) flagged one harmless change, which is the last row.
Their state is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 30 10 25 25

   * - finding
     - failing case
     - severity
     - state
     - covered by
   * - DR-20
     - Struck at 1000 fC, sg13g2_dfrbp_1 keeps its stored value in 48 of
       80 node-states, so no flip-flop could meet qcrit_misses = 0. A
       forced operating point of a storage node is steady, so the plan's
       test of a masked node-state could not serve a storage cell.
     - blocks the library
     - Fixed for the logic cells. The bench forces each struck node to
       the other rail in an operating point of the same state, and a
       node-state whose outputs all stay within 10 % of the supply of
       their rail is masked. A masked node-state is still searched. When
       it never upsets, it is printed on the miss list as "masked, no
       upset up to 1000 fC" and counted as qcrit_masked. The storage
       cells' test, which holds the node at the other rail for 1 ns and
       reads the stored value 2 ns after release, comes with the study of
       lugs_dfrbp_1 (build order step 8).
     - ``tests/test_study.py`` runs a masked node-state, one that is not
       masked and never upsets, a masked one that upsets at 6 fC, and a
       forced operating point that ngspice cannot solve, and judges
       outputs just inside and just past 10 % of their rail. signoff's
       qcrit_misses rows of every logic cell at both corners, which
       lugs_mux2_1 meets with its consensus NMOS (hardening study,
       section 2). The flip-flop's row stands in signoff/pending.
   * - DR-21
     - The flip-flop study at three builds, two corners and the shared
       strike takes about 30 minutes on 2 cores, against 6 minutes planned
       for all study benches.
     - breaks the CI limit
     - Not built yet. The unringed build of a storage cell runs only the
       well model and the spacing figures in CI, a masked node-state
       costs one run, and the shared strike runs at lambda 1.0 um only.
     - The CI step times of doc/ci_budget.rst, measured when the
       flip-flop study is built (build order step 8).
   * - DR-22
     - With both bare nodes at VDD, a shared strike that pulls each
       neighbour away from its own level agrees with the right rule, so
       the hand check could not see the sense error that turns RCC's gain
       into a loss.
     - degrades the study
     - Not built yet. The pull will follow the diffusion type only, and
       the hand check will add a neighbour held at 0 V and a p-diffusion
       point.
     - signoff/pending row lugs:spec:hand_shared_fraction, and the fault
       of the level-based rule, both with the shared strike (build order
       step 8).
   * - DR-23
     - The least same-type distance of an RCC pair stays under R_max when
       only the n facing is moved away, so the planted fault would pass.
     - degrades the fault
     - Not built yet. The spacing check will hold the n-to-n and the
       p-to-p distance of each RCC pair to R_max apart.
     - The RCC fault entry, added with lugs_dfrbp_1 (build order step 7).
   * - DR-24
     - Redundant partners beyond 3 lambda receive no shared charge, so a
       DICE cell with pairs at 3.05 um, or any DICE at lambda 0.5 um,
       shows no upset at 1000 fC and gives no figure.
     - degrades the next release
     - Not built yet. Listed redundant partners are never cut off, and a
       shared search with no upset at 1000 fC is reported as a bound.
     - The DICE study's tests, with lugs_dice_1 (build order step 10).
   * - ring stub
     - A piece of ntap Activ 10 nm deep on the inner side of lugs_fill_2's
       right ntap strip, at (0.800, 2.675) to (0.810, 2.880) um, failed
       the ring check although the ring stays closed, because a ring with
       no device was held to a whole interior box. lugs_diode's empty ntap
       ring behaved alike.
     - false alarm of a check
     - Fixed. A device-less ring is judged on the part of its interior
       box that its tap leaves uncovered, which must lie inside the
       ring's holes. Tap over the whole interior fails, since it leaves no
       loop to show.
     - ``tests/test_rings.py`` builds case h08 of ``fill_2_harmless.txt``
       and the stubs of ``stub_harmless.txt`` (lugs_nand2_1, lugs_diode
       and lugs_fill_2), which pass alone and in the rows, and the stubs
       with cuts or a filled interior of ``stub_cuts.txt``, which fail
       with RING OPEN. Every case of ``fill_2_cuts.txt`` still fails.
