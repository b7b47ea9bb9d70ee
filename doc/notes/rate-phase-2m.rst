.. ============================================================================
.. rate-phase-2m.rst  op-amp loop phase margin at 2 MHz
.. ============================================================================

Phase margin at 2 MHz
=====================

**Failure.** With the bias cut by a third at 2 MHz (1.33 uA into the core),
the loop-gain bench read 52.8 degrees at slow_cold, crossing at 6.47 MHz,
on the schematic of the bank with single PMOS switches (commit ca2af15).
The drawn core of the first four-part bank (commit 8f3300a), whose fixed
parts switch through a PMOS of a fifth of the width, read 55.3 degrees
extracted. Both came from ``signoff sim CONFIG loopgain --corner slow_cold
--samples 0 --at fclk=2e6`` on 23 December 2026, with configurations that
listed the resonator without its layout and with the drawn core. Over 20
mismatch samples the drawn core read 54.4 to 56.7 degrees, five of them
below 55.

**Cause.** The chain C1, C2, C3 is tens of picofarads, so the op-amp's load
and its feedback factor are set by the small capacitances in series with it:
the op-amp's own input capacitance at SUM and the switch capacitance on the
bottom-plate nodes VX and VY. At 2 MHz every switch of the four sub-banks
sits on those nodes, and about 200 fF on each bank's bottom plate cost
10 degrees. The same 2 MHz run of the single-PMOS bank read 66.7 degrees
with the fixed-part switches replaced by wires, and 82.3 degrees with every
bank switch replaced. At 4 MHz that bank read 60.6 degrees on the schematic
at slow_cold, against 69.8 degrees for the first four-part bank, whose drawn
core read 56.7 degrees.

The margin does not follow the bias. The table below gives the slow_cold
margin and the fast_hot crossing over the clock against the current into
the core, set by the bench's IREF with EN2 high.

.. list-table::
   :header-rows: 1

   * - Core bias (uA)
     - Margin, single-PMOS bank, schematic (deg)
     - Crossing over clock, same, fast_hot
     - Margin, first four-part bank, extracted (deg)
     - Crossing over clock, same, fast_hot
   * - 0.50
     - 55.0
     - 1.12
     -
     -
   * - 0.67
     - 53.6
     - 1.41
     - 57.9
     - 1.31
   * - 1.00
     - 52.7
     - 1.92
     - 55.9
     - 1.83
   * - 1.33
     - 52.8
     - 2.37
     - 55.3
     - 2.29
   * - 1.50
     - 52.9
     - 2.59
     - 55.2
     - 2.52
   * - 2.00
     - 53.4
     - 3.19
     -
     -

**Fix.** Not made in the bias. The cut stays at a third, where the margin is
within 0.1 degree of a quarter's and the power is lowest. A deeper cut to
0.67 uA (a second base unit switched by EN2B) gains 2.6 degrees on the drawn
core, but leaves the single-PMOS bank short at slow_cold and crosses at only
1.3 times the clock at fast_hot. The margin has to come from less switch
capacitance on VX and VY or from the op-amp's compensation.
