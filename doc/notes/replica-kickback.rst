.. ============================================================================
.. replica-kickback.rst  comparator kickback on the replica threshold
.. ============================================================================

Replica threshold disturbed by kickback
=======================================

**Failure.** The replica comparator decided about 10 mV away from the
crossing of the capacitor voltage and the threshold, which is 3.6% of tau.

**Cause.** At each CLKC edge the large input pair of the StrongARM pulls
about 90 fC from each input. The replica node carries 4.5 pF and the
threshold node only 1.8 pF, so the two inputs moved by different amounts.

**Fix.** The threshold node carries a copy of the replica bank, switched by
the same code, so both inputs see the same capacitance and the kick is
common mode. The comparator then decided within 0.3 ns of the analog
crossing at all three corners.
