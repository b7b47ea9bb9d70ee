.. ============================================================================
.. trim-extracted-core.rst  trim bench cannot take the drawn core yet
.. ============================================================================

Trim bench refuses the drawn core
=================================

**Failure.** With the core listed as a drawn cell in place of opamp, cmfb
and capbank, ``signoff sim signoff/divreso.toml trim --corner tt``
(22 December 2026) stopped with "capbank is not in library.cells and has no
[[cell]] entry".

**Cause.** The trim bench lists capbank, opamp and cmfb in its ``cell`` key,
and its AC session includes the schematic core from spice/resonator.spice,
so even with the key mended it would simulate the schematic core.

**Fix.** Not made here. The bench's ``cell`` key must name resonator in
place of the three blocks, and the AC session must take the core from
$SIGNOFF_NETLIST instead of including the schematic. A copy with exactly
these two changes ran at tt with 20 mismatch samples in 235 s on one core.
Every sample chose code 3, and tau_trimmed spanned +2.07 % to +2.48 %
against the +/-6 % limit.
