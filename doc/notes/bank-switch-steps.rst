.. ============================================================================
.. bank-switch-steps.rst  replica bank tuned by simulation
.. ============================================================================

Replica bank steps larger than their capacitors
===============================================

**Failure.** A replica bank sized from the MIM capacitance alone did not
place its crossings where the filter bank needs them.

**Cause.** The transmission gates and their wiring add about 4% to each
binary step. The filter's own centre also sits at code 2.82 at tt, because
its resonance depends on the op-amp in place.

**Fix.** The fixed part of the replica bank was tuned by simulation, so the
3 us crossing at tt falls at code 3.32, half a step above the filter's
centre. Before that change one of 20 slow_cold samples chose code 1 and
landed at +5.61%.
