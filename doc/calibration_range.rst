.. ============================================================================
.. calibration_range.rst  RC calibration range, bank and code boundaries
.. ============================================================================

==========================
DIVRESO calibration range
==========================

1. Design
=========

The filter time constant is trimmed by a 3-bit code that switches binary
parts of 1, 2 and 4 cells beside a fixed part of ten cells. Each of the ten
filter banks (two for C1 and C3 on each side, one for C2) is four identical
sub-banks of this kind, and the clock rate decides how many of them are
switched in. Every cell of the filter and of the replica is one
cap_mim_m3_1 plate of 9.48 x 9.48 um (185.5 fF at nominal), and every
resistor of both is the res_high_po unit of w = 0.69 um and l = 199.5 um.
The code drives the binary parts of every enabled sub-bank alike, so a code
step is the same share of the bank at every rate.

The sub-banks and their switches are listed below. Every switch is a
low-threshold PMOS of l = 0.35 um on the bottom-plate side of the bank, and
its gate line comes from one decode in the core that serves all ten banks.

.. list-table::
   :header-rows: 1
   :widths: 18 26 26 30

   * - Sub-bank
     - Enabled at
     - Fixed part
     - Binary switches (1, 2, 4 cells)
   * - 1
     - 8, 4 and 2 MHz
     - wired to B, no switch
     - 0.63, 1.26, 2.52 um
   * - 2
     - 4 and 2 MHz (EN4)
     - 6.3 um switch
     - 0.63, 1.26, 2.52 um, gated by EN4
   * - 3 and 4
     - 2 MHz (EN2)
     - one 12.6 um switch for both
     - 1.26, 2.52, 5.04 um, shared, gated by EN2

The replica charges its own bank from VREFP through nine filter units for
12 clocks and compares it with a divider at the midpoint of VREFP and
VREFN. It crosses at 12 clocks when its time constant is 12/ln 2 clocks
(4.33 us at 4 MHz). The search keeps a trial bit while the replica is still
short, so it ends on the largest code whose replica crosses in time. The
replica bank is four sub-banks of the filter's cell, switched on the RC
node, and sub-banks 2 to 4 hang from the node through their own enable
switches, so a disabled one is cut off whole. The node carries 0.31 pF of
its own at every rate (design note on the replica at the rates), which
stands for two cells of sub-bank 1 less one plate of 5.1 um (0.29 of a
cell). The replica then grows in proportion
to the enabled sub-banks, as the filter does, and the midpoint threshold
gives it the time constant that centred the boundaries of the extracted
filter on the former bank. The replica design values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Part
     - Value
     - Reason
   * - Replica resistor
     - 9 filter units in series
     - same unit, width and CD as the filter network
   * - Replica bank
     - four sub-banks of 10 fixed cells and 1, 2 and 4 switched cells,
       sub-bank 1 with 8 fixed cells and a 5.1 um plate
     - the plate edge moves both banks alike, and the node's own 0.31 pF
       with the small plate takes the place of two cells
   * - Binary switches
     - transmission gates, NMOS 0.5/0.15 um and PMOS 2/0.35 um for one
       cell, doubled for each bit
     - the node swings from VREFN to VREFP
   * - Enable switches
     - NMOS 4/0.15 um and PMOS 4/0.35 um, sub-banks 2 to 4
     - a disabled sub-bank leaves only the open junctions on the node
   * - Threshold divider
     - 21 over 21 units of w = 0.69 um, l = 18.07 um (9.0 kOhm), 95 kOhm
       out, 524 um2
     - midpoint, both halves of one unit so the ratio tracks
   * - Threshold bank
     - copy of the replica bank on the divider output
     - equal kickback on both comparator inputs
   * - Replica comparator
     - StrongARM, 64/2 um input pair (128 um2)
     - 0.83 mV sigma measured, section 5

The replica and its comparator are not drawn, so the replica is simulated
from its schematic with estimated wire loads, and the filter from the
extracted core.

2. Spread of the time constant
==============================

The spread is bounded by the crossings of passives against transistors.
The table below decomposes it into the kit's corner terms, computed from
the parameters of the combined SKY130 models that signoff includes, and
sets it against the untrimmed error that the trim bench measured at code 3
on the extracted core (section 4).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - ss, 1.62 V, 0 C, res and cap low
     - ff, 1.98 V, 70 C, res and cap high
     - Kit parameter
   * - Sheet resistance (277, 370 against 325 ohm/sq)
     - -14.8 %
     - +13.8 %
     - sw_sky130_fd_pr__res_high_po_rs
   * - MIM area capacitance (1.78, 2.23 against 2.00 fF/um2)
     - -11.0 %
     - +11.5 %
     - sw_cap_mim_ca
   * - Resistor CD with the MOS corner (0.011 um on 0.689 um)
     - -1.6 %
     - +1.6 %
     - sw_polycd
   * - MIM plate edge (0.095 um a side on 9.63 um)
     - -2.0 %
     - +2.0 %
     - sw_cap_mim_dw
   * - Resistor temperature coefficient, against 27 C
     - -1.3 %
     - +2.4 %
     - tc1, tc2 of the poly body
   * - Product of the terms above
     - -27.8 %
     - +34.6 %
     -
   * - Measured before trim, code 3
     - -26.9 %
     - +35.8 %
     - trim bench
   * - Rest: op-amp in the network, switches, wiring of the drawn core
     - +1.3 %
     - +0.9 %
     - ratio of the two rows above

The rest is close to the +1.01 % that the extracted core reads at tt on
code 3. The needed range is the ratio of the two crossings, 1.857.

Code 0 gives 0.769 of the code 3 time constant and code 7 gives 1.300,
measured at the two crossings. The end codes therefore hold the filter within
+/-6 % for untrimmed errors from -27.7 % to +37.8 %, a ratio of 1.907.
The ends of the range keep 1.1 % (code 7) and 1.5 % (code 0) of time
constant beyond the crossings at 4 MHz. With cells of 9.63 um, 3.1 % more capacitance, the same
crossings read -1.67 % on code 7 and +7.83 % on code 0 (commit f72b9c5).
The cut to 9.48 um moved both ends down by about 3 % and left the ratio
unchanged.

3. Code boundaries
==================

The boundaries are found by benches/trim_boundaries.py, which runs the
unchanged trim bench on a copy of the project whose filter and replica
plates are scaled together, bisects each step of a 4 % sweep to 1/64, and
prints the filter error on both sides of each boundary. The plates stand
in for the RC because the kit gives its sheet resistance and MIM area
capacitance a random term, and ngspice keeps the first definition of such
a parameter. A trim run on the extracted core takes about 38 s at ss and
42 s at ff, so the 62 runs of a corner take 35 to 43 minutes on one core.
The sweep runs from its own configuration, benches/boundaries.toml, and
not in CI.

At typical passives the plates alone carry the RC out to the end
boundaries, about 30 % from their drawn size, while the replica's own
0.31 pF does not scale with them (design note on the boundary sweep's
tilt). The end figures of those two corners are therefore bounds. The
corners with passives high or low cross the end boundaries with plates
within about 11 % of their drawn size, and their figures stand for a part.

The table below gives the seven boundaries on the extracted core at the two
transistor crossings at 4 MHz, with the replica's 3.6 um plate and without
mismatch. The 1|0 figures at ss and the 7|6 figures at ff are reached with
plates 29 % and 27 % from their drawn size, so they are bounds. Each cell holds the
untrimmed error at the boundary, then the upper code's and the lower
code's trimmed error.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Boundary
     - ss, 1.62 V, 0 C, typical passives
     - ff, 1.62 V, 70 C, typical passives
   * - 7|6
     - -22.0 %: +1.49 %, -4.11 %
     - -23.2 %: -0.16 %, -5.63 %
   * - 6|5
     - -16.7 %: +2.39 %, -3.88 %
     - -17.9 %: +0.93 %, -5.23 %
   * - 5|4
     - -10.7 %: +3.04 %, -3.71 %
     - -11.8 %: +1.72 %, -4.92 %
   * - 4|3
     - -3.3 %: +4.17 %, -3.22 %
     - -4.4 %: +2.94 %, -4.34 %
   * - 3|2
     - +4.5 %: +4.45 %, -3.32 %
     - +3.5 %: +3.47 %, -4.20 %
   * - 2|1
     - +14.2 %: +5.63 %, -3.32 %
     - +13.3 %: +4.78 %, -4.09 %
   * - 1|0
     - +25.8 %: +6.40 %, -3.29 %
     - +24.9 %: +5.70 %, -3.91 %

The table below gives the end boundaries at the corners with passives high
or low, at 4 and 8 MHz, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 12 30 29 29

   * - Boundary
     - Corner
     - 4 MHz
     - 8 MHz
   * - 7|6
     - ff, 1.62 V, 70 C, res and cap low
     - -21.8 %: +1.77 %, -3.86 %
     - -22.0 %: +2.03 %, -3.77 %
   * - 6|5
     - ff, 1.62 V, 70 C, res and cap low
     - -16.3 %: +2.81 %, -3.48 %
     - -16.3 %: +3.31 %, -3.04 %
   * - 2|1
     - ss, 1.62 V, 0 C, res and cap high
     - +12.4 %: +3.99 %, -4.84 %
     - +11.8 %: +3.30 %, -5.45 %
   * - 1|0
     - ss, 1.62 V, 0 C, res and cap high
     - +23.8 %: +4.72 %, -4.82 %
     - +24.1 %: +4.91 %, -4.67 %

At both rates the worst residuals that stand for a part lie on the lower
code at ss with the passives high, -4.84 % at 4 MHz and -5.45 % at 8 MHz,
both at the 2|1 boundary. The replica's own capacitance, which does not
follow the kit's MIM corner, is 5.7 % of the replica at 4 MHz and 10.9 %
at 8 MHz, so its shift at cap high doubles at 8 MHz (design note on the
8 MHz boundary). The 3.6 um plate of sub-bank 1 was sized on these four
corners. With a 5.1 um plate the 8 MHz boundaries at ss read -6.79 % and
-6.12 % on the lower code, and with none +7.23 % on code 1 at 1|0 (design
note on the replica at the rates).

Runs: ``signoff sim benches/boundaries.toml boundaries --corner C
--samples 0`` at ss_cold, ff_hot_low_supply, ss_cold_rc_high and
ff_hot_rc_low, with ``--at fclk=8e6`` for the 8 MHz figures, 23 December
2026, extracted core.

4. Trimmed time constant at the corners
=======================================

The table below gives the trim bench on the extracted core at the three
corners of the specification and at the two passive crossings, without
mismatch, at each rate. Each cell holds the code, the trimmed error and
the untrimmed error at code 3.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - 4 MHz
     - 8 MHz
     - 2 MHz
   * - tt, 1.8 V, 27 C
     - 3: +1.01 %, +1.01 %
     - 3: +0.90 %, +0.90 %
     - 3: +0.86 %, +0.86 %
   * - slow_cold: ss, 1.62 V, 0 C, res and cap high
     - 0: -2.58 %, +26.8 %
     - 0: -2.92 %, +26.5 %
     - 0: -2.55 %, +26.8 %
   * - fast_hot: ff, 1.98 V, 70 C, res and cap low
     - 7: +1.95 %, -21.6 %
     - 7: +2.57 %, -21.6 %
     - 7: +1.64 %, -21.9 %
   * - ss, 1.62 V, 0 C, res and cap low
     - 7: -4.81 %, -26.9 %
     - 7: -4.25 %, -26.8 %
     - 7: -5.06 %, -27.1 %
   * - ff, 1.98 V, 70 C, res and cap high
     - 0: +4.33 %, +35.8 %
     - 0: +3.94 %, +35.5 %
     - 0: +4.32 %, +35.7 %

The figures come from ``signoff sim signoff/divreso.toml trim --corner C
--samples 0`` for the first three lines and ``signoff sim
signoff/crossings.toml trim --corner C --samples 0`` for the last two,
with ``--at fclk=4e6``, ``8e6`` or ``2e6``, all on 23 December 2026 with
the replica's 3.6 um plate in place. The passive crossings sit at the ends
of the bank, where the replica cannot move the code, so their errors follow
the extracted filter alone. The ss crossing with the passives low keeps the
least margin at 2 MHz, -5.06 % on code 7.

5. Attempts
===========

The attempts below were made on the former bank, one sub-bank of 13.62 um
cells with a replica of ten fixed cells, before the four-part bank. They
are kept because they record the replica comparator's three attempts and
the choice of the threshold, which the present replica inherits through
its time constant. Attempts 3 and 4 on the boundaries recentred them on
the extracted core. Attempt 3 corrected the whole 1.5 % shift seen at
code 3 and left the worst residuals at +4.68 % and -5.37 %, so attempt 4
took the ratio back by 0.3 % of time constant to balance them. The design
of that time is listed first in each table and is not counted as an
attempt.

The table below lists the boundary attempts. The first design and
attempts 1 and 2 ran on the schematic core, when the sweep was a bench of
the crossings configuration (``signoff sim signoff/crossings.toml
boundaries --corner ss_cold``, and attempt 2 also at ``--corner
ff_hot_low_supply``). Attempts 3 and 4 ran on the extracted core by
``signoff sim benches/boundaries.toml boundaries --corner C`` at ss_cold
and ff_hot_low_supply. All ran on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Attempt
     - Change
     - Worst residual
   * - first
     - replica bank with 9 fixed cells, threshold at the midpoint (2 + 2
       units)
     - +5.96 % at 1|0, -5.03 % at 7|6
   * - 1
     - replica bank with the filter's 10 fixed cells, threshold 8/17 (9 over
       8 units of 22.2 kOhm)
     - +5.39 % at 1|0, boundary centres +0.6 to +1.3 %
   * - 2
     - threshold 17/36 (19 over 17 units of 10.5 kOhm)
     - +4.87 % and -4.75 % at 1|0, and -5.21 % at ff, 1.62 V, 70 C
   * - 3
     - threshold 21/44 (23 over 21 units of 8.6 kOhm), extracted core
     - +4.68 % at 2|1 at ss, 1.62 V, 0 C, and -5.37 % at 1|0 at ff,
       1.62 V, 70 C
   * - 4 (kept)
     - threshold 10/21 (22 over 20 units of 9.0 kOhm), extracted core
     - +5.02 % at 2|1 at ss, 1.62 V, 0 C, and -5.07 % at 1|0 at ff,
       1.62 V, 70 C

The table below lists the comparator attempts, each measured over 20
samples by ``signoff sim signoff/crossings.toml offset --corner ss_cold``
on 2026-12-22. Attempt 3 ran on a copy of the project that held the changed
comparator, and also at ``--corner ff_hot_low_supply`` and through the trim
bench at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Attempt
     - Change
     - Offset sigma
   * - first
     - 64/2 um pair, tail 8 um
     - 0.84 mV
   * - 1
     - 128/2 um pair, same tail and latch
     - 0.62 mV
   * - 2
     - 256/2 um pair, and 128/4 um, on the same tail and latch
     - 0.93 mV, with a search that stopped on code 0 at ss_cold; the
       128/4 um pair read every input as positive
   * - 3
     - 192/2 um pair, tail 24 um, latch 8/0.3 um, precharge 3 um
     - 0.497 mV, and 0.60 mV at ff, 1.62 V, 70 C; the search at ss_cold
       moved from code 3 to code 2 (-9.7 %)

These figures come from the first ramp of +/-2.5 mV. The final bench
ramps +/-5 mV and reads the landed pair at 0.83 mV at ss_cold and
1.01 mV at ff_hot_low_supply.

Attempt 3 on the comparator was not kept, because its input capacitance
moves the replica by a full code and would need the bank refitted and every
boundary run again. The landed pair stays.

6. Open case
============

The comparator stays at 0.83 mV sigma (1.01 mV at ff, 1.62 V and 70 C)
against the 0.5 mV it is sized for, and the row replica_offset_sigma of
the crossings configuration is unmet. The random terms of the trimmed
error are listed below. The comparator and divider figures apply to the
present replica, whose comparator and divider unit are unchanged, at the
midpoint slope of 2.77 mV for each 1 % of time constant. The last two
lines were taken on the former bank and have not been run again.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Term
     - Sigma
     - Source
   * - Replica comparator offset
     - 0.30 % at ss, 1.62 V, 0 C and 0.36 % at ff, 1.62 V, 70 C
     - offset bench, 20 samples
   * - Threshold divider mismatch
     - 0.36 mV, 0.13 %
     - kit coefficient 2.06 % um for res_high_po, 21 and 21 units of
       12.5 um2
   * - Replica resistor and bank cells against the filter
     - 0.06 % and 0.01 %
     - kit coefficients, former bank
   * - Filter at a fixed code
     - 0.09 to 0.12 %
     - trim bench, 20 samples at each passive crossing, former bank
   * - Combined
     - 0.35 % at ss and 0.41 % at ff
     - root sum of squares

Added at 2.5 sigma to the worst boundaries of section 3 that stand for a
part at 4 MHz, these give +6.68 % at the 1|0 boundary at ss, 1.62 V, 0 C
with the passives high and -5.20 % at the 5|4 boundary at ff, 1.62 V,
70 C, against the +/-6 % of the specification. These two figures are
estimates from the tables, because no mismatch sample has been run beside
a 4 MHz boundary. At 8 MHz the 1|0 boundary misses without mismatch, and
the five samples at slow_cold show it (section 3).

7. Runs not made
================

The following were not run on the four-part bank:

- the trim bench over its mismatch samples at any corner or rate, except
  the five samples of tau_trimmed_8m at slow_cold;
- the boundary sweep at 2 MHz, at ss with the passives low and at ff with
  the passives high;
- the replica offset bench, whose comparator is unchanged;
- the decomposition of section 2 at 8 and 2 MHz;
- the whole-circuit bench.
