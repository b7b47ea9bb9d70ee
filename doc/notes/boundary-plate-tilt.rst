.. ============================================================================
.. boundary-plate-tilt.rst  boundary sweep tilted by the replica's own node
.. ============================================================================

Boundary sweep tilted by the replica's own capacitance
======================================================

**Failure.** On the four-part bank, the boundary sweep at typical passives
left code 1 at +7.37 % beside the 1|0 boundary at ss, 1.62 V and 0 C, and
at +6.68 % at ff, 1.62 V and 70 C. From 7|6 to 1|0 the boundaries drifted
from about 0.4 to 0.75 of a step. The trim bench at fast_hot (ff, 1.98 V,
70 C, res and cap low) chose code 7 at an untrimmed -21.5 %, on the side of
the 7|6 boundary where the sweep at ff, 1.62 V and 70 C had placed code 6
(-22.7 %).

**Cause.** The sweep moves the RC with the MIM plates alone, by about 30 %
at the end boundaries, while a part of the kit moves its MIM by at most
14 % and leaves the rest to the resistors. The replica's RC node carries
0.31 pF of its own (comparator input, open switches), 5.7 % of the replica
at 4 MHz, and it does not scale with the plates. Sub-bank 1 holds two cells
fewer to make room for it, so with plates 30 % larger the replica grows
about 1.3 % less than the filter and reads short, and with smaller plates
it reads long. Part of the same shift is real, because the node does not follow the
kit's capacitance corner either.

**Fix.** The sweep takes a plate range from its corner (scale_low,
scale_high), and benches/boundaries.toml gains ss_cold_rc_high (ss, 1.62 V,
0 C, res and cap high) and ff_hot_rc_low (ff, 1.62 V, 70 C, res and cap
low). These cross the end boundaries with plates within about 11 % of
their drawn size. At ss_cold_rc_high the 1|0 boundary reads +5.80 % and
-3.82 %, and 2|1 reads +5.04 % and -3.89 %. The sweep at typical passives
is kept for the whole bank, and its end figures are read as bounds.

Runs: ``signoff sim benches/boundaries.toml boundaries --corner C
--samples 0`` at ss_cold, ff_hot_low_supply and ss_cold_rc_high, and
``signoff sim signoff/divreso.toml trim --corner fast_hot --samples 0``,
23 December 2026, extracted core.
