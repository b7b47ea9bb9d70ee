.. ============================================================================
.. resonance-offset.rst  resonance moved up by the op-amp gain
.. ============================================================================

Resonance above target with the real op-amp
===========================================

**Failure.** At code 3 and tt the first core resonated at 43.2 kHz, 11%
above the 38.73 kHz target. With more op-amp gain it still sat at
40.47 kHz, 4.5% high, at all three corners.

**Cause.** C3 runs into the low-impedance VY node, so the op-amp gain in the
network is only about 62 dB at 40 kHz. The finite gain adds to the
denominator of the filter, which raises the resonance by an almost constant
4.1 to 4.3% at every corner. The same network with an ideal op-amp
resonates at 38.87 kHz.

**Fix.** The op-amp gain was raised first (cross-coupled load ratio 0.95,
L = 4 loads, a longer output stage). The remaining offset was taken out of
R3, lengthened from 120 um to 134.3 um, so RY is 108.8 kOhm and GY is about
0.23 C fs. Because the shift is the same at every corner, the calibration
keeps its range.
