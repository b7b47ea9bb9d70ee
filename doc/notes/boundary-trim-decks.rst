.. ============================================================================
.. boundary-trim-decks.rst  boundary sweep copied the trim bench alone
.. ============================================================================

Boundary sweep lost the trim decks
==================================

**Failure.** ``signoff sim benches/boundaries.toml boundaries --corner
ss_cold --samples 0`` (23 December 2026) stopped at the first plate scale,
0.66, with "cannot read the deck .../project/benches/trim_search.spice".

**Cause.** The trim bench now runs plain decks of benches/ (trim_search.spice
and trim_ac.spice, which include block_sources.spice, core_inputs.spice and
the replica and logic netlists), and it finds them beside its own file. The
sweep's scaled copy of the project held trim.py and spice/ only. Two more
faults stood behind the first. The AC deck feeds the core from the bias
block, which the sweep's cell list did not name, and a trim run on the
four-part bank takes about 38 s against about 12 s before, so about 60 runs
no longer fit the bench's 20-minute limit.

**Fix.** The copy takes the bench, the decks named in its source and every
file that they include, found by following the ``.include`` lines, and
scales the MIM plates of the SPICE files among them. A deck added to the
trim bench is then copied without a change to the sweep. bias joins the
cell list and the limit is 60 minutes. Tests cover the include chain, a
missing or outside include and the copy itself.
