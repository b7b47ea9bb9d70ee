.. ============================================================================
.. crossings.rst  short benches at the crossings of the ranges
.. ============================================================================

==================
DIVRESO crossings
==================

1. Crossings
============

The corners of the specification pair slow transistors with cold and low
supply and fast transistors with hot and high supply, and they move the
passives with the transistors. The crossings below pair the ranges the
other way, and are the corners of signoff/crossings.toml.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 70 C
     - typical
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 70 C
     - high

2. Results
==========

The table below gives each short bench once at each crossing, without
mismatch unless the row says so. The figures come from
``signoff run signoff/crossings.toml`` on 2026-12-22, all on schematics
with estimated wire loads. The noise is an estimate from .noise.

.. list-table::
   :header-rows: 1
   :widths: 32 12 17 17 17 17

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low_supply
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Op-amp loop UGBW (MHz)
     - >= 4.6
     - 12.16
     - 9.37
     - 12.00
     - 9.56
   * - Op-amp loop phase margin (deg)
     - >= 55
     - 69.6
     - 74.7
     - 71.7
     - 73.1
   * - First-stage gain at 1 kHz
     - > 0
     - 50.6
     - 52.9
     - 50.6
     - 54.5
   * - CMFB step overshoot (%)
     - <= 20
     - 0
     - 0
     - 0
     - 0
   * - In-band input-referred noise (uV rms)
     - <= 70
     - 43.3
     - 56.0
     - 39.0
     - 61.8
   * - Code chosen by the calibration
     -
     - 3
     - 2
     - 7
     - 0
   * - Trimmed time constant error (%)
     - -6 to 6
     - -2.08
     - -3.46
     - -3.96
     - +3.46
   * - Same, 20 mismatch samples (%)
     - -6 to 6
     -
     -
     - -4.19 to -3.79
     - +3.26 to +3.60
   * - Untrimmed error, code 3 (%)
     - reported
     - -2.08
     - +4.71
     - -26.8
     - +35.1
   * - Resonator Q from the pole fit
     -
     - -135
     - 685
     - 53.6
     - -38.7
   * - Worst error beside a code boundary (%)
     - <= 6
     -
     - 5.21
     -
     -
   * - Replica comparator offset, sigma of 20 (mV)
     - <= 0.5
     - 0.83
     - 1.01
     -
     -

The loop gain, CMFB and noise benches run the core at code 3, as at the
corners of the specification. A negative Q is a pole pair just in the right
half plane, and no row bounds Q yet. The boundary residual and the
comparator offset are run at the crossings named in their rows only. The
whole run took 15 minutes with two cores and ended SIGNOFF FAIL, on the
comparator offset row alone.

3. Cases kept as rows
=====================

No block stopped working at a crossing, and every short bench met the rows
of the specification. Three cases are kept as rows of their own, because
they bound the calibration at the crossings. The comparator offset is
unmet after three attempts.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Row
     - Case
     - Corners
   * - tau_trimmed_mismatch
     - the trimmed time constant over 20 mismatch samples where the RC
       factor is at its ends
     - ss_cold_rc_low, ff_hot_rc_high
   * - tau_trimmed_boundaries
     - the largest trimmed error on either side of a code boundary, from the
       boundary bench
     - ff_hot_low_supply
   * - replica_offset_sigma
     - the replica comparator's input offset, 20 samples, against the
       0.5 mV it is sized for
     - ss_cold, ff_hot_low_supply

The boundary and comparator cases are described in the calibration range
document, sections 3 and 5.
