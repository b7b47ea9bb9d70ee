.. ============================================================================
.. dcosim-one-analysis.rst  d_cosim serves only one analysis a session
.. ============================================================================

d_cosim serves one analysis a session
=====================================

**Failure.** An AC run after the calibration transient in the same ngspice
session stopped the Icarus model with "This VVP simulation has already run
and can not be reused".

**Cause.** The Icarus side of d_cosim runs once per session.

**Fix.** The trim bench runs the transient first and takes the code of the
two AC runs from their own sources, set from the code read at the end of the
transient. The session is kept, so the mismatch draw stays the same. Every
deck with the calibration logic makes its transient the only analysis that
needs it.
