.. ============================================================================
.. model-bench-rates.rst  model bench block runs at 2 MHz and on the new banks
.. ============================================================================

Op-amp input fit at 2 MHz and a slow DC sweep
=============================================

**Failure.** The first model bench run on the four sub-bank banks and the
rate-switched bias (schematic core, tt) stopped at 2 MHz in the fit of the
op-amp input admittance with "the input admittance does not fit (12.1 %
rms)". The same run spent 105 to 150 s of its 190 to 250 s of block runs in
the op-amp DC sweep at each rate.

**Cause.** At 2 MHz the bias gives the op-amp two thirds of its 4 MHz
current, so its second stage bends the input admittance inside the fixed
5 to 200 kHz span of the one-pole Miller fit. Below a few kHz the span also
held the current of the bench's own 1 MH DC-loop inductors, which reads as a
negative capacitance of A/(w^2 L). The DC sweep falls back to dynamic gmin
stepping at nearly every point (57 of 61) under the start-up file of
signoff, which selects the hsa compatibility mode, and each stepping costs
more with the added sub-bank devices. The same deck without that mode took
23 s with two steppings in all. The landed blocks showed the steppings too
(47 of 61 points).

**Fix.** The bench adds the inductor current back from the measured output
and input, which leaves the admittance flat down to 1 kHz, and fits the
Miller part over 5 to 200 kHz at 4 MHz scaled with the clock (2.5 to
100 kHz at 2 MHz, 9.2 % rms there against 10 % allowed). At 4 MHz the
fitted Miller capacitance rose by about 6 %, the model's SNDR at tt moved
from 68.92 to 68.70 dB and its resonance error from 0.84 to 0.88 %.

The DC sweep is left as it is. More Newton iterations (itl2 = 300), a
shunt to ground at every node (rshunt) and a finer step did not stop the
steppings in hsa mode, and a slow transient ramp in place of the sweep
(17 s) moved the fitted cubic by 1 to 2 %, which was not taken.

On the bank that replaced the gated-code one (single PMOS switches, gate
decode shared in the core) the block runs at tt took 74, 92 and 66 s at 4,
2 and 8 MHz, the DC sweep 13 s at 4 MHz with 40 steppings, and every row of
the model bench at tt was met on the schematic core
(``signoff sim signoff/divreso.toml model --corner tt --schematic``).
