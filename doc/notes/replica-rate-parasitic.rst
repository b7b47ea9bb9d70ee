.. ============================================================================
.. replica-rate-parasitic.rst  replica ran long at 8 MHz
.. ============================================================================

Replica runs long at 8 MHz
==========================

**Failure.** With the four-part replica built as four copies of the filter's
sub-bank, the search at tt on the schematic ended on code 2 at 8 MHz, which
left the filter at -7.6 %, while 4 and 2 MHz ended on code 3 (+1.7 % and
+2.3 %) and the filter at code 3 read +0.4 % at 8 MHz (trim bench, signoff
sim at tt, 23 December 2026).

**Cause.** The RC node carries 0.31 pF of its own at every rate: the
replica comparator's input pair and the junctions of the open enable
switches. An AC current drive of the node at code 3 read 2.854, 5.401 and
10.494 pF at 8, 4 and 2 MHz, a slope of 2.546 pF a sub-bank and an offset
of 0.31 pF. That offset is 5.7 % of the replica at 4 MHz and 10.8 % at
8 MHz, so against the 4 MHz trim the replica ran 5 % long at 8 MHz, about a
code.

**Fix.** Sub-bank 1 of the replica and of its threshold copy holds eight
fixed cells, not ten, so the replica's capacitance is 2.546 pF times the
enabled sub-banks less 0.06 pF, in proportion to the filter's. The divider
moved from 20/42 to 21/42, which gives the 4 MHz replica the time constant
it had before within 0.2 %. The search then ended on code 3 at tt at every
rate, code 0 at slow_cold (-3.5, -2.0 and -1.2 % at 8, 4 and 2 MHz) and
code 6 at fast_hot (-4.0, -2.9 and -2.6 %), on the schematic core.

**Second failure.** Two cells are 0.37 pF, more than the node's 0.31 pF,
so the 8 MHz replica ran 2.4 % short of its 4 MHz self. In the clean-clone
run of commit aa94e4c two of five mismatch samples at slow_cold, 8 MHz,
ended on code 1 at +6.8 % (the others on code 0 at -2.7 to -3.1 %).

**Second fix.** Sub-bank 1 of the replica and of its threshold copy holds
eight cells and one plate of 5.1 um, 0.29 of a cell, so the two missing
cells less the plate match the node's capacitance. The same five samples
then ended on code 0 at -3.02 to -2.81 % (``signoff sim
signoff/divreso.toml trim --corner slow_cold --at fclk=8e6 --samples 5``,
23 December 2026). The small plate tracks the cells' plate-edge term less
well, which moves the replica by a small part of its 0.05 pF.

**Third failure.** With the 5.1 um plate the boundary sweep at ss,
1.62 V, 0 C with the passives high put the 8 MHz boundaries 2|1 and 1|0 at
+1.82 % and -6.79 %, and +3.30 % and -6.12 %, so a part between that
corner and typical passives would trim outside +/-6 %. Without the plate
the same boundaries had read +5.43 % and -3.52 %, and +7.23 % and
-2.51 %. The plate moved every boundary at 8 MHz down by about 3.7 % and
at 4 MHz by about 1.7 %, twice what centring needs.

**Third fix.** The plate is 3.6 um (0.145 of a cell). The table below
gives the boundaries that bound the range at the two corners of passives,
each as the upper code's and the lower code's trimmed error
(``signoff sim benches/boundaries.toml boundaries --corner C --samples 0
--at fclk=F``, 23 December 2026, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 30 12 29 29

   * - Corner
     - Boundary
     - 4 MHz
     - 8 MHz
   * - ss, 1.62 V, 0 C, res and cap high
     - 2|1
     - +3.99 %, -4.84 %
     - +3.30 %, -5.45 %
   * - ss, 1.62 V, 0 C, res and cap high
     - 1|0
     - +4.72 %, -4.82 %
     - +4.91 %, -4.67 %
   * - ff, 1.62 V, 70 C, res and cap low
     - 7|6
     - +1.77 %, -3.86 %
     - +2.03 %, -3.77 %
   * - ff, 1.62 V, 70 C, res and cap low
     - 6|5
     - +2.81 %, -3.48 %
     - +3.31 %, -3.04 %

Over five mismatch samples at 8 MHz the search then ended on code 3 at tt
(+0.79 to +0.97 %), code 0 at slow_cold (-3.02 to -2.81 %) and code 7 at
fast_hot (+2.46 to +2.62 %) (``signoff sim signoff/divreso.toml trim
--corner tt,slow_cold,fast_hot --at fclk=8e6 --samples 5``).
