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

**Cause.** At 8 MHz one sub-bank is on, so the wiring and switch
capacitance that the extraction adds on SUM, VX, VY and the outputs is a
larger part of the op-amp's load than at 4 MHz. The extracted crossing was
half the schematic one, against 0.57 of it at 4 MHz.

**Fix.** A seventh unit on EN8 (7/3 of IREF) was tried first. It read
10.47 MHz (1.31 times the clock) on that core, and 1.25 to 1.36 over 20
mismatch samples, at 137 uA in the op-amp and CMFB against 118 uA. The
bank's switches were then cut to a quarter of their width (design note on
the bank switch load), and the drawn core of commit cb307cd crosses at
1.32 times the clock at fast_hot with the bias doubled, 1.27 to 1.41 over
20 samples. The seventh unit was dropped, because it would add about
34 uW to the 8 MHz power, whose aim is 240 uW.
