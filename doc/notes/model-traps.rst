.. ============================================================================
.. model-traps.rst  simulator traps met in the modulator model
.. ============================================================================

Model traps
===========

**Carriage return in Icarus.** Icarus 13 reads the string escape ``"\r"``
as a plain ``r``, so the trim of a parameter line cut the first letter off
``r1_ohm``. The model compares characters with their codes (9, 10, 13).

**Unoptimised initial block.** Verilator puts the code of an initial block
in its slow files, which ``--binary`` compiles without optimisation, and a
record of 2^15 clocks took 3.6 s. The build passes OPT_SLOW=-O1 (and
OPT_FAST=-O1) to make, and the same record takes 0.34 s with the same bits.

**Impulse response beyond the supply.** With a faster op-amp the response
to one full DAC pulse passed 0.9 V on each half within 26 clocks, and the
overload stop ended the impulse run early. Open-loop runs are fitted as
linear responses, so they run without the overload stop and without the
output compression.
