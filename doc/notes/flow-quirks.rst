.. ============================================================================
.. flow-quirks.rst  OpenROAD flow traps met on the calibration logic
.. ============================================================================

Flow traps
==========

**Synthesis without a period.** The flow takes the clock period for ABC from
the SDC with a pattern that expects a number after ``-period``. The SDC of
the calibration logic writes ``-period $period``, so the period file of the
first run was empty and ABC ran without a target. flow/config.mk now sets
ABC_CLOCK_PERIOD_IN_PS to 250000.

**Fanout count crash.** ``sta::max_fanout_violation_count`` stopped
OpenROAD with signal 11 (in CheckFanouts::check) in a report session with
one Liberty file. The kit's libraries set no fanout limit, so the report
counts slew and capacitance violations only.

**Removal slack after routing.** With a hold margin of 0.1 ns in the flow,
the removal check of the released reset at the fast corner read 0.09 ns
after routing, because the repair works on estimated wires. The margin is
0.25 ns, and the routed slack is then 0.25 ns.

**DRC deck on four threads.** The sky130hd platform's KLayout deck sets
``threads(4)``. The flow script runs a copy of it with ``threads(1)`` in
build/flow, and fails if the deck does not hold exactly one such line.
