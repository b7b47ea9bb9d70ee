.. ============================================================================
.. replica-offset.rst  replica comparator offset above its sizing
.. ============================================================================

Replica comparator offset of 0.84 mV
====================================

**Failure.** Over 20 mismatch samples at ss, 1.62 V and 0 C the replica
StrongARM with its 64/2 um input pair decided at an input offset of
0.84 mV sigma, against the 0.5 mV that the pair is meant to reach. That is
0.31 % of time constant at 2.69 mV a percent.

**Cause.** The input pair's threshold mismatch dominates. A pair of 128/2 um
on the same tail cut the sigma to 0.62 mV, close to the square root of two.
A pair of 256/2 um or 128/4 um on the same tail and latch no longer
decided: the 256/2 um pair gave 0.93 mV and a search that stopped on code
0 at ss and 0 C, and the 128/4 um pair read every input as positive.

**Fix.** None yet. The landed 64/2 um pair stays, and the 0.5 mV row of the
crossings configuration stands in the pending list. A pair large enough for
0.5 mV needs its tail, latch and precharge devices scaled with it and a new
fit of the replica bank for its input capacitance.

**Bench.** With the default relative tolerance of 1e-3 the decisions
toggled at random along the ramp, because the numerical error on a 0.9 V
node is near 1 mV. The offset deck runs at reltol 1e-5.

Runs: ``signoff sim signoff/crossings.toml offset --corner ss_cold``,
2026-12-22, one for each pair.
