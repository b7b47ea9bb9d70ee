.. ============================================================================
.. replica-boundary-tilt.rst  code boundaries off the half step
.. ============================================================================

Search boundaries away from the half step
=========================================

**Failure.** A sweep of the bank plates through every code boundary at
ss, 1.62 V and 0 C left the filter at +5.96 % on code 1 just before the
search moved to code 0, and at -5.03 % on code 6 just after it left code 7.
The half step alone is 4.8 % and 3.0 % there, so only 0.04 % and 2 % were
left for mismatch.

**Cause.** The replica bank had nine fixed cells against the filter's ten,
which made each replica step a larger share of its bank than the filter's
step. The boundary then moved through the filter step from 0.3 of a step at
code 7 to 0.6 of a step at code 0.

**Fix.** The replica bank carries the filter's ten fixed cells, so every
boundary sits at the same share of its step, and the threshold divider is
19 over 17 units of a short string, 17/36 of the way up from VREFN in
place of the midpoint, which places that share at one half. The runs are
listed in the calibration range document, section 5, which covers the
three attempts.

Run: ``signoff sim signoff/crossings.toml boundaries --corner ss_cold``,
2026-12-22, on the schematic core, when the sweep was still a bench of the
crossings configuration.
