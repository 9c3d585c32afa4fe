.. ==============================================================
..  hardening.rst  Hardening study of the central LUGS cells
.. ==============================================================

=============================
LUGS hardening study
=============================

1 Design of the study
=====================

The study measures what a single-event strike takes to upset each logic
cell. It runs on three extracted netlists of each cell, the LUGS cell, its
unringed build and the kit cell that it is compared with. The central cells
are lugs_inv_1, lugs_nand2_1 and lugs_aoi21_1, against sg13g2_inv_1,
sg13g2_nand2_1 and sg13g2_a21oi_1. The cells of build order step 5,
lugs_nor2_1, lugs_oai21_1, lugs_inv_4, lugs_buf_2 and lugs_mux2_1, run the
same bench against sg13g2_nor2_1, sg13g2_o21ai_1, sg13g2_inv_4,
sg13g2_buf_2 and sg13g2_mux2_1. The specification holds the figures of all
eight cells to the same limits. lugs_tie is studied alone, because the kit
has no cell with both ties.

The unringed build has the same devices and wiring as the LUGS cell. It
keeps the contacted rail strips and drops the mid and side strips of both
rings (``make unringed``). Its wells are therefore still tied, and signoff
passes it in drc and lvs against the same CDL. signoff extracts all three
netlists, the kit cells by name.

Each cell drives a fixed load of four times the typical capacitance of the
kit cell's first input in the kit's typical Liberty. The same load serves
the LUGS cell, its unringed build and the kit cell at both corners, so
that a smaller cell cannot shrink its own load.

The loads are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - LUGS cell
     - kit cell
     - kit first input
     - load (fF)
   * - lugs_inv_1
     - sg13g2_inv_1
     - A
     - 11.47
   * - lugs_nand2_1
     - sg13g2_nand2_1
     - A
     - 11.54
   * - lugs_aoi21_1
     - sg13g2_a21oi_1
     - A1
     - 12.06
   * - lugs_nor2_1
     - sg13g2_nor2_1
     - A
     - 12.16
   * - lugs_oai21_1
     - sg13g2_o21ai_1
     - A1
     - 13.49
   * - lugs_inv_4
     - sg13g2_inv_4
     - A
     - 44.88
   * - lugs_buf_2
     - sg13g2_buf_2
     - A
     - 10.48
   * - lugs_mux2_1
     - sg13g2_mux2_1
     - A0
     - 11.12
   * - lugs_tie
     - none
     - none
     - 11.47, the inverter's

2 Strike bench
==============

A double-exponential current
I(t) = Q / (tf - tr) * (exp(-t/tf) - exp(-t/tr)) strikes one node at a
time. A node is every net with source or drain diffusion except the rails
and the driven inputs. A strike on n-diffusion pulls its node down and is
tried in every input state in which the node is at 1. A strike on
p-diffusion pulls its node up and is tried in every state in which the
node is at 0. A node is struck only with the diffusion types that it has
in the layout. An upset is any output crossing VDD / 2.

The critical charge is found by bisection in ngspice, one process for each
node, state and sense. The top of the range is tried first and then the
bottom. The bisection halves the range on a log scale until the bracket is
narrow enough, and every trial is printed. The verdict is then judged again
in Python from the printed trials. The least charge that upset is the
critical charge of that search.

The bench values are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - value
     - setting
   * - pulse rise time tr
     - 5 ps
   * - pulse fall time tf
     - 50 ps
   * - strike time
     - 100 ps after the operating point
   * - simulated time
     - 700 ps, twelve fall times after the strike
   * - largest time step
     - 2 ps
   * - search range
     - 0.01 fC to 1000 fC
   * - bracket width
     - 0.2 %
   * - iterations
     - at most 30, 13 needed

The width is tighter than one figure needs, because the study compares two
searches, and two brackets of 1 % could move a device width by two grid
steps (DR-19).

A search is a miss when the top of the range does not upset ("no upset up
to 1000 fC"), when the bottom already upsets, when its trials contradict
each other, or when it has not narrowed within the iteration count. A miss
is printed on the miss list with its reason and is never counted as a
figure. A node that never holds the level its diffusion could upset, as
both outputs of lugs_tie, is reported as not struck.

A node-state in which the node's level cannot change any output is
logically masked. Before the searches, the bench runs an operating point
of each struck node-state in which a voltage source forces the node to the
rail that its strike pulls it towards. When every output then stays within
10 % of the supply of the rail that it holds unforced, the node-state is
masked. A masked node-state is still searched, and a masked one that upsets
gives its figure like any other. One that shows no upset up to 1000 fC is
printed on the miss list as "masked, no upset up to 1000 fC", with the
largest output excursion of its top trial, and is counted as qcrit_masked
apart from qcrit_misses. An operating point that ngspice cannot solve, or
an output level that is not printed, fails the bench.

lugs_mux2_1 is the cell with masked node-states. Its select inverter
drives Sb, and Sb is struck once in each of the eight input states. With
the inputs taken in the order A0, A1, S, six of these strikes give no
upset up to 1000 fC, the n-strikes in states 000, 010 and 110 and the
p-strikes in states 001, 011 and 111. In each of them A0 equals A1, so the
level of Sb cannot change X, and all six are masked.

The kit's select gate pulls nx down through (Sb and A0) or (S and A1),
which is right only while Sb is the inverse of S. In sg13g2_mux2_1, with Sb
forced to 0 in state 110, neither network conducts, nx is held only by the
leakage of the off devices, and the operating point leaves it high, so X
falls. A strike holds nx for the few hundred picoseconds that Sb stays low,
so it does not upset, and the kit cell keeps that node-state as its one
miss, with the other five masked, at both corners. lugs_mux2_1 adds the
consensus term (A0 and A1) to the pull-down, one NMOS on A1 between n1 and
VSS. The function is unchanged, and nx is held low in state 110 whatever
the level of Sb. In state 001 nx floats as in the kit cell, and leakage
leaves it on the side that keeps X, so that strike is masked too.

The consensus NMOS gives n1 a third device, so the NMOS row is cut after
it and n1 takes two contact columns joined over a VSS column. A1 reaches
the consensus gate over the PMOS row on a third Metal1 lane, and the cell
grows from 12 to 14 sites. Two other forms were studied and left. A select
gate whose pull-up is the dual of its pull-down, drawn at commit 6044f54,
has no miss, but at the 12 of its 48 sizing points that ran (commit
8709b5e) its energy ratio was 1.20 to 1.25 and its slow-corner leakage
ratio 1.108 to 1.170. A pre-layout trial on the extracted netlist at
commit bc4f243 put the consensus device on A0 between n3 and VSS instead,
and its slow-corner energy ratio came out at 1.152.

3 Critical charge
=================

The cell figure is the least critical charge over every node and state.
The bench ``study_CELL`` of signoff/lugs.toml prints it for each netlist,
with the ratio of the LUGS cell to the kit cell (qcrit_ratio), the count of
misses (qcrit_misses) and the count of masked node-states that never upset
(qcrit_masked). signoff runs the benches at both corners and holds
qcrit_ratio to at least 1.0 and qcrit_misses to 0. After each run
the bench records every search in build/study, and ``make hardening``
writes the tables below from those records.

.. include:: hardening/critical_charge.rst

4 Hand check
============

A node with no restoring device is a plain capacitance, so the strike bench
must find C * VDD / 2 for it. The bench ``hand`` strikes a bare 10 fF node
held at VDD by a 1 TOhm resistor, and signoff holds the ratio of its
critical charge to C * VDD / 2 (hand.qcrit_cap_ratio) between 0.95 and
1.05 at both corners. The unit tests run the same bench on nodes whose
edge lies just under and just over 1000 fC.

5 Node spacing
==============

For every node the study measures on the GDS the least distance from its
n-diffusion to ptap and from its p-diffusion to ntap, on the built cell,
the unringed build and the kit cell's GDS. For lugs_tie it also gives the
least distance from the n-diffusion of one output to the p-diffusion of
the other. Inner nodes carry no label in either library, so each takes the
name of the CDL net whose devices it matches.

.. include:: hardening/spacing.rst

6 Energy, delay and leakage
===========================

The same benches drive each input of the three netlists with a 50 ps slew
(20 % to 80 %) at the fixed load. The other inputs sit at the first state,
in counting order, in which that input alone switches the output, so the
LUGS cell and the kit cell share their arcs. The input rises and falls
once, and each output edge has a settling window of 1 ns.

E_rise is the supply energy of the rising output less C_L * VDD^2, which
the load takes. E_fall is the supply energy of the falling output. The
leakage of the state after each edge is taken off over its window. The
input's own gate charge is not counted, because its source supplies it.
Standby leakage is the supply current times VDD in each input state.
E_fall comes out slightly below zero on some arcs. The rising input
couples charge onto the output through the gate-drain capacitance, and
part of it flows back into VDD through the PMOS before that device turns
off.

signoff holds three ratios of the LUGS cell to the kit cell at both
corners. The energy ratio is that of E_rise + E_fall of the LUGS cell's
slowest arc, at most 1.15. The leakage ratio is that of the mean leakage
over the input states, at most 1.10. The delay ratio is the greatest over
arcs and both edges of the LUGS delay over the kit delay of the same arc
and edge, at most 1.5.

The energy figures are checked by hand on lugs_inv_1 at its load C1 and at
2 * C1. The rising supply energy must grow by C1 * VDD^2 within 2 %, the
falling one by less than 5 % of it, and E_rise must exceed E_fall. The
bench ``hand`` prints these three figures, and signoff holds them at both
corners.

.. include:: hardening/energy.rst

7 Sizing
========

Each logic cell has its own width search at the kit cell's FO4 load
(``make sizing CELL=CELL``, ``python3 -m lugs.study.sizing``). The search
draws the cell at every point of a fixed grid of widths, writes a copy of
the cell's CDL with each device at the width of the gate that draws it,
and extracts the variant with ``signoff extract`` against that copy, so
that LVS holds every device to its drawn width. The study's strike and
energy benches then run on the variant and on the kit cell at both CI
corners, one ngspice thread a run. A parameter of the grid sets a whole
row or single gates, so that the devices of a stack or of an inner stage
take their own widths. The bounds are the cell's own study rows of the
specification, read from the locked limits, so the search holds the same
figures to the same numbers as signoff. The chosen point is the one of
least energy ratio, at its worse corner, among the points that meet every
binding row at both corners.

The widths run from 0.64 um, where a signal column of the template still
holds two contacts, to the template's NMOS_WIDTH_MAX of 0.78 um and up to
1.44 um for the PMOS. No cell has a gate longer than 0.13 um. lugs_oai21_1
met its leakage row with narrower devices, so the kit o21ai's 0.15 um
gates were not needed.

The chosen widths and their ratios to the kit cell are given in the
following table. The energy, leakage and delay ratios are those of the
study rows. The stretch row energy_goal asks for an energy ratio of at
most 1.0.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 10 10 10 10 8

   * - cell
     - chosen widths (um)
     - points
     - Qcrit typ, slow
     - energy typ, slow
     - leakage typ, slow
     - delay typ, slow
     - goal
   * - lugs_inv_1
     - Wn 0.64, Wp 1.12
     - 104
     - 1.000, 1.000
     - 1.019, 1.019
     - 0.964, 0.962
     - 1.103, 1.126
     - missed
   * - lugs_nand2_1
     - Wn 0.76, Wp 0.96
     - 35
     - 1.007, 1.004
     - 0.958, 0.958
     - 0.898, 0.898
     - 1.105, 1.117
     - met
   * - lugs_aoi21_1
     - Wn 0.64, Wp 1.16
     - 35
     - 1.016, 1.013
     - 0.989, 0.989
     - 0.998, 0.994
     - 1.147, 1.165
     - met
   * - lugs_nor2_1
     - Wn 0.64, Wp 1.28 on A at VDD and 1.04 on B at Y
     - 36
     - 1.003, 1.001
     - 1.013, 1.017
     - 1.002, 0.972
     - 1.111, 1.135
     - missed
   * - lugs_oai21_1
     - Wn 0.64, Wp 1.04
     - 25
     - 1.018, 1.007
     - 0.849, 0.853
     - 1.011, 0.821
     - 1.118, 1.120
     - met
   * - lugs_inv_4
     - Wn 4 x 0.72, Wp 4 x 1.13
     - 24
     - 1.003, 1.000
     - 0.947, 0.947
     - 0.999, 0.999
     - 1.011, 1.014
     - met
   * - lugs_buf_2
     - first stage Wn 0.64, Wp 1.12, output stage 2 x 0.74 and 2 x 1.12
     - 9
     - 1.053, 1.042
     - 0.946, 0.947
     - 1.022, 1.029
     - 0.978, 0.975
     - met
   * - lugs_mux2_1
     - select inverter Wn 0.64, Wp 0.84, complex gate Wn 0.64, Wp 1.36 on S and 1.2 on Sb at VDD and 1.0 at
       nx, consensus Wn 0.64, output inverter 0.74 and 1.12
     - 9
     - 1.033, 1.013
     - 0.897, 0.891
     - 1.035, 1.032
     - 1.072, 1.079
     - met

The critical charge decides each choice. In lugs_inv_1, lugs_nor2_1 and
lugs_inv_4 the least critical charge is the n-diffusion strike on the high
output, which the PMOS restore, so Wp cannot fall and the energy follows.
lugs_inv_1 needs Wp 1.12 um to reach the kit inverter's 25.53 fC, and with
Wn at the template's least width of 0.64 um its energy ratio stays at
1.019. lugs_nor2_1 restores its high output through the PMOS stack, whose
device at Y adds to the output's capacitance and whose device at VDD does
not. The stack of 1.28 um at VDD and 1.04 um at Y keeps the critical
charge with less output capacitance than two devices of 1.12 um, and
lowers the energy ratio from 1.034 to 1.013, short of the goal. In
lugs_nand2_1 the least is the p-diffusion strike on the low output,
restored through the NMOS stack, so Wn rises to 0.76 um while Wp falls to
0.96 um. lugs_inv_4 and lugs_oai21_1 met their failing rows, a critical
charge 0.2 % short and a leakage 0.4 % over, with the smaller energy that
the narrower devices bring. lugs_mux2_1's search holds the
select inverter, the inner NMOS and the PMOS at nx at the widths of its
earlier search and varies the two PMOS at VDD. The energy row reads the
slowest arc. A PMOS of 1.36 um on S speeds the S arc until the A1 arc is
the slowest, 130.5 ps against 127.5 ps on its falling edge at
typ_1p20V_25C, and the A1 arc's energy ratio is 0.897. The S arc itself
spends 1.13 times the kit cell's energy per cycle, because Sb and its lane
switch with it, and the row does not see that. The least critical charge,
the n-strike on n3 in state 010, is restored through the same PMOS, so
the narrower points miss the critical-charge row at slow_1p08V_125C. The
chosen point lies at the top of the grid for that device.
Several choices meet the critical-charge row
with the least margin that the 0.2 % bracket of the search can show, which
the table gives as 1.000.

Each search of lugs_inv_1, lugs_nand2_1, lugs_aoi21_1, lugs_oai21_1,
lugs_inv_4 and lugs_buf_2 also measured the widths that the recipe held
before it. At those widths its four ratios at both corners agree with
those of signoff's study benches at commit 4e517c8 within 0.00001, among
them lugs_inv_4's critical-charge ratios of 0.9986 and 0.9972 and
lugs_oai21_1's leakage ratio of 1.104, so the search and signoff measure
the same figures. The grid of lugs_nor2_1 holds no point at its former
widths.

The table and plot of each search follow, each from the run that it names.

.. include:: hardening/sizing/lugs_inv_1.rst

.. image:: hardening/sizing/lugs_inv_1.png
   :width: 90 %

.. include:: hardening/sizing/lugs_nand2_1.rst

.. image:: hardening/sizing/lugs_nand2_1.png
   :width: 90 %

.. include:: hardening/sizing/lugs_aoi21_1.rst

.. image:: hardening/sizing/lugs_aoi21_1.png
   :width: 90 %

.. include:: hardening/sizing/lugs_nor2_1.rst

.. image:: hardening/sizing/lugs_nor2_1.png
   :width: 90 %

.. include:: hardening/sizing/lugs_oai21_1.rst

.. image:: hardening/sizing/lugs_oai21_1.png
   :width: 90 %

.. include:: hardening/sizing/lugs_inv_4.rst

.. image:: hardening/sizing/lugs_inv_4.png
   :width: 90 %

.. include:: hardening/sizing/lugs_buf_2.rst

.. image:: hardening/sizing/lugs_buf_2.png
   :width: 90 %

.. include:: hardening/sizing/lugs_mux2_1.rst

.. image:: hardening/sizing/lugs_mux2_1.png
   :width: 90 %

8 Well-lift model
=================

The well-lift model is a model and not a simulation of the well. Each
device's body is its own node, joined to its rail through every tap strip
that faces it. A strip faces a device where their projections overlap
along the strip, so the rail and mid strips face the devices above and
below them and the side strips face the devices beside them. Each facing
strip ties the body through a rectangle of well (sheet resistance times gap
over facing width), in series with the silicided tap path from the strip to
its nearest contact and the contact itself, and the ties are in parallel.
A stretch of strip that the device sees only through other Activ, of a tap
or of another device, ties nothing, so a side strip ties only the
outermost devices of a row. All lengths are measured on the GDS. A strike
adds a second pulse of equal charge into the struck device's body, holes
into the p-well or electrons into the NWell. The onset charge is the least
strike at which the body rises 0.6 V past the struck device's source. At
0.6 V the kit's 0.74 um sg13_lv_nmos passes 0.6 nA through its body
junction, so this marks the start of injection at 25 C and not a clamp.
The model has no well capacitance, no substrate path and no bipolar gain,
so its figures rank layouts against each other rather than predict upset
rates. The 0.6 V threshold is used at the slow corner's 125 C as well,
where the junction turns on earlier.

The constants of the model are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - constant
     - value
     - range
     - source
   * - p-well sheet resistance
     - 3000 Ohm/sq
     - none
     - SG13G2 Layout Rules, section 6.5 (nmosi and nmosiHV), note 4
   * - NWell sheet resistance
     - 1000 Ohm/sq
     - 500 to 2000
     - assumed, the kit documentation gives no NWell figure
   * - tap sheet resistance
     - 7 Ohm/sq
     - 7 to 79
     - assumed as the salicided Rsil of the SG13G2 Process Specification,
       section 2.7, up to the unsalicided pSD Activ RSPSD0 of section 2.13
   * - contact resistance
     - 17 Ohm
     - none
     - SG13G2 Process Specification, section 2.14, RCM1PSD and RCM1NSD
   * - forward voltage
     - 0.6 V
     - 0.5 to 0.7
     - assumed turn-on of the source junction at 25 C

The study benches print the onset charge of the LUGS cell, its unringed
build and the kit cell with the nominal constants, and signoff prints
their ratio against the specification's stretch goal of 10. The figures
of this section come from ``make well WORKERS=3``, which runs ``python3 -m
lugs.study.well --workers 3``, at commit bf3f51e, at the typical corner.
lugs_mux2_1 was redrawn with its consensus NMOS after that run, so its
rows below are of the 12-site cell. The study bench of ``signoff run
signoff/lugs.toml`` at commit b029122 gives the 14-site cell a
well_lift_ratio of 1.050 at typ_1p20V_25C and 1.027 at slow_1p08V_125C.

The ties of the NMOS of lugs_inv_1 with the nominal constants are given in
the following table. The unringed build keeps the VSS rail strip alone, so
its NMOS body is the 1244 Ohm of that strip. The four ties in parallel give
441 Ohm.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - strip
     - gap (um)
     - facing (um)
     - tap path (um)
     - tie (Ohm)
   * - VSS rail strip, below
     - 0.33
     - 0.81
     - 0.22
     - 1244
   * - mid ptap strip, above
     - 0.58
     - 0.81
     - 2.45
     - 2280
   * - left side strip
     - 0.39
     - 0.64
     - 0.75
     - 1880
   * - right side strip
     - 0.42
     - 0.64
     - 0.75
     - 2021

The least onset of each netlist with the nominal constants is given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - cell
     - LUGS cell (fC)
     - unringed build (fC)
     - kit cell (fC)
     - ratio
   * - lugs_inv_1
     - 89.79
     - 31.65
     - 24.00
     - 2.84
   * - lugs_nand2_1
     - 52.27
     - 32.41
     - 24.99
     - 1.61
   * - lugs_aoi21_1
     - 44.04
     - 32.97
     - 20.07
     - 1.34
   * - lugs_nor2_1
     - 61.01
     - 32.97
     - 24.99
     - 1.85
   * - lugs_oai21_1
     - 47.77
     - 33.06
     - 28.13
     - 1.45
   * - lugs_inv_4
     - 55.37
     - 32.78
     - 24.82
     - 1.69
   * - lugs_buf_2
     - 58.00
     - 32.92
     - 24.85
     - 1.76
   * - lugs_mux2_1
     - 27.73
     - 26.96
     - 25.53
     - 1.03

The ratio to the unringed build at each end of the ranges, with the other
constants nominal, is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - cell
     - NWell 500 Ohm/sq
     - NWell 2000 Ohm/sq
     - tap 79 Ohm/sq
     - forward 0.5 V
     - forward 0.7 V
   * - lugs_inv_1
     - 2.84
     - 4.75
     - 2.51
     - 2.83
     - 2.86
   * - lugs_nand2_1
     - 1.57
     - 3.17
     - 1.66
     - 1.85
     - 1.45
   * - lugs_aoi21_1
     - 1.34
     - 2.13
     - 1.37
     - 1.52
     - 1.21
   * - lugs_nor2_1
     - 1.88
     - 2.45
     - 1.87
     - 2.10
     - 1.69
   * - lugs_oai21_1
     - 1.45
     - 2.67
     - 1.49
     - 1.64
     - 1.33
   * - lugs_inv_4
     - 1.69
     - 2.71
     - 1.42
     - 1.69
     - 1.69
   * - lugs_buf_2
     - 1.76
     - 2.75
     - 1.48
     - 1.76
     - 1.76
   * - lugs_mux2_1
     - 1.03
     - 1.41
     - 1.02
     - 1.03
     - 1.04

The stretch goal of 10 is not met. The rings help most where a device
faces all four strips of its ring. The NMOS of lugs_inv_1 is tied to the
VSS rail strip, the mid ptap strip and both side strips, its body
resistance falls from 1244 Ohm to 441 Ohm, and its onset rises from
31.65 fC to 89.79 fC. Its PMOS is tied to all four ntap strips, its body
falls from 1072 Ohm to 147 Ohm, and its least onset rises from 37.10 fC to
305.82 fC.

A side strip ties only the outermost devices of a row, because the other
devices see it through Activ. In lugs_aoi21_1, lugs_oai21_1, lugs_inv_4
and lugs_buf_2 an inner NMOS keeps only the rail and mid strips, 674 Ohm
to 737 Ohm, where each NMOS of their unringed builds has 1134 Ohm to
1187 Ohm. Such a device sets the least onset of lugs_aoi21_1, lugs_inv_4
and lugs_buf_2. The ratios of lugs_inv_4 and lugs_buf_2, 1.69 and 1.76,
follow the body resistances of the devices that set the two onsets,
1187 Ohm and 1186 Ohm in the unringed builds against 702 Ohm and 674 Ohm.
The inner NMOS of lugs_buf_2 also faces 0.10 um of a side strip past its
narrower neighbour. That tie is 26 kOhm and lowers its body by 3 %.

In a series stack the onset rises less than the body resistance falls.
The struck device's source is then the node inside the stack, which the
strike pulls along through the device when it is on, so part of the lift
comes from the source side. Each NMOS of lugs_nand2_1 faces one side
strip and its body falls from 1187 Ohm to 490 Ohm, yet its least onset
rises only from 33.29 fC to 52.27 fC. The least onset of the unringed
lugs_nand2_1 is a PMOS strike at 32.41 fC, so its ratio is 1.61. The
bodies of the PMOS stack of lugs_nor2_1 fall from 834 Ohm to 182 Ohm and
191 Ohm, and its least PMOS onset rises only from 47.91 fC to 61.01 fC,
which sets the ratio of 1.85. The NMOS of lugs_nor2_1 are in parallel, and
their least onset rises from 32.97 fC to 71.81 fC, in step with their body
resistance of 1187 Ohm against 546 Ohm. lugs_aoi21_1 and lugs_oai21_1 reach 1.34 and 1.45.
lugs_mux2_1 is the extreme case at 1.03. Its least onset is a strike on
nx in state 101 on the NMOS with gate A0, whose source n1 is held by no
other device in that state and follows nx down. The body of that NMOS
falls from 824 Ohm to 544 Ohm and barely moves the onset. Against the kit
cells, whose NMOS are tied only to the VSS rail strip 0.40 um to 0.55 um
away, the LUGS cells need 1.09 (lugs_mux2_1) to 3.74 (lugs_inv_1) times
the charge.

Three searches of the LUGS cells find no onset up to 1000 fC. Each is a
PMOS strike on the inner node of a PMOS stack, on the device whose source
is VDD (n1 of lugs_nor2_1, p1 of lugs_oai21_1 and p5 of lugs_mux2_1). The
least onset is taken over the other strikes.

At an NWell sheet resistance of 2000 Ohm/sq the ratios rise to between
1.41 (lugs_mux2_1) and 4.75 (lugs_inv_1). The PMOS of the unringed build,
tied only to the VDD rail strip 0.69 um to 1.01 um away, then reach
1.0 kOhm to 2.4 kOhm, and a PMOS strike sets its least onset at 16.5 fC
to 24.3 fC. The ntap ring lowers the onset of a LUGS cell by 8 % at most
(lugs_buf_2, from 58.00 fC to 53.31 fC). At 500 Ohm/sq two cells move.
The ratio of lugs_nand2_1 falls from 1.61 to 1.57, because the lower
sheet resistance lifts the PMOS onset of its unringed build above its
NMOS onset of 33.29 fC. The ratio of lugs_nor2_1 rises from 1.85 to 1.88,
because its own least onset is a PMOS strike. Every other netlist has its
least onset at an NMOS strike.

Every range end has a figure for every cell, and ``make well`` ends
without error. At commit a0ea731 the ngspice run of the unringed
lugs_mux2_1 for a PMOS strike on X in state 101 at 2000 Ohm/sq reported a
singular matrix at node p4. At bf3f51e that run completes and sets the
least onset of the build, 19.63 fC.

With an unsalicided tap (79 Ohm/sq) the ratios of lugs_inv_1, lugs_inv_4
and lugs_buf_2 fall by up to a sixth, to 2.51, 1.42 and 1.48. The mid
strips carry no contact, so their current runs along the strip to a rail
contact, 2.45 um at a width of 0.15 um for the NMOS of lugs_inv_1. The
other cells move by 0.05 at most. A contact on the mid strips would remove
this weakness. It is not drawn in this release.

A lower forward voltage raises the ratios of the stacked cells and a
higher one lowers them, by up to 0.25 (lugs_nor2_1, 2.10 at 0.5 V and
1.69 at 0.7 V). lugs_inv_1, lugs_inv_4, lugs_buf_2 and lugs_mux2_1 move
by 0.02 at most.

9 What the bench cannot show
============================

The compact models have no substrate and no well. A strike in this bench
is a current between a node and its rail, and no part of the circuit sees
where a tap is. The rings therefore cannot change the critical charge of a
single node here, and the LUGS cell and its unringed build give the same
figures within the 0.2 % bracket of the search, as the tables of section 3
show. The differences from the kit cell come from the device widths that
each cell's sizing search chose and from the extracted wiring capacitance
of each layout.

The spacing figures stand for what the bench cannot simulate. A tap near
a diffusion collects the carriers that a strike leaves in the substrate or
well and holds the body potential of the devices nearby, so that the
well-potential lift of a heavy-ion strike stays small. In every built cell
the nearest ptap to an NMOS node is the VSS rail strip, which the unringed
build keeps, so the rings do not change the least n-diffusion-to-ptap
distance. The ntap mid and side strips bring every p-diffusion nearer to
ntap than the VDD rail strip alone. Section 8 turns these distances into a
charge with the well-lift model.
