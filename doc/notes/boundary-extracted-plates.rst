.. ============================================================================
.. boundary-extracted-plates.rst  boundary sweep missed the extracted plates
.. ============================================================================

Boundary sweep left the extracted banks unscaled
================================================

**Failure.** The first boundary sweep on the extracted core at ss, 1.62 V
and 0 C returned code 7 with the same trimmed error, +29.9 %, at every
plate scale from 0.66 to 0.78, and the filter error at the reset code did
not move with the scale.

**Cause.** The sweep scales every MIM plate by matching ``w=`` followed by
``l=``. The extracted netlist writes ``l=`` first, so only the replica
plates of spice/replica.spice were scaled and the filter stayed at its
corner RC.

**Fix.** Each side of a plate is found by its own name, whatever the
order, and the sweep stops when a plate lacks a side or the netlist holds
no plate. A test covers the extracted order.

Run: ``signoff sim benches/boundaries.toml boundaries --corner ss_cold``,
2026-12-22, stopped after five coarse points.
