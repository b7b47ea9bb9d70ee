.. ============================================================================
.. modulator-extracted-time.rst  whole-circuit run time on the drawn core
.. ============================================================================

Whole-circuit run slow on the extracted core
============================================

**Failure.** ``signoff sim signoff/divreso.toml modulator --corner tt``
(22 December 2026), with the extracted core in the loop, took 3,173 s for
its 2,125 clocks, 1.49 s a clock, against about 10 minutes a corner for the
whole-circuit bench and its 60-minute allowance. Every row it prints was
met: reset_release 16.15 us, filter_swing 0.232 V, power 117.4 uW,
conversion 67.85 dB.

**Cause.** Not isolated. The extracted core adds about 1,800 parasitic
capacitors to the deck, and the run shared the machine with three other
ngspice jobs, so the figure mixes both effects.

**Fix.** None yet. The run is to be repeated on an idle machine, and the
deck made faster, before the bench can stand in CI.
