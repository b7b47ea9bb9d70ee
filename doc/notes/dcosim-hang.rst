.. ============================================================================
.. dcosim-hang.rst  a trim session that never finished
.. ============================================================================

Trim session hung after the calibration
=======================================

**Failure.** In the first whole sign-off run, one of the 60 trim samples
(tt, sample 13) did not finish within the bench's time limit, so
tau_trimmed had no value at that corner. The first repair killed a session
after 240 s and ran it once more, which a slower host or the extracted core
could trip.

**Cause.** The session stopped in the operating point of the first AC run,
right after d_cosim printed that its VVP had already run. Every analysis
builds its d_cosim instance again, and the Icarus shim of ngspice
(src/xspice/verilog/icarus_shim.c, read here) starts a fresh VVP coroutine
on a libvvp whose engine runs once a process. The second start returns
without a compiled design, and what the AC operating point then waits on is
left to chance, so the same deck and seed finished in about 30 s when run
again by hand.

**Fix.** The trim bench runs two ngspice sessions. The search session holds
the calibration logic and has a transient as its only analysis. The AC
session holds no d_cosim instance at all, drives the same kit drivers from
sources and takes its code from the search. Both sessions place the same
kit devices in the same order before a witness resistor of the filter unit,
so they draw the same mismatch, and the bench fails if the witness values in
the two logs differ by more than one part in a million. The time-out and the
retry are gone.
