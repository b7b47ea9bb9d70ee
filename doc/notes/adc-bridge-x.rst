.. ============================================================================
.. adc-bridge-x.rst  calibration ran at twice the clock rate
.. ============================================================================

Calibration at double speed
===========================

**Failure.** The first calibration through d_cosim raised READY after
7.6 us instead of 13.5 us and ended on code 0.

**Cause.** An adc_bridge gives an unknown value while its input is between
in_low and in_high. Icarus counts 0 to X and X to 1 as two rising edges, so
every clock edge advanced the state machine twice.

**Fix.** The input bridges of rctrim_cosim have equal thresholds at half the
supply, so no unknown state is passed to the logic.
