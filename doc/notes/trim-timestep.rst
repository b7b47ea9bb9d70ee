.. ============================================================================
.. trim-timestep.rst  mismatch samples stopped at the first time point
.. ============================================================================

Trim runs stopped at the first time point
=========================================

**Failure.** Three of 60 mismatch samples of the trim bench stopped with
"Timestep too small" at the first 20 ps time point.

**Cause.** Not found. Driving unknown bridge outputs low instead of to
mid-rail did not change it.

**Fix.** The transient of the trim bench runs with a 0.1 ns step. The three
failing samples and all 60 samples then ran.
