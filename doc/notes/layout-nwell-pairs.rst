.. ============================================================================
.. layout-nwell-pairs.rst  nwell spacing between facing bank switch blocks
.. ============================================================================

Nwell spacing between bank rows
===============================

**Failure.** When two bank rows were made to share one channel, the lower
bank flipped to face it, ``signoff run signoff/resonator.toml --only
drc,lvs`` (22 December 2026) reported nwell.2a in KLayout and nwell.2a and
hvi.5 in Magic at y = 122 um, on both halves.

**Cause.** A flipped bank turns the PMOS row of its switch block downward,
towards the PMOS row of the bank below it. With 1.0 um between the rows,
the two nwells were closer than 1.27 um.

**Fix.** Bank groups are placed 2.0 um apart. DRC then passed in both decks.
