.. ============================================================================
.. dac-tail-8mhz.rst  DAC pulse fit at 8 MHz
.. ============================================================================

DAC pulse fit lost its falling edge at 8 MHz
============================================

**Failure.** The first model bench run at 8 MHz stopped in the DAC pulse
fit with "edges out of order (on 19.28 ns, off 166.8 ns)". The run used
the blocks of the 4 MHz design behind the new port lists, at tt, with the
DAC unchanged.

**Cause.** CLK75 ends the pulse at 87.5 % of the period, 15.6 ns before the
next sampling edge at 8 MHz, and the falling edge of the DAC current has a
time constant of about 5 ns through the resistor's substrate capacitance.
About 10 % of the plateau was still flowing at the clock edge, so the 10 %
point of the fall lay in the next clock. The fit looked for it only inside
the pulse's own clock and took the tail of the previous pulse instead.

**Fix.** The fit follows the falling edge into the first eighth of the next
clock, before the next pulse starts, and the DAC deck runs one clock more
so that the last pulse has that eighth too. The model already carries a
tail into the following clocks. At 4 MHz the fitted pulse is unchanged,
because its tail ends inside its own clock.
