.. ============================================================================
.. replica-offset.rst  replica comparator offset above its sizing
.. ============================================================================

Replica comparator offset of 0.83 mV
====================================

**Failure.** Over 20 mismatch samples the replica StrongARM with its
64/2 um input pair decided at an input offset of 0.83 mV sigma at ss,
1.62 V and 0 C, and 1.01 mV at ff, 1.62 V and 70 C, against the 0.5 mV
that the pair is meant to reach. That is 0.31 % and 0.37 % of time
constant at 2.69 mV a percent. The first bench, with a ramp of
+/-2.5 mV, read 0.84 mV at ss and 0 C, and the pair sizes below were
compared with it.

**Cause.** The input pair's threshold mismatch dominates. A pair of 128/2 um
on the same tail cut the sigma to 0.62 mV, close to the square root of two.
Larger pairs on the same tail and latch no longer decided cleanly: the
256/2 um pair gave 0.93 mV and a search that stopped on code 0 at ss and
0 C, and the 128/4 um pair read every input as positive. A 192/2 um pair
with the tail, latch and precharge devices scaled gave 0.497 mV at ss and
0 C but 0.60 mV at ff, 1.62 V and 70 C, and its input capacitance moved the
search at ss and 0 C from code 3 to code 2.

**Fix.** None kept. The landed 64/2 um pair stays and the offset row of the
crossings configuration is unmet. A pair large enough for 0.5 mV needs a
new fit of the replica bank for its input capacitance.

**Analysis.** The two pairs on the same tail split the offset. With a pair
term that falls as the square root of its area, 0.83 mV for 64/2 um and
0.62 mV for 128/2 um at ss and 0 C leave 0.78 mV to the 64/2 pair and
0.28 mV to the rest. At ff, 1.62 V and 70 C, 1.01 mV for 64/2 um and
0.60 mV for the scaled 192/2 um stage leave 0.99 mV to the pair and about
0.2 mV to the rest. For 0.5 mV at both crossings the pair needs about 4.5
times the area of 64/2 um, near 576 um2. Its gate capacitance, about 3 pF
in saturation, is then close to the 4.4 pF of the replica bank that it
loads and moves with the MOS corner, which the replica's time constant
must not do. A pair that large is not a fix. An offset below 0.5 mV takes
offset storage on the replica comparator, for example during the four
discharge clocks of each search step, which changes the replica and the
logic. The figures come from the runs above, and no further run was made.

**Bench.** With the default relative tolerance of 1e-3 the decisions
toggled at random along the ramp, because the numerical error on a 0.9 V
node is near 1 mV. The offset deck runs at reltol 1e-5. Its first ramp of
+/-2.5 mV left one sample at ff, 1.62 V and 70 C without a decision, so
the ramp spans +/-5 mV.

Runs: ``signoff sim signoff/crossings.toml offset --corner ss_cold`` and
``--corner ff_hot_low_supply``, 2026-12-22, one for each pair.
