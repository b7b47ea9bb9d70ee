.. ============================================================================
.. design_review.rst  plan review findings and their coverage
.. ============================================================================

=====================
DIVRESO design review
=====================

1. Scope
========

Before design work the plan was read against the specification and the
locked limits, and each fault found was recorded with a failing case. A
second reading of the plan and the specification added four cases. Each finding below names a concrete failing
case, its severity, the fix taken in the design and the test or run that
covers it. Where the covering part is not built yet, the case is held on the
pending list of the sign-off configuration.

2. First review
===============

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the replica bank half an LSB above the filter bank, the search
       truncates. At tt it ends on code 2 and leaves the filter 6.1% short.
     - Blocks tau_trimmed
     - The replica bank is half an LSB below the filter bank, so the
       successive-approximation search rounds to the nearest code.
     - Icarus search test (tests/test_rctrim.py) at RC factors 1.00, 1.03,
       0.746, 1.305 and at the centre of every code; trim bench at every
       corner with 20 mismatch samples.
   * - 2
     - A bank fitted to the three locked corners leaves no margin there and
       misses the crossings of the supply, temperature and passive ranges.
     - Margin loss, misses at the crossings
     - The bank was refitted over a continuous range (section 3, case 2).
     - Trim bench at the three corners, and at the passive crossings of
       signoff/crossings.toml with 20 mismatch samples.
   * - 3
     - C1 to C3 give no DC feedback, so an AC or noise run of the core
       rails the op-amp on any mismatch offset.
     - Blocks tau_trimmed
     - The AC, noise and trim benches close the DC loop with a bench-only
       1 MH inductor from each output to its own summing node. The trim
       bench keeps one ngspice session for the search and the AC run.
     - Loop-gain, noise and trim benches.
   * - 4
     - Driving the op-amp inputs from the test source removes their
       capacitance from the summing node, so a 4.55 MHz loop reads 6.1 MHz.
     - Loop-gain rows pass on a failing loop
     - Double injection at the joined SUM and AIN ports.
     - Loop-gain bench.
   * - 5
     - The capacitive feedback path makes the loop gain cross 0 dB several
       times below 100 kHz, so a first-crossing measure reads 0.00085 MHz.
     - Blocks the loop-gain rows
     - The figure is the last falling crossing above 1 MHz. The phase at
       each lower crossing is printed as well.
     - Loop-gain bench.
   * - 6
     - At 1 um width the substrate capacitance of R4 moves the resonator
       poles into the right half plane and delays the DAC current.
     - Loses 1.3 to 3.8 dB of SQNR
     - Resistor unit of 0.35 um width. The DAC pulse ends 31 ns before
       sampling. f0 is read by a pole-pair fit.
     - Trim bench (pole fit), whole-circuit conversion.
   * - 7
     - The noise budget left out the tied DAC pair in the gap and the rise
       of the op-amp noise gain through C1.
     - Minor
     - Budget restated at 55 uV. The noise bench includes the DAC in its
       gap state.
     - Noise bench.
   * - 8
     - The SNDR budget did not add up, and a 4.5 MHz loop costs about 3 dB
       of SQNR.
     - Margin loss
     - The op-amp is sized for a 6 MHz loop crossing at slow_cold.
     - Loop-gain bench at every corner; model (not built yet).
   * - 9
     - The whole-circuit run may not fit the CI time.
     - Estimate only
     - The run time of each bench at each corner is printed in the CI log.
     - CI log.

3. Second review
================

The table below lists the four cases of the second review and how each was
handled.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No row reads third-harmonic distortion. A 20 kHz tone puts it at
       60 kHz, out of band, so an op-amp giving -55 dBc passes every row and
       fails at a 10 kHz tone.
     - Could hide an SNDR miss
     - The whole-circuit record reports hd3_dbc at 60 kHz. The model is to
       take it as a cubic term and run its SNDR tone near 10 kHz.
     - Whole-circuit conversion (hd3_dbc); model pending.
   * - 2
     - The bank fitted at five points leaves up to 5.2% of rounding error
       between them (RC factor 1.275), 7.3% with the other errors.
     - Could miss tau_trimmed between corners
     - The bank was refitted as 0.797 C plus steps of 0.070 C, which bounds
       the rounding error at 4.2% over RC factors of 0.746 to 1.305. That
       range was taken with typical transistors. The kit's poly width
       shift moves with the transistor corner too, and the RC factor of the
       0.35 um unit then spans 0.720 (ss, 0 C, low) to 1.353 (ff, 70 C,
       high), outside the 0.777 to 1.255 that the bank covers. The unit
       and the bank were chosen again (third review, finding 10).
     - Trim bench at the three corners and the passive crossings; search
       test at every code centre; boundary sweep of the calibration range
       document.
   * - 3
     - The filter held in reset ties VCM to the op-amp outputs, so the CMFB
       offset moves the calibration threshold (18 mV for 5 mV).
     - Could miss tau_trimmed
     - The replica comparator has its own threshold divider between VREFP
       and VREFN.
     - Trim bench; whole-circuit run with the real bias block.
   * - 4
     - If the model took f0 from the AC run that it is compared with, the
       resonance agreement row could never fail.
     - Row without power
     - The model is to compute f0 from the code, the measured unit resistor
       and capacitor and the op-amp response. The AC run serves only the
       comparison.
     - Model (pending).
