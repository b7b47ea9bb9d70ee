.. ============================================================================
.. dcosim-hang.rst  a trim session that never finished
.. ============================================================================

Trim session hung after the calibration
=======================================

**Failure.** In the first whole sign-off run, one of the 60 trim samples
(tt, sample 13) did not finish within the bench's time limit, so
tau_trimmed had no value at that corner.

**Cause.** The session stopped in the operating point of the first AC run,
right after d_cosim printed that its VVP had already run. The same deck and
seed, run again by hand, finished in about 30 s, so the hang does not follow
from the circuit or the mismatch draw.

**Fix.** The trim bench kills a session that runs longer than 240 s and runs
it once more with the same deck and seed. A second hang fails the run.
