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
     - Boundary sweep on the extracted core (DIVRESO calibration range,
       section 3); trim bench at every corner with 20 mismatch samples.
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
     - Loop-gain bench at every corner; model bench (sndr_peak) at every
       corner with the op-amp's measured response.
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
     - The whole-circuit record reports hd3_dbc at 60 kHz. The model takes
       a cubic output term from a DC sweep of the op-amp across the swing
       and runs its SNDR tone at 9.89 kHz, where the third harmonic falls
       in band.
     - Whole-circuit conversion (hd3_dbc); model bench (sndr_peak, and
       hd3_dbc of the model printed beside it).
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
     - The model bench identifies R1 to R7, C1 to C3 and the node
       capacitances at the searched code from three AC drives of the
       network's ports, and the op-amp from its own AC run. The model's f0
       is fitted from its own impulse response. The AC run of the core at
       the same code serves only the comparison.
     - Model bench (resonance_agreement). The planted R4 = R5 fault moved
       the model's f0 from 38.2 to 63.2 kHz at tt, and the AC run with it
       (model bench run of 22 December 2026 on a patched copy).
4. Review of the first landing
==============================

A run of the landed main on a second host of the same kind, and a reading
of the landed benches, gave the six cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - On a host 2.5 to 3 times slower in ngspice, the three whole-circuit
       runs had not finished after their 60 minutes, and CI failed after
       73 minutes.
     - CI fails
     - The whole-circuit deck lets the step grow to 25 ns between the
       clock edges, runs trtol 14 in place of the 1 that XSPICE sets, and
       uses KLU with device bypass. On the extracted core it took 943 s
       at tt in the clean-clone CI run against 3,173 s as landed. The CI
       run took 78.1 core-minutes, about 117 minutes of bench runs on a
       host three times slower with two cores. Held to two cores, the
       clean-clone runs of d3e97c0 and 3a9bf84 took 48.6 and 48.8
       minutes, about 146 minutes three times slower, so the case stays
       open (design note "CI time of the whole-circuit run").
     - CI log: time of every bench, whole-circuit seconds per clock and
       total core-minutes .
   * - 2
     - At ff, 1.98 V, 70 C with res and cap high the trim ended on code 0
       at +7.47 %, and at ss, 1.62 V, 0 C with res and cap low on code 7
       at -6.37 %.
     - Misses tau_trimmed at a crossing
     - Resistor unit of w = 0.69 um. Filter and replica banks are
       built from one 13.62 um MIM cell, ten fixed and 1, 2 and 4
       switched, and the replica's threshold at 10/21 of the reference
       span sets the half-LSB offset of the search, centred on the
       extracted core. At the passive crossings the trim now ends at
       -3.03 to -2.59 % and +4.78 to +5.13 % over 20 samples.
     - Trim rows of signoff/crossings.toml; DIVRESO calibration range, sections 3 and 4.
   * - 3
     - The trim bench killed ngspice after 240 s and ran it again, a
       wall-clock limit that a slower host or the extracted core can trip.
     - CI can fail at random
     - The search and the AC run are two ngspice sessions with the same
       mismatch draw, checked by a witness resistor, and the AC session
       holds no d_cosim instance. No time-out or retry is left
       (design note "Trim session hung after the calibration").
     - Trim bench at every corner with 20 samples; witness tests in
       tests/test_rctrim.py.
   * - 4
     - On a fresh machine ``make test`` needed pytest and ``make spectrum``
       matplotlib, which only the CI script installed.
     - A new user's commands fail
     - The Makefile builds build/venv from requirements.txt with pinned
       versions, and every target runs in it.
     - .ci/run, which calls ``make test`` alone with an empty HOME.
   * - 5
     - sndr() on a constant bit stream returned a tone of -328 dBFS and an
       SNDR of -3.4 dB.
     - Wrong figure from a dead record
     - sndr() raises an error when the tone lobe is not 10 dB above the
       noise of as many bins.
     - tests/test_spectrum.py (constant, alternating and noise-only
       records, margins of 20 and 3 dB).
   * - 6
     - The trim bench read its AC files with its own parser, and CLK was
       buffered twice on its way into the calibration logic.
     - Minor
     - The bench reads wrdata output through divreso.wrdata, and the
       logic takes the top level's clock buffer.
     - tests/test_rctrim.py (resonance read from wrdata files, faults).

5. Third review
===============

The table below lists the three findings of the third review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Drawn as unit cells, the bank must cover an RC ratio of about 1.92,
       and with ten cells to the fixed part the ff crossing with res and
       cap high lands on code 0 at +6.1 % without mismatch.
     - Misses tau_trimmed at a crossing
     - Resistor unit of w = 0.69 um, which halves the width term. Filter
       and replica banks are built from one 13.62 um MIM cell, and the
       bank was refitted on the range of the drawn bank.
     - Trim rows of signoff/crossings.toml and signoff/divreso.toml.
   * - 11
     - Rounding left 1.2 % for the other errors, and the divider,
       replica resistor, comparator and plate tracking could take more at
       2.5 sigma, so a seed in about eight could miss.
     - Misses tau_trimmed on some seeds
     - Threshold divider with four times the resistor area, replica
       StrongARM pair for 0.5 mV sigma, replica bank of the filter cell.
     - Trim rows with 20 mismatch samples at every corner.
   * - 12
     - The MIM line of the area budget left out the cell spacing.
     - Area budget only
     - Budget of 0.1 mm2 with 38,000 um2 of MIM. The resistor row is
       drawn under the banks, and the core measures 99,096 um2.
     - resonator.area_um2 of signoff/resonator.toml.

6. Mismatch rows
================

Three rows guard the matching of the op-amp, each over 20 mismatch samples
at every corner on the extracted core. The first stage's cross-coupled load
is 0.95 of its diode, so a draw that tipped the ratio past one would latch
the stage. The loop-gain bench prints the first stage's gain at 1 kHz,
which is positive unless it latches, next to the UGBW and phase margin.

R4 = 3 R5 cancels the s^2 term of the filter only as far as the two match,
so the resonator's pole pair leaves the imaginary axis with mismatch and
with the substrate capacitance of the drawn resistors. The pole pair of the
filter is the zero pair of the noise transfer function, so a finite Q
raises the in-band quantization noise. With the zero pair at
w0^2 = 0.6 wB^2, the noise rises by the factor below over the band from DC
to wB.

.. math::

   1 + \frac{w_0^2}{Q^2}
       \frac{\int_0^{w_B} x^4 \, dx}{\int_0^{w_B} x^2 (x^2 - w_0^2)^2 \, dx}
   = 1 + \frac{5.25}{Q^2}

The SNDR budget of the plan (DIVRESO Architecture, section 5.2) gives 1 dB to the resistor
parasitics and the DAC edges. Half of it, 0.5 dB, is given to finite Q,
which needs |Q| >= 6.56, so the row resonator_q_mismatch holds the trim
bench's fitted 1/Q within +/-0.15. Its sign covers poles in the right half
plane, which the extracted core shows (Q of -26 to -30 at slow_cold).

7. Model and calibration logic
==============================

The table below lists the repair asked for by the review of the second
landing and the faults found while the model was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A whole-circuit record whose calibration never ended (READY low, the
       loop held in reset, DOUT at a density of exactly 0.5) printed
       t_valid_us, vout_pk, power_uw and an SNDR of 320.8 dB before it
       failed on READY.
     - Rows judged on a dead record
     - The post script checks READY and the record before any figure and
       prints none from a record that fails. sndr() raises on a record with
       no tone 10 dB above the noise of its bins.
     - tests/test_modulator_post.py (calibration never ran, READY after
       the record) and tests/test_spectrum.py (constant, alternating and
       noise-only streams).
   * - 14
     - With R4 lumped, the model put f0 at 36.8 kHz at tt against 37.9 kHz
       from the AC run of the extracted core (-2.9 %), and Q at +21
       against -948.
     - Resonance agreement near its limit
     - R4 is two halves with the string's substrate capacitance between
       them, and the op-amp input carries its Miller part behind the
       first-stage pole (design note "Model resonance of a lumped
       network").
     - Model bench (resonance_agreement), tests/test_model_sim.py and
       tests/test_blockfit.py.
   * - 15
     - The model's dynamic range failed at tt because the SNDR of the four
       levels up to -40 dBFS rose 0.77 dB per dB, from the idle-tone
       scatter of single records.
     - Figure missing
     - The extrapolation takes the seven levels up to -20 dBFS (slope
       0.92).
     - Model bench (dynamic_range), tests/test_model_sim.py.


8. Multi-rate clocking
======================

The table below lists the findings of the review of the multi-rate plan
(DIVRESO Architecture, section 10), the two faults found while it was
built, and the repair of the DAC resistor found in the review of the last
landing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A disabled sub-bank leaves 1.5 to 3 % of itself on its top-plate
       node. The filter does not see it, because that node is SUM, VX or the
       output, but a replica with its top plates on the RC node would run
       long and trim the filter short by as much.
     - Blocks tau_trimmed
     - The replica's sub-banks 2 to 4 and their threshold copies are
       switched on the RC-node side, so a disabled one is cut off.
     - Trim rows at 2, 4 and 8 MHz (tau_trimmed, tau_trimmed_2m,
       tau_trimmed_8m) and the planted fault fault_replica_rate.
   * - 17
     - With today's op-amp current at 2 MHz the 2 MHz power row would miss.
     - Misses a power row
     - The bias block cuts the op-amp and CMFB current to two thirds at
       2 MHz and doubles it at 8 MHz with switched mirror units.
     - power_rates at 2 MHz; rate_loop_crossing and rate_loop_pm at every
       corner.
   * - 18
     - A RATE change with RSTN high recalibrated on the old clock and raised
       READY on a filter 35 % short or 54 % long.
     - Out of range
     - RATE is taken only while RSTN is low. A change with RSTN high, or the
       reserved code, drops READY, resets the filter and powers the replica
       down until RSTN has been cycled.
     - Logic bench (logic_bench, logic_rate_codes, logic_rate_changes).
   * - 19
     - Full-length whole-circuit runs at 2 and 8 MHz would break the CI
       budget, and the only 8 MHz power run stood at slow_cold.
     - CI time, power at the wrong corner
     - Short whole-circuit runs of 200 clocks at 8 MHz (tt, slow_cold) and
       2 MHz (tt); conversion at those rates is judged on the model.
     - reset_release_8m, reset_release_2m, filter_swing_8m,
       filter_swing_2m, power_rates; CI log.
   * - 20
     - The core's area was budgeted without the switches.
     - Area budget only
     - About 0.16 mm2 is planned with the resistor rows under the banks.
     - resonator.area_um2 of signoff/resonator.toml.
   * - 21
     - Rdac was built from the w = 0.35 um unit and R1 from the 0.69 um
       unit, so the DAC full scale moved against the input by about 3.4 %
       of R with the width corner.
     - Full-scale drift
     - Rdac is six units of the filter's resistor, of equal value.
     - model.dac_current_ua at every corner (dac_current).
   * - 22
     - A gate decode and transmission gates in each of the ten banks made
       the whole-circuit run 2.8 times slower (design note on the cost of
       the bank's gates).
     - CI time
     - One decode in the core; single PMOS switches; sub-banks 3 and 4
       share their switches.
     - CI log (whole-circuit seconds per clock).
   * - 23
     - The replica's own 0.31 pF is 5.7 % of the replica at 4 MHz and
       10.8 % at 8 MHz, so the 8 MHz search ended a code low at -7.6 %.
     - Blocks tau_trimmed_8m
     - The replica's sub-bank 1 is two cells short and the threshold is at
       the midpoint (design note on the replica's own capacitance).
     - tau_trimmed_8m, tau_trimmed_2m.
   * - 24
     - Bank switches sized for 2 ns of RC loaded VY with their junction and
       gate capacitance, and the phase margin of the extracted loop fell to
       55.0 degrees at slow_cold.
     - Thin margin on opamp_pm
     - Switches at a quarter of that width (about 8 ns of RC at
       slow_cold), which gave 60.0 degrees. The plan's 2 ns aim for the
       switched branches is not kept, because the loop rows judge the
       trade directly.
     - opamp_pm, opamp_pm_mismatch, rate_loop_pm on the extracted core.
