.. ============================================================================
.. cmfb-ringing.rst  common-mode loop rang after an output-stage change
.. ============================================================================

CMFB ringing
============

**Failure.** After the output sinks of the op-amp were enlarged to 24/4 the
common-mode step overshot by 100%.

**Cause.** The larger sinks put their gate capacitance on CTL and brought
the CTL pole down near the common-mode crossing.

**Fix.** The sinks are 7/1, and the CMFB's CTL diode is 2/1 fed through a
2x mirror, which puts the CTL pole well above the crossing. The step bench
reads the first peak and the trough after it, because the network's
capacitors make the output creep on after the loop has settled and hid the
ringing from a measure taken against the final value.
