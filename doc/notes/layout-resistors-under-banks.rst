.. ============================================================================
.. layout-resistors-under-banks.rst  bank rows drawn over the resistor row
.. ============================================================================

Resistor row under the capacitor banks
======================================

**Failure.** With the 0.69 um unit, the core drawn with the resistor row
beside the banks measured 136,660 um2, against the 0.1 mm2 budget of the
core. The resistor row alone takes 262 x 207 um, and the ten banks about
the same footprint.

**Cause.** The resistor strips use only poly and li in their bodies, while
the banks use met1 to met4, so the two footprints could share one area.

**Fix.** The bank rows are placed over the resistor row, with the switch
blocks outside its tap ring because their diffusion must not meet the
poly. Every run of strips has an even count so that both ends reach the
channel above the row, dummies are tied to the ring below it, and the ring
carries met1 only on its top side, where no bank track crosses it. The
strips then lie under the bottom plates and the bank tracks, and the rows
are judged on the netlist that Magic extracts from this. Further steps (op-amp rows side by side, two bank
rows sharing one channel, bottom plates 1.3 um apart) brought the core to
99,096 um2. On the extracted core at tt the resonance moved from
38.411 kHz (schematic) to 37.907 kHz and the time-constant error at the
reset code from +0.83 % to +2.17 % (trim bench, code 3, no mismatch).
