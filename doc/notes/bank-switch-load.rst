.. ============================================================================
.. bank-switch-load.rst  large bank switches cost loop margin
.. ============================================================================

Bank switches load the op-amp loop
==================================

**Failure.** With single PMOS bank switches sized for about 2 ns of RC at
slow_cold (2.5 um for the LSB, 25 and 50 um for the enables of the fixed
parts), the extracted core passed DRC and LVS but its loop read 55.0 degrees
of phase margin at slow_cold and 5.45 MHz of crossing at fast_hot at 4 MHz,
against 65.4 degrees and 6.97 MHz for the landed core (signoff run of
signoff/resonator.toml, 23 December 2026).

**Cause.** Every bank hangs its switches' drain junctions and, for a
closed switch, its gate capacitance on B. For C2 and C3 that node is VY,
and VY sits behind C3 on the op-amp output, so about 0.7 pF of switch
capacitance over three banks loads the output and lowers its pole. The
switch resistance, a few kilohms in series with the switched cells only,
costs less phase at the crossing.

**Fix.** Every switch is a quarter of that width (fingers of 0.63 um), so a
branch has about 8 ns of RC at slow_cold. On the extracted core with
``--samples 0`` the loop then read 60.0 degrees at slow_cold and 6.75 MHz at
fast_hot at 4 MHz, and at least 58.2 degrees and 1.31 times the clock at 2
and 8 MHz. Half the width gave 58.6 degrees at 4 MHz and 54.9 degrees at
2 MHz, slow_cold.
