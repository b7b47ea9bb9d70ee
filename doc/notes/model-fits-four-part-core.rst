.. ============================================================================
.. model-fits-four-part-core.rst  model block fits on the four-part core
.. ============================================================================

Model fits on the extracted four-part core
==========================================

**Failure.** The model bench stopped at every corner on the extracted
four-part core in the clean-clone run of commit aa94e4c (23 December
2026), except slow_cold at 4 and 8 MHz. At 4 MHz the op-amp response left
9.6 to 10.9 % rms against three poles and two zeros fitted up to 100 MHz
(8 % allowed); at 2 MHz 15.6 to 16.7 %; at 8 MHz the op-amp fitted, but the
input admittance left 11.2 to 12.7 % against 10 %.

**Cause.** The bank switches are small, so each switched branch has a few
nanoseconds of RC, and the branches add pole-zero doublets on the output
some tens of megahertz up. Three poles and two zeros cannot follow them and
the band together. At 2 MHz all four sub-banks hang on the output, and the
doublets reach further down.

**Fix, in part.** The op-amp fit stops at 50 MHz, four times the loop
crossing at 8 MHz, since the model's step would not resolve what lies above.
Refitted from the same block data, the 4 and 8 MHz responses then fit to
1.3 to 6.8 % at every corner, and the model bench at tt, 4 MHz, read
69.33 dB peak SNDR, 73.31 dB of dynamic range and a resonance 1.23 % from
the AC run. At 2 MHz the response still leaves 11 to 14 % (8.6 % up to
30 MHz at slow_cold), and a fourth pole fitted from the same starting
point did not converge, so it was not kept. The 2 MHz op-amp fit and the
8 MHz input-admittance fit stay open, with the model rows at those rates
on the pending list.
They were closed by new fit forms, in the design note on the op-amp and
input fits at 2 and 8 MHz.
