.. ============================================================================
.. opamp-zero-state.rst  op-amp operating point with every device off
.. ============================================================================

Zero-current operating point of the op-amp
==========================================

**Failure.** A bench that tied the op-amp inputs only to its outputs
converged to a state with every node at 0 V and no current.

**Cause.** With no other path the operating point has a second solution in
which the input pair and its tail are off.

**Fix.** In every project bench R1 holds the summing nodes at the input
common mode, so the pair is on. A bench that drives AIN alone must give a
.nodeset.
