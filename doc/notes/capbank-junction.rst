.. ============================================================================
.. capbank-junction.rst  open bank branches still add capacitance
.. ============================================================================

Capacitor bank reads high at code 0
===================================

**Failure.** The first bank read 0.804 at code 0 against 0.797.

**Cause.** An open branch still hangs its capacitor on the A node in series
with the junction capacitance of its open transmission gate.

**Fix.** The fixed part was shrunk (w 44.45 um to 44.26 um) and the binary
parts enlarged by 1.7%, so codes 0, 3 and 7 read 0.797, 1.0075 and 1.288 at
tt.
