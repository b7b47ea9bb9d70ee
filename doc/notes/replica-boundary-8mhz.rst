.. ============================================================================
.. replica-boundary-8mhz.rst  search held code 1 past +6 % at 8 MHz
.. ============================================================================

Search holds code 1 past +6 % at 8 MHz
======================================

**Failure.** At 8 MHz and slow_cold (ss, 1.62 V, 0 C, res and cap high),
two of the five mismatch samples of the tau_trimmed_8m row ended on code 1
at +7.56 % and +7.38 %, and the other three on code 0 at -2.14 to -2.39 %.
The boundary sweep at the same corner placed the 1|0 boundary at a plate
scale of 0.998, with +7.23 % on code 1 and -2.51 % on code 0, so the corner
itself lies 0.2 % of capacitance past the boundary. At 4 MHz the same
boundary reads +5.80 % and -3.82 %.

**Cause.** Two shifts add at the 1|0 boundary, where the step is 10 %. At
ss the boundaries sit above the half step at every rate (4|3 at +4.94 %
and -2.48 % at 4 MHz with typical passives). At cap high the replica reads
short by the share of its own 0.31 pF times the corner, because that
capacitance does not follow the kit's MIM. The share is 5.7 % of the
replica at 4 MHz and 10.9 % at 8 MHz, which gives about 0.7 % and 1.3 % at
cap high. At 8 MHz the boundaries at ff, 1.62 V, 70 C with res and cap low
also sit high (6|5 at +4.82 % and -1.60 %), so a shift of the threshold
alone would move the miss to the other end.

**Fix.** Sub-bank 1 of the replica gained a plate of its own, first of
5.1 um and then of 3.6 um, which moves the replica's share of fixed
capacitance back toward the filter's. With the 3.6 um plate the 1|0
boundary at this corner reads +4.91 % and -4.67 % at 8 MHz, and the five
samples of slow_cold end on code 0 at -3.02 to -2.81 % (design note on the
replica at the rates). The node's own share is unchanged, so a replica
of twice the capacitance on half the resistance remains the way to take
the corner dependence out.

Runs: ``signoff sim signoff/divreso.toml trim --corner slow_cold --samples
5 --at fclk=8e6`` and ``signoff sim benches/boundaries.toml boundaries
--corner C --samples 0 --at fclk=8e6`` at ss_cold_rc_high and
ff_hot_rc_low, 23 December 2026, extracted core.
