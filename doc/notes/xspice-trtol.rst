.. ============================================================================
.. xspice-trtol.rst  whole-circuit run three times slower than planned
.. ============================================================================

Whole-circuit run slowed by the XSPICE time-step rule
=====================================================

**Failure.** The first whole-circuit run took about 1.8 s of CPU time per
clock at tt, so the 2,124-clock record would have needed over an hour a
corner. A copy of the deck with the calibration logic replaced by fixed
sources ran at 0.5 s a clock.

**Cause.** ngspice lowers the truncation-error factor trtol from 7 to 1 for
the whole circuit as soon as any XSPICE instance is present ("Reducing trtol
to 1 for xspice 'A' devices" in the log). The d_cosim bridges of the
calibration logic are such instances. A single adc_bridge on a constant node
doubled the time points of the copy.

**Fix.** The testbench sets ``xtrtol`` to 7, which restores the default for
the whole circuit. The clocks stay PULSE sources.

**Second failure on the way.** Smooth tanh clock edges from a behavioural
source, tried to remove the breakpoints of the PULSE sources, halved the run
time again, but one step of 3.6 ns then spanned the whole StrongARM
regeneration. The latch flipped after its first decision in 16% of the
clocks, the output swing reached 0.8 V and the SNDR fell to 22 dB. With the
PULSE edges every decision agreed with the sign of the filter output at the
sampling edge, and the swing stayed at 0.18 V over the first 40 clocks.
