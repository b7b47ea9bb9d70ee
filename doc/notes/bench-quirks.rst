.. ============================================================================
.. bench-quirks.rst  simulator and testbench traps met in the benches
.. ============================================================================

Bench traps
===========

**Common-mode step stalled.** The cmstep transient stopped at its start with
a time step too small on the bias node once the 1 MH DC inductors were in
place. Gear integration helped at tt only. The bench uses KLU for this
transient, and the noise bench never does, because KLU breaks .noise.

**Redirection in the control language.** A comparison written with ``>`` in
an ngspice control block is read as output redirection. The trim bench uses
``gt``.

**Unknown checks in Icarus.** In Icarus 13, ``$isunknown`` on a
concatenation always returns 1, and an initialiser on ``rst_n`` gives no
reset event. The search testbench uses an XOR reduction for the unknown
check and drives ``rst_n`` from X to 0.

**Automatic task crash in Icarus.** The logic bench stopped with a
segmentation fault in vvp 13 when an automatic task passed ``index++`` as
an argument to another automatic task. The bench now lists its RC factors
in a queue first and loops over it.
