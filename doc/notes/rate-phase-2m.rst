.. ============================================================================
.. rate-phase-2m.rst  op-amp loop phase margin at 2 MHz
.. ============================================================================

Phase margin at 2 MHz
=====================

**Failure.** With the bias cut by a third at 2 MHz (1.33 uA into the core),
the loop-gain bench read 52.8 degrees at slow_cold, crossing at 6.47 MHz,
on the schematic of the bank with single PMOS switches of full width
(commit ca2af15). The drawn core of the first four-part bank (commit
8f3300a) read 55.3 degrees extracted, and 54.4 to 56.7 degrees over 20
mismatch samples, five of them below 55. The runs were ``signoff sim CONFIG
loopgain --corner slow_cold --at fclk=2e6`` on 23 December 2026, with
configurations that listed the resonator without its layout and with the
drawn core.

**Cause.** The chain C1, C2, C3 is tens of picofarads, so the op-amp's load
and its feedback factor are set by the small capacitances in series with it:
the op-amp's own input capacitance at SUM and the switch capacitance on
the bottom-plate nodes VX and VY. At 2 MHz every switch of the four
sub-banks sits on those nodes. About 200 fF on each bank's bottom plate cost
10 degrees, and the run of the full-width bank read 66.7 degrees with the
fixed-part switches replaced by wires and 82.3 degrees with every bank
switch replaced.

The margin does not follow the bias. The table below gives the slow_cold
margin and the fast_hot crossing over the clock against the current into
the core, set by the bench's IREF with EN2 high.

.. list-table::
   :header-rows: 1

   * - Core bias (uA)
     - Margin, full-width bank, schematic (deg)
     - Crossing over clock, same, fast_hot
     - Margin, first drawn core (deg)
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

**Fix.** The bias cut stays at a third, where the margin is within
0.1 degree of a quarter's and the power is lowest. The margin came back with
the bank's switches at a quarter of their width (design note on the bank
switch load). The drawn core of commit cb307cd reads 58.8 degrees at
slow_cold and 2 MHz, and 57.3 to 60.4 degrees over 20 mismatch samples.
