.. ============================================================================
.. bank-gate-cost.rst  four-part banks slowed the whole-circuit run
.. ============================================================================

Four-part banks slow the whole-circuit run
==========================================

**Failure.** The first four-part bank gave each bank its own gate decode
(an inverter for every code and enable line and a NAND of each code bit
with its enable) and a transmission gate for every branch, 76 MOSFETs a
bank against 12 before. The whole-circuit deck then took 85 s of analysis
for 65 clocks at 8 MHz, tt, on the schematic, against 30 s with the former
bank, with 6,763 equations against 3,243 (profiled with ``rusage all`` on
one core, 23 December 2026). A 2,000-clock run would take about 40 minutes.

**Cause.** Device evaluation dominates the step, and ngspice evaluates
every MOSFET at every Newton iteration. Bypass cuts a static device to about
4 us an iteration, not to zero, so the 640 static gate and switch devices
of the ten banks cost more than the rest of the modulator.

**Fix.** The gate decode is drawn once in the core and shared by the ten
banks, and each switch is a single PMOS. The bottom-plate node sits at the
common mode near 0.9 V, where the NMOS of a gate barely conducted at 1.62 V
and 0 C, so the PMOS was already carrying the current. Sub-banks 3 and 4 are
always enabled together and share their switches. A bank now holds
11 MOSFETs, the decode 46 for all ten, and the same 65 clocks took 37.6 s.
