.. ============================================================================
.. opamp-pmos-headroom.rst  first stage of the op-amp in triode
.. ============================================================================

Op-amp first stage in triode
============================

**Failure.** In the first cut of the op-amp the first-stage outputs sat at
0.43 V, which left the NMOS input pair in triode at the 0.9 V input common
mode.

**Cause.** The standard pfet_01v8 needs about 1.15 V of source-gate voltage
at 8 uA in the chosen size, so the diode loads pulled their drains far below
mid-rail.

**Fix.** The loads, the output PMOS devices and the PMOS compensation
capacitors use pfet_01v8_lvt.
