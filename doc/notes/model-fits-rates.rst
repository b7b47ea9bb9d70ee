.. ============================================================================
.. model-fits-rates.rst  op-amp and input fits at 2 and 8 MHz
.. ============================================================================

Op-amp and input fits at 2 and 8 MHz
====================================

**Failure.** On the extracted four-part core the model bench stopped at
2 MHz with "fit_amplifier: the response does not fit three poles and two
zeros (11% rms)" and at 8 MHz with "fit_input: the input admittance does
not fit (11.2% rms)" at tt, and with 11 to 17 % and 11 to 13 % at the
other corners. The model rows at 2 and 8 MHz were therefore not measured.

**Cause at 2 MHz.** With all four sub-banks on the output, the switched
bank branches lift the phase of the op-amp response from -150 degrees near
2 MHz to -70 degrees at 50 MHz, and the rise starts just above the loop
crossing (near 3 MHz). Three poles and two zeros spent their one doublet
on the band below, so the fit was 20 to 40 % off between 10 and 50 MHz
and still 5 to 8 % off from 1 to 10 MHz, around the crossing that sets the
loop's margin.

**Cause at 8 MHz.** The feedforward pair's gate-drain capacitance (about
5.2 fF) joins the op-amp input to the output, so its Miller current
follows the whole op-amp gain with both of its poles. Past the second pole
that current turns negative, and the input capacitance dips from 0.52 pF
to 0.24 pF near 1 MHz before it returns. The one-pole Miller form falls
monotonically to its high-frequency value and cannot show the dip. At
8 MHz the first-stage pole is highest (about 80 kHz), so the 10 to 400 kHz
span of the fit reached into the dip. The DC-loop correction was not at
fault, because the new form fits the corrected admittance to under 1 %
rms from the bottom of the span at every rate.

**Fix.** The op-amp is fitted with four poles and three zeros at every
rate, up to the same 50 MHz. The added zero and pole start at three and
ten times the unity-gain frequency, and a pole or zero more than a decade
above 50 MHz is dropped. At tt and 2 MHz the fit puts zeros at 6.4 and
31.7 MHz and a pole at 85 MHz. The input admittance is fitted as
p c_hf + p cio A(p) + p cm / (1 + p/wm) from 5 kHz at 4 MHz (scaled with
the clock) to 50 MHz, with A the measured gain of the same run, and the
model adds cio dy/dt to the summing-node current. The misfit limits of 8
and 10 % are unchanged. The model bench now also runs the level sweep at 2
and 8 MHz, so the dynamic range rows there have a figure.

The table below gives the model bench runs on the extracted core at
commit cfdbf71 with this change
(``signoff sim signoff/divreso.toml model --corner C --samples 0``,
23 December 2026). Over the nine runs the op-amp fits left 0.22 to 1.06 %
rms and the input fits 0.68 to 0.95 %.

.. list-table::
   :header-rows: 1
   :widths: 20 16 20 22 22

   * - Corner
     - Rate
     - SNDR (dB)
     - f0 error (%)
     - DR (dB)
   * - tt
     - 2 MHz
     - 69.87
     - 1.32
     - 75.07
   * - tt
     - 4 MHz
     - 68.69
     - 1.14
     - 73.41
   * - tt
     - 8 MHz
     - 67.63
     - 0.89
     - 71.76
   * - slow_cold
     - 2 MHz
     - 69.59
     - 1.21
     - 74.97
   * - slow_cold
     - 4 MHz
     - 68.90
     - 1.09
     - 72.45
   * - slow_cold
     - 8 MHz
     - 68.00
     - 0.69
     - 70.94
   * - fast_hot
     - 2 MHz
     - 69.79
     - 1.57
     - 74.73
   * - fast_hot
     - 4 MHz
     - 68.81
     - 1.38
     - 73.15
   * - fast_hot
     - 8 MHz
     - 67.65
     - 1.02
     - 70.73

At tt and 4 MHz the fits changed too. The peak SNDR moved from 69.33 to
68.69 dB, the dynamic range from 73.31 to 73.41 dB and the resonance error
from 1.23 to 1.14 %. The SNDR step lies within the scatter of the four
records. Over five seeds of the same records the mean was 69.05 dB with
the old parameters and 69.13 dB with the new ones, and scaling csum by
1.001 alone moved one seed by 0.4 dB. Over 20 seeds the 2,000-clock
whole-circuit record read 68.46 and 68.96 dB (69.80 and 67.21 dB at the
bench's own seed). The dynamic range stretch goal of 72 dB is missed at
8 MHz (70.73 to 71.76 dB), where the thermal SNR at -3 dBFS in the
100 kHz band is estimated at about 70.7 dB.
