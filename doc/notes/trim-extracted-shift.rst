.. ============================================================================
.. trim-extracted-shift.rst  trimmed error moved up on the extracted core
.. ============================================================================

Trimmed time constant moved up on the extracted core
====================================================

**Failure.** With the extracted core, the filter time constant at a given
code is about 1.5 % longer than on the schematic (f0 37.9 kHz against
38.4 kHz at tt). The trim bench over 20 mismatch samples read +2.02 to
+2.52 % at tt on code 3 and +4.75 to +5.18 % at ff, 1.98 V, 70 C with res
and cap high on code 0. The schematic boundary sweep had left +4.87 % on
code 1 at the 1|0 boundary, so that boundary was expected past +6 % on the
extracted core.

**Cause.** The replica is not drawn, so its time constant follows the
schematic, while the filter gains the wiring capacitance of the drawn
banks and resistor rows. Every code boundary is then expected to move
by the same 1.5 % of filter error.

**Fix.** The threshold divider moves from 17/36 to 10/21 (22 over 20 units
of l = 18.07 um, same output resistance and area), which lengthens the
replica crossing by about 1.2 %. A first try at 21/44 (1.5 %) left the
worst boundary residual at -5.37 % at ff, 1.62 V and 70 C, and 10/21 gives
+5.02 % and -5.07 % at the two transistor crossings. The runs are in the
calibration range document, sections 3 to 5. The code 0 and code 7 ends
of the bank are not moved by the replica, so the passive crossings keep
their extracted figures (+4.78 to +5.13 % and -3.03 to -2.59 %).

Runs: ``signoff sim -j 2 signoff/divreso.toml trim --corner tt`` and
``signoff sim -j 2 signoff/crossings.toml trim --corner ff_hot_rc_high``,
2026-12-22, with the 17/36 divider.
