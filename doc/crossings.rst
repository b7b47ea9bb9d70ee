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
mismatch unless the row says so. The resonator core is extracted, and the
replica, comparators, latch, DAC and bias are schematics with estimated
wire loads. The figures come from ``signoff run signoff/crossings.toml
-j 2`` on 2026-12-22, except the boundary line, which comes from
``signoff sim benches/boundaries.toml boundaries --corner C`` on the same
day. The noise is an estimate from .noise. The time-constant errors are
read against the nominal that the datasheet defines in section 8,
Calibration.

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
     - 9.48
     - 7.54
     - 9.32
     - 7.70
   * - Op-amp loop phase margin (deg)
     - >= 55
     - 67.5
     - 71.8
     - 69.8
     - 70.1
   * - First-stage gain at 1 kHz
     - > 0
     - 52.6
     - 54.9
     - 52.6
     - 56.0
   * - CMFB step overshoot (%)
     - <= 20
     - 0
     - 0
     - 0
     - 0
   * - In-band input-referred noise (uV rms)
     - <= 70
     - 43.1
     - 54.2
     - 39.0
     - 56.5
   * - Code chosen by the calibration
     - 
     - 3
     - 2
     - 7
     - 0
   * - Trimmed time constant error (%)
     - -6 to 6
     - -0.68
     - -1.69
     - -2.81
     - +4.96
   * - Same, 20 mismatch samples (%)
     - -6 to 6
     - 
     - 
     - -3.03 to -2.59
     - +4.78 to +5.13
   * - Untrimmed error, code 3 (%)
     - reported
     - -0.68
     - +6.23
     - -25.6
     - +36.8
   * - Resonator Q from the pole fit
     - 
     - -201
     - 375
     - 44.9
     - -39.3
   * - Worst error beside a code boundary (%)
     - 
     - +5.02, -4.69
     - +4.50, -5.07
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
half plane, and no row bounds Q yet. The comparator offset is run at the
transistor crossings only, and the boundary sweep gives the worst residual
above and below a boundary. The whole run took 488 s with two cores
(940 s of CPU, about 16 core-minutes) and ended SIGNOFF OPEN, on the
comparator offset row alone, which stands in the pending list.

3. Cases kept as rows
=====================

No block stopped working at a crossing, and every short bench met the rows
of the specification. Two cases are kept as rows of their own, because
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
   * - replica_offset_sigma
     - the replica comparator's input offset, 20 samples, against the
       0.5 mV it is sized for
     - ss_cold, ff_hot_low_supply

The largest trimmed error beside a code boundary is not a row, because
its sweep takes about 62 trim runs a corner. It is run outside CI by
``signoff sim benches/boundaries.toml boundaries --corner C`` at ss_cold
and ff_hot_low_supply. The boundary and comparator cases are described in
the calibration range document, sections 3 and 5.
