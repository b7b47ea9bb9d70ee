.. ============================================================================
.. model-lumped-network.rst  model resonance of a lumped network
.. ============================================================================

Model resonance of a lumped network
===================================

**Failure.** The first cut of the model bench, run by hand at tt on the
extracted core (22 December 2026), fitted R1 to R7, C1 to C3 and three node
capacitances to the port currents of the network and put them into the
model's equations with the measured op-amp gain. The resonance came out at
36.77 kHz with a Q of +21, against 37.87 kHz and a Q of -948 from the AC run
of the same netlist at the same code. The -2.9 % lay just inside the
+/-3 % of the resonance agreement row.

**Cause.** Two parts of the extracted core were missing from the element
model.

- The op-amp input is joined to the summing node. Its input pair carries
  about 10 pF of Miller capacitance behind the first-stage pole (38 kHz),
  which takes about 3 % of the summing-node current in band. The network
  run holds the op-amp input apart, so it never saw it. With the measured
  input admittance added, the network transfers of the same runs gave
  37.75 kHz.
- R4 is a string of 36 units with about 0.5 pF of substrate capacitance.
  At 38 kHz its distributed phase shift changes the cancellation of the
  s^2 term, which a resistor lumped between its ends cannot follow.

**Fix.** The op-amp AC run now also reads the input admittance, which is
fitted as a capacitance plus a Miller capacitance behind one pole, and R4
is drawn in the model as two halves with a fitted capacitance between them.
The fit then leaves 0.5 % of the port current unexplained, and the model's
resonance came out at 38.24 kHz against 37.87 kHz at tt (+0.98 %), with a Q
of -82 against -948, both near the axis.
