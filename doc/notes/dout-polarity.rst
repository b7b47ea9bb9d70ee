.. ============================================================================
.. dout-polarity.rst  inverted output bit of the first top level
.. ============================================================================

Inverted DOUT
=============

**Failure.** In the first whole-circuit run the density of ones in DOUT fell
when the differential input rose.

**Cause.** A positive input current into SUMP drives OUTP down, so the
comparator resolves a low bit for a positive input. The loop itself was
correct, but DOUT was buffered from the latch's Q, which is the DAC's own
polarity.

**Fix.** DOUT is buffered from QB of the SR latch. The DAC keeps Q and QB as
before, so the loop sign is unchanged.
