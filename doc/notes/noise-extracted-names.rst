.. ============================================================================
.. noise-extracted-names.rst  noise bench on the extracted core
.. ============================================================================

Noise bench stops on the extracted core
=======================================

**Failure.** ``signoff sim signoff/divreso.toml noise --corner tt``
(22 December 2026), with the drawn core in the configuration, gave no
figure. ngspice stopped with 416 errors of the form ``RHS "s_r1 +
onoise_r.xdut.xr1p_1.rbody ^ 2 + ..." invalid``.

**Cause.** The bench sums the noise of R1, the DAC and the network by the
schematic instance names of the resistors. The extracted netlist numbers
its devices afresh, so those vectors do not exist.

**Fix.** Not made here. The breakdown must find the resistors of the core
in a way that survives extraction, or be run with ``--schematic``. The
total alone, printed from a copy of the bench with the breakdown removed,
was 47.43 uV at tt on the extracted core, against 49.34 uV on the
schematic.
