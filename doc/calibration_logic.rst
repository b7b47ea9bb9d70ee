.. ============================================================================
.. calibration_logic.rst  layout and timing of the calibration logic
.. ============================================================================

=================================
DIVRESO calibration logic layout
=================================

1. Block
========

The calibration state machine (rtl/rctrim.sv) is synthesised, placed and
routed by the stock OpenROAD flow of OpenROAD-flow-scripts on its sky130hd
platform, from the RTL to the routed GDS with filler cells and metal fill.
The flow's settings are in flow/config.mk and its constraints in
flow/rctrim.sdc. The table below gives the block as laid out by
``make flow`` on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Die
     - 50 x 50 um, core 39.1 x 38.1 um (14 rows)
   * - Standard cells
     - 91, of which 19 registers, 4 clock buffers and 13 buffers added by
       the flow, with 16 tap and 112 filler cells
   * - Cell area
     - 1,012 um2 with the taps, 68 % of the core
   * - Pins
     - met2 and met3, placed by the flow

2. Constraints
==============

The clock is the 4 MHz CLK of the modulator, 250 ns at the block's clk pin.
Every delay is derated by 5 % (0.95 early, 1.05 late) on cells and wires.
The clock uncertainty is 0.25 ns for setup and 0.05 ns for hold. The ports
are constrained as in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Port
     - Driver or load
     - Constraint
   * - clk
     - sky130_fd_sc_hd__clkbuf_2
     - 250 ns period
   * - dec
     - sky130_fd_sc_hd__nand2_2 (replica SR latch)
     - arrives 0.3 to 125 ns after CLK rises, so the comparator has half a
       clock to decide
   * - rst_n
     - sky130_fd_sc_hd__buf_2
     - reaches both synchroniser stages within 5 ns, no removal check
   * - trim[2:0], charge, replica_en, ready
     - 10 fF
     - settle within 10 ns of the rising edge of CLK
   * - clkc_en
     - 10 fF
     - settles within 10 ns of the falling edge of CLK and does not move
       before that edge

The load of each output is a kit buffer of the analog part and its wire.
clkc_en is ANDed with CLK outside the block. Its hold check against the
falling edge makes sure that it moves only after CLK has fallen at the
block's pin.

3. Results
==========

The flow is timed at two corners of the kit's Liberty files, ss at 100 C
and 1.60 V (slow) and ff at -40 C and 1.95 V (fast), the nearest of the
kit's libraries to the ends of the specification's 1.62 to 1.98 V and 0
to 70 C range. Both corners are repaired by the flow, and both are judged
on the routed block with the parasitics of the flow's extraction, each in
an OpenROAD session of its own. The table below gives the figures of that
run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - slow
     - fast
   * - Worst setup slack (ns)
     -
     - 5.046
     - 4.988
   * - Worst hold slack (ns)
     -
     - 0.501
     - 0.254
   * - Routing violations after detailed routing
     -
     - 0
     - 0
   * - DRC markers in the filled GDS
     -
     - 0
     - 0
   * - Antenna violations
     -
     - 0
     - 0
   * - Slew and capacitance violations
     -
     - 0
     - 0
   * - flow.violations
     - 0
     - 0
     -
   * - flow.worst_slack_ns
     - >= 0
     - 0.254
     -

The setup slack is that of the 5 ns bound on rst_n, and the hold slack is
that of the removal check of the released reset. flow.violations adds the
router's violations, the markers of the platform's KLayout deck (metal,
via and grid rules) on the filled GDS, the antenna violations and, at each
corner, the slew and capacitance violations and a count of one where
check_setup finds an unconstrained endpoint or a port without its delay.
The metal fill is added after routing, which is why the GDS is checked
again. flow.worst_slack_ns is the worst setup or hold slack of both
corners, recovery and removal included.

4. Use
======

``make flow`` runs the flow in build/flow and prints the figures, and the
bench ``flow`` of signoff/divreso.toml runs the same script. Every run
starts from an empty build/flow. Every tool runs on one thread. The flow
took 93 to 113 s on the development machine, and the whole script 96 to
120 s with the DRC deck and both corner reports.
