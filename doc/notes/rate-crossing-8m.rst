.. ============================================================================
.. rate-crossing-8m.rst  op-amp loop crossing at 8 MHz
.. ============================================================================

Loop crossing at 8 MHz
======================

**Failure.** With the core bias doubled at 8 MHz (4 uA), the drawn core of
the first four-part bank (commit 8f3300a) crossed at 9.38 MHz at fast_hot,
1.17 times the clock against 1.15, with no mismatch. The schematic of the
same core read 18.6 MHz (``signoff sim CONFIG loopgain --corner fast_hot
--samples 0 --at fclk=8e6``, 23 December 2026).

**Cause.** At 8 MHz one sub-bank is on, so the wiring and device
capacitance that the extraction adds on SUM, VX, VY and the outputs is a
larger part of the op-amp's load than at 4 MHz. The extracted crossing was
half the schematic one, against 0.57 of it at 4 MHz.

**Fix.** The bias row has a seventh unit on EN8, so the core gets 7/3 of
IREF at 8 MHz. The same run then read 10.47 MHz (1.31 times the clock) and
66.6 degrees, with 137 uA in the op-amp and CMFB against 118 uA. Over 20
mismatch samples at fast_hot it read 1.25 to 1.36 times the clock.
