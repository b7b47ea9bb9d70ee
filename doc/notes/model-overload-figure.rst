.. ============================================================================
.. model-overload-figure.rst  overloaded loop gave no SNDR
.. ============================================================================

Overloaded loop gives no SNDR
=============================

**Failure.** In the clean-clone CI run of the multi-rate submission
(23 December 2026) the planted fault fault_r4_equals_r5 was not caught.
At tt and slow_cold the faulted model read an SNDR under the bar, but at
fast_hot the model bench exited with "the loop overloads at -3 dBFS
(clock 3)", so the row had no figure there, and an error is not a failure.

**Cause.** The model stopped a record at its first overload and gave no
bits, and the bench turned that into an error. With R4 equal to R5 on the
extracted core at fast_hot the fitted filter has a real pole pair in the
right half plane (model f0 990 kHz, Q -0.50), so the op-amp output runs
past the peak of its cubic within three clocks. A circuit in that state
still converts, badly, with its op-amp held at its rails.

**Fix.** With +rails=1 the model holds the op-amp output at the peak of its
cubic, and at half the 1.8 V swing limit, once it gets there, and runs the
record to its end. The -3 dBFS records of the peak SNDR use it, and their
SNDR is read with no tone or window-leakage margin when they overload. The
bench prints overload_clock (-1 when the records stay stable). A record
that never overloads is unchanged, bit for bit (test in
tests/test_model_sim.py). The level sweep of the dynamic range still stops
at the first overload, and a loop with no stable level or an overloaded
whole-circuit condition leaves only those rows unmeasured. The faulted core
at fast_hot then read 35.8 dB with overload at clock 3 (``signoff sim
signoff/divreso.toml model --corner fast_hot`` on a patched copy).
