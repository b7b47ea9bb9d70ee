.. ============================================================================
.. calibration_range.rst  RC calibration range, bank fit and code boundaries
.. ============================================================================

==========================
DIVRESO calibration range
==========================

1. Design
=========

The filter time constant is trimmed by a 3-bit code that switches binary
parts of 1, 2 and 4 unit cells beside a fixed part of ten cells in each of
the ten filter banks. Every cell is one cap_mim_m3_1 plate of
13.62 x 13.62 um, and every resistor of the filter and the replica is the
res_high_po unit of w = 0.69 um and l = 199.5 um (about 94 kOhm). The replica
charges a bank of the same cells, ten fixed and 1, 2 and 4 switched, through
nine units from VREFP, and its comparator reads it against a threshold after
12 clocks (3 us). The search keeps a trial bit while the replica is still
short, so it ends on the largest code whose replica crosses in time.

With the same fixed part in both banks, every code boundary falls at the
same share of its filter step. On the schematic filter a threshold 17/36 of
the way from VREFN to VREFP moves that share to one half, so the truncating
search rounds to the nearest code. The extracted filter runs about 1.5 %
longer than the schematic at the same code, because the replica is not
drawn and the filter carries the wiring of the drawn core. The threshold
therefore sits at 10/21, which lengthens the replica crossing by about
1.2 % and centres the boundaries of the extracted filter about zero. The
replica design values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Value
     - Reason
   * - Replica resistor
     - 9 filter units in series
     - same unit, width and CD as the filter network
   * - Replica bank
     - 10 fixed cells, 1, 2 and 4 switched, filter cell and switches
     - the plate edge and the switch parasitics track the filter banks
   * - Threshold divider
     - 22 over 20 units of w = 0.69 um, l = 18.07 um (9.0 kOhm), 94 kOhm
       out, 524 um2
     - ratio 10/21 centres the boundaries of the extracted filter, and the
       area is four times that of the landed 2 + 2 units of w = 0.35 um at
       the same output resistance
   * - Threshold bank
     - copy of the replica bank on the divider output
     - equal kickback on both comparator inputs
   * - Replica comparator
     - StrongARM, 64/2 um input pair (128 um2)
     - 0.83 mV sigma measured, section 6

2. Spread of the time constant
==============================

The spread is bounded by the crossings of passives against transistors.
The table below decomposes it into the kit's corner terms, each computed
from the parameters of the combined SKY130 models that signoff includes,
against the untrimmed error that the trim bench measured at code 3.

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
   * - MIM plate edge (0.095 um a side on 13.77 um)
     - -1.4 %
     - +1.4 %
     - sw_cap_mim_dw
   * - Resistor temperature coefficient, against 27 C
     - -1.3 %
     - +2.4 %
     - tc1, tc2 of the poly body
   * - Product of the terms above
     - -27.3 %
     - +33.9 %
     -
   * - Measured before trim, code 3
     - -26.8 %
     - +35.1 %
     - trim bench
   * - Rest: op-amp gain in the network, switches, resistor substrate
       capacitance
     - +0.7 %
     - +0.9 %
     - difference of the two rows above

The decomposition and the measured line above come from the schematic
core, where the measured ratio is 1.846. On the extracted core the trim
bench reads -25.6 % and +36.8 % at code 3 (ratio 1.839), from ``signoff run
signoff/crossings.toml -j 2`` on 2026-12-22. After the trim, the terms
below remain. The replica comparator and the divider do not move the
trimmed error unless a part lies near a code boundary, so they are taken
from the offset bench and from the kit's mismatch coefficients, and the
last line is the spread of 20 samples at a fixed code. The replica and its
comparator are not drawn, so their terms are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Term
     - Size
     - Source
   * - Rounding error of the 3-bit bank
     - half a step, 4.8 % at the 1|0 boundary to 2.9 % at 7|6, centres
       from -0.5 % to +1.1 %
     - boundary bench, section 3
   * - Replica comparator offset
     - 0.83 mV sigma at ss, 1.62 V, 0 C and 1.01 mV at ff, 1.62 V, 70 C,
       0.31 % and 0.37 % at 2.69 mV a percent
     - offset bench, 20 samples
   * - Threshold divider mismatch
     - 0.35 mV sigma, 0.13 %
     - kit coefficient 2.06 % um for res_high_po, 22 and 20 units of
       12.5 um2
   * - Replica resistor and bank cells against the filter
     - 0.06 % and 0.01 % sigma
     - kit coefficients, 9 units and 17 cells
   * - Filter at a fixed code
     - 0.09 to 0.12 % sigma
     - trim bench on the extracted core, 20 samples at each passive
       crossing

3. Code boundaries
==================

The boundaries are found by benches/trim_boundaries.py, which runs the
unchanged trim bench on a copy of the project whose filter and replica
plates are scaled together, bisects each step of a 4 % sweep to 1/64, and
prints the filter error on both sides of each boundary. The plates stand
in for the RC factor because the kit gives its sheet resistance and MIM
area capacitance a random term, and ngspice keeps the first definition of
such a parameter. The sweep takes about 62 trim runs, 11 to 13 minutes on
one core, so it runs from its own configuration, benches/boundaries.toml,
and not in CI. The table below gives the seven boundaries on the extracted
core at the two transistor crossings, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Boundary
     - ss, 1.62 V, 0 C: untrimmed
     - ss, 1.62 V, 0 C: upper code, lower code
     - ff, 1.62 V, 70 C: untrimmed
     - ff, 1.62 V, 70 C: upper code, lower code
   * - 7|6
     - -20.7 %
     - +3.70 %, -2.10 %
     - -21.7 %
     - +2.30 %, -3.38 %
   * - 6|5
     - -15.5 %
     - +4.20 %, -2.21 %
     - -16.5 %
     - +2.94 %, -3.37 %
   * - 5|4
     - -9.7 %
     - +4.41 %, -2.54 %
     - -10.7 %
     - +3.32 %, -3.54 %
   * - 4|3
     - -2.8 %
     - +4.89 %, -2.71 %
     - -3.6 %
     - +3.97 %, -3.56 %
   * - 3|2
     - +4.6 %
     - +4.55 %, -3.21 %
     - +3.8 %
     - +3.80 %, -3.87 %
   * - 2|1
     - +13.5 %
     - +5.02 %, -4.00 %
     - +12.9 %
     - +4.50 %, -4.48 %
   * - 1|0
     - +24.1 %
     - +4.90 %, -4.69 %
     - +23.6 %
     - +4.47 %, -5.07 %

The worst residuals are +5.02 % on code 2 at the 2|1 boundary at ss,
1.62 V and 0 C, and -5.07 % on code 0 at the 1|0 boundary at ff, 1.62 V
and 70 C. The boundary centres lie between -0.5 % and +1.1 %, and they
move by about 0.9 % of time constant between the two transistor corners.
Runs: ``signoff sim benches/boundaries.toml boundaries --corner ss_cold``
and ``--corner ff_hot_low_supply``, 2026-12-22, extracted core, threshold
10/21.

4. Trimmed time constant at the corners
=======================================

The table below gives the trim bench on the extracted core at the three
corners of the specification and at the two passive crossings, each over
the 20 mismatch samples of the tau_trimmed row, with the 10/21 threshold.

.. list-table::
   :header-rows: 1
   :widths: 34 10 28 28

   * - Corner
     - Code
     - Trimmed error, 20 samples
     - Untrimmed error, code 3
   * - tt, 1.8 V, 27 C
     - 3
     - +2.06 to +2.46 %
     - +2.06 to +2.46 %
   * - slow_cold: ss, 1.62 V, 0 C, res and cap high
     - 0
     - -2.20 to -1.77 %
     - +27.5 to +28.0 %
   * - fast_hot: ff, 1.98 V, 70 C, res and cap low
     - 7 (18), 6 (2)
     - +3.90 to +4.24 % on 7, -1.73 to -1.64 % on 6
     - -20.5 to -20.2 %
   * - ss, 1.62 V, 0 C, res and cap low
     - 7
     - -3.03 to -2.59 %
     - -25.8 to -25.5 %
   * - ff, 1.98 V, 70 C, res and cap high
     - 0
     - +4.78 to +5.13 %
     - +36.6 to +37.0 %

The first three lines come from ``signoff sim -j 2 signoff/divreso.toml
trim --corner C`` and the last two from ``signoff run
signoff/crossings.toml -j 2``, all on 2026-12-22. The untrimmed fast_hot
error of -20.3 % lies close to the 7|6 boundary (-20.7 % at ss_cold and
-21.7 % at ff_hot_low_supply in section 3), so its samples split between
the two codes.
The passive crossings sit at the ends of the bank, where the replica cannot
move the code, so their errors follow the extracted filter alone. The ff
crossing with res and cap high keeps 0.9 % of margin and the ss crossing
with res and cap low about 3 %.

5. Attempts
===========

Two cases were worked: the position of the code boundaries and the replica
comparator offset. Attempts 3 and 4 on the boundaries recentre them on the
extracted core. Attempt 3 corrected the whole 1.5 % shift seen at code 3
and left the worst residuals at +4.68 % and -5.37 %, so attempt 4 took the
ratio back by 0.3 % of time constant to balance them. The landed design
is listed first in each table and is not counted as an attempt.

The table below lists the boundary attempts. The landed design and
attempts 1 and 2 ran on the schematic core, when the sweep was a bench of
the crossings configuration (``signoff sim signoff/crossings.toml
boundaries --corner ss_cold``, and attempt 2 also at ``--corner
ff_hot_low_supply``). Attempts 3 and 4 ran on the extracted core by
``signoff sim benches/boundaries.toml boundaries --corner C`` at ss_cold
and ff_hot_low_supply. All ran on 2026-12-22. The 17/36 divider was not
swept on the extracted core. With the filter 1.5 % longer, its worst
residual is expected near +6.3 % on code 1 at ss, 1.62 V and 0 C.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Attempt
     - Change
     - Worst residual
   * - landed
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
   * - landed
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
the crossings configuration is unmet. Added at 2.5 sigma to the worst
boundary of section 3, the random terms of section 2 (0.36 % sigma
together at ss, 1.62 V, 0 C and 0.41 % at ff, 1.62 V, 70 C) give +5.93 %
at the 2|1 boundary and -6.11 % at the 1|0 boundary, against the +/-6 % of
the specification. No mismatch sample in the runs of section 4 lies that
close to a boundary, so these figures are estimates from the two tables
and have not been simulated. With the comparator at 0.5 mV the same sums
are +5.68 % and -5.73 %.
