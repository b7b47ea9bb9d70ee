.. ============================================================================
.. measurement.rst  measurement definitions changed during the first cut
.. ============================================================================

Measurement definitions
=======================

**Bit-density full scale.** Tracking the input against the 1 Vpp input full
scale put a -3 dBFS tone 0.16 off in the validity check, so a working loop
never read valid. The bit density of +1 belongs to the DAC level, 0.75 times
VREFP minus VREFN (0.6 V differential with R1 equal to Rdac). The check uses
that level.

**In-band noise sum.** A plain sum of the noise bins leaves out the signal
and DC bins and read 1.4 dB of SNR too high on white noise. The mean noise
power per bin is applied to the whole band, with in-band harmonic lobes
counted as measured.

**Loop-gain injection sign.** The first loop-gain bench read -8 dB at 1 GHz,
because the current through the N-side injection source enters the network
negated. The bench sums the two currents with that sign.

**Valid time before READY.** The first definition took the start of the
first good 40-clock window, and the typical run read 11.15 us, before READY
at 13.25 us, because the window still held bits from the reset phase. The
density instant is now the centre of that window, which read 16.15 us.
