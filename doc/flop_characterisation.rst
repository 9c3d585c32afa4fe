.. ==============================================================
..  flop_characterisation.rst  Flip-flop characteriser and its vehicle
.. ==============================================================

===============================
Flip-flop characterisation
===============================

1 Design
========

lugs.char characterises a flip-flop from the description that its recipe
carries, a ``FlipFlop`` of lugs/char/flop.py with the clock, data, clear
and output pins. lugs_dfrbp_1 takes ``DFRBP``, the function and pins of
sg13g2_dfrbp_1. Every figure comes from ngspice on the netlist that
``signoff extract`` writes, with the corner table and the transient
options of the combinational characteriser.

The Liberty cell holds the following groups.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - group
     - content
   * - ``ff (IQ, IQN)``
     - next_state D, clocked_on CLK, clear on RESET_B low
   * - Q, Q_N against CLK
     - rising_edge, delay and slew 7 x 7 over CLK slew and load
   * - Q, Q_N against RESET_B
     - clear (Q falls) and preset (Q_N rises), 7 x 7, slowest of the
       four CLK and D states
   * - D against CLK
     - setup_rising and hold_rising, rise and fall, 4 x 4
   * - RESET_B against CLK
     - recovery_rising and removal_rising, 4 x 4
   * - CLK, RESET_B
     - min_pulse_width: CLK high and low, RESET_B low, 4 slews
   * - pins
     - rise and fall capacitance, clock on CLK
   * - internal power
     - CLK to Q and Q_N, RESET_B to Q and Q_N, and CLK with Q unchanged
       for each stored level
   * - leakage
     - each of the 12 legal states of CLK, D, RESET_B and the stored bit

Constraint tables take every other slew of the delay tables (8, 32, 128
and 512 ps), with the constrained pin's slew as index_1. Constraints are
searched at the lightest load of the delay tables.

2 Normal operation
==================

``make lib`` characterises every drawn cell, and a recipe whose ``flop``
field holds a description goes through lugs/char/sequential.py. Recipe
gains that field when lugs_dfrbp_1 is drawn. ``make verilog`` then writes
its model with an always block, the clock and clear delays, and
``$setuphold``, ``$recrem`` and ``$width`` from the typical Liberty.

``make kitflop`` runs the same characteriser on the extracted kit cell.
It writes the following files under build/flop.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - file
     - content
   * - kit/extracted/sg13g2_dfrbp_1.spice
     - the kit cell as ``signoff extract`` gives it
   * - lib/sg13g2_dfrbp_1_CORNER.lib
     - Liberty of each CI corner
   * - verilog/sg13g2_dfrbp_1.v
     - model from the typical Liberty
   * - compare_CORNER.txt
     - figures beside the kit's Liberty
   * - kit.toml
     - scratch sign-off configuration of kind models

``signoff run -j 4 build/flop/kit.toml`` judges the kit cell's views.

3 Constraint searches
=====================

Each table entry is a bisection inside one ngspice run. A ``.control``
loop runs a trial at each end of the bracket and then 10 halvings, and
prints every trial. Python reads the printed trials again, repeats each
verdict from the printed figures, checks that each trial ran at the gap
that its bisection was due, and takes the least working gap. A run that
prints too few trials, a garbled line or another verdict fails, and so
does a bracket whose wide end fails or whose narrow end works.

A race starts in a state whose outputs its late event decides. A trial
works when the following three conditions hold.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - output
     - condition
   * - every output
     - ends within 10 % of the swing of its rail
   * - a switching output
     - crosses half the swing no later than 10 % past its delay in the
       trial at the wide end of the bracket
   * - a standing output
     - moves by no more than 10 % of the swing

The bracket of a race reaches 0.4 ns plus two of its longest edges either
side of zero, doubled at the slow corner. A pulse runs from its own edges
to 0.4 ns plus three edges above them. A pulse that works at its own edges
is stated as that width. Where several start states race for one entry,
the largest constraint is written. These are the states.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - entry
     - start states
   * - setup, hold, recovery
     - the one in which Q switches
   * - removal
     - D high and Q low, so that an early clock edge would raise Q
   * - CLK high and low pulse
     - D opposite the stored bit, for either bit
   * - RESET_B low pulse
     - the bit 1 stored, with each level of CLK and D

The push-out rule puts a constraint at the first clear push-out of the
delay, which sign-off's arcs check accepts within its 30 % test. The kit's
Liberty states its setup and recovery nearer the loss of the value,
section 4.

4 Figures of sg13g2_dfrbp_1
===========================

The tables below are build/flop/compare_CORNER.txt of one ``make kitflop``
run at commit 1fb1b49. Delays are at a CLK slew of 64 ps and the lightest
load, constraints at 32 ps on both pins, and the kit's tables are
interpolated at the same points. The typical corner is given first.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - typ_1p20V_25C
     - lugs.char (ps)
     - kit Liberty (ps)
     - ratio
   * - CLK to Q rise, 5.83 fF
     - 191.1
     - 224.6
     - 0.85
   * - CLK to Q fall, 5.83 fF
     - 190.6
     - 205.4
     - 0.93
   * - CLK to Q_N rise, 5.83 fF
     - 168.4
     - 174.5
     - 0.97
   * - CLK to Q_N fall, 5.83 fF
     - 167.4
     - 187.9
     - 0.89
   * - RESET_B to Q fall, 5.83 fF
     - 270.2
     - 278.3
     - 0.97
   * - setup, D rising
     - 166.2
     - 114.8
     - 1.45
   * - setup, D falling
     - 150.4
     - 116.3
     - 1.29
   * - hold, D rising
     - -12.9
     - -58.4
     -
   * - hold, D falling
     - -29.7
     - -33.3
     - 0.89
   * - recovery
     - 172.2
     - 122.0
     - 1.41
   * - removal
     - -114.8
     - -105.0
     - 1.09
   * - pulse width, CLK high
     - 100.3
     - 131.8
     - 0.76
   * - pulse width, CLK low
     - 165.4
     - 150.5
     - 1.10
   * - pulse width, RESET_B low
     - 134.8
     - 131.8
     - 1.02

The slow corner follows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - slow_1p08V_125C
     - lugs.char (ps)
     - kit Liberty (ps)
     - ratio
   * - CLK to Q rise, 5.68 fF
     - 290.1
     - 338.2
     - 0.86
   * - CLK to Q fall, 5.68 fF
     - 294.2
     - 313.1
     - 0.94
   * - CLK to Q_N rise, 5.68 fF
     - 257.2
     - 263.1
     - 0.98
   * - CLK to Q_N fall, 5.68 fF
     - 251.6
     - 281.0
     - 0.90
   * - RESET_B to Q fall, 5.68 fF
     - 421.9
     - 422.7
     - 1.00
   * - setup, D rising
     - 285.1
     - 191.2
     - 1.49
   * - setup, D falling
     - 249.7
     - 184.7
     - 1.35
   * - hold, D rising
     - -8.9
     - -95.7
     -
   * - hold, D falling
     - -39.0
     - -48.0
     - 0.81
   * - recovery
     - 295.7
     - 203.3
     - 1.45
   * - removal
     - -196.6
     - -174.0
     - 1.13
   * - pulse width, CLK high
     - 156.9
     - 194.1
     - 0.81
   * - pulse width, CLK low
     - 271.0
     - 231.6
     - 1.17
   * - pulse width, RESET_B low
     - 202.0
     - 187.9
     - 1.08

Characterisation of the kit cell took 367 s at the typical corner and
461 s at the slow corner, on 4 workers with one ngspice thread each.

5 Cross-checks
==============

The typical setup of D rising at 32 ps slews was searched at largest time
steps of 2, 5 and 20 ps. All three runs gave 166.25 ps, within the 1 ps
resolution of the search. The characteriser uses 20 ps.

CLK to Q_N at the typical corner was estimated by hand from the delay of
lugs_inv_1, whose transistors match the flip-flop's inverters, about
20 ps plus 3.3 ps per fF beyond its 64 ps input slew. The following table
gives each stage of the path.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - stage
     - load (fF)
     - delay (ps)
   * - CLK to clkneg, 64 ps input
     - 5
     - 50
   * - clkneg to clkpos
     - 3
     - 30
   * - master inverter through the slave transmission gate, twice the resistance
     - 6
     - 60
   * - net5 to Q_N
     - 5.8
     - 39
   * - net5 to net1, for Q only
     - 2.5
     - 28

The sums are 179 ps to Q_N and 207 ps to Q, against 168 ps and 191 ps from
ngspice. A factor of 2 or a delay taken from the falling clock edge, 0.4 ns
later, would stand far outside that agreement.
