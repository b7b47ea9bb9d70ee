.. ============================================================================
.. calibration_logic.rst  calibration logic, its rate register and its layout
.. ============================================================================

==========================
DIVRESO calibration logic
==========================

1. Design
=========

The calibration state machine (rtl/rctrim.sv) binary-searches the 3-bit
capacitor code against the replica RC after reset, writes it to every bank,
powers the replica down and raises READY, which releases the filter. It
also holds the clock rate. A two-bit RATE input selects 2, 4 or 8 MHz, and
the logic decodes it into the enables of the capacitor sub-banks and of the
bias segments. The search is the same at every rate, because the replica's
time constant scales with its enabled sub-banks just as the clock period
does. It takes 54 clocks from the synchronised release of RSTN, which is
13.5 us at 4 MHz, 27 us at 2 MHz and 6.75 us at 8 MHz.

The ports are listed below in the order of the module.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the modulator clock, CLK
   * - rst_n
     - input
     - reset, active low. Assertion is asynchronous and the release passes
       a two-stage synchroniser
   * - rate[1:0]
     - input
     - clock rate, taken while the block is held in reset
   * - dec
     - input
     - replica comparator decision, high when the replica RC is short
   * - trim[2:0]
     - output
     - capacitor code of every bank and of the replica
   * - en4, en2, en8
     - output
     - sub-bank and bias enables of the rate
   * - charge
     - output
     - replica charge switch
   * - clkc_en
     - output
     - replica comparator clock enable, registered on the falling edge
   * - replica_en
     - output
     - replica power
   * - ready
     - output
     - calibration done, filter released

The RATE codes decode as in the table below. EN4 switches in the second
sub-bank of every bank, EN2 the third and fourth and cuts the bias segment,
and EN8 adds the bias segment.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 12 12 12 22

   * - RATE
     - Clock
     - Band
     - EN4
     - EN2
     - EN8
     - Sub-banks on
   * - 00
     - 2 MHz
     - 25 kHz
     - 1
     - 1
     - 0
     - four
   * - 01
     - 4 MHz
     - 50 kHz
     - 1
     - 0
     - 0
     - two
   * - 10
     - 8 MHz
     - 100 kHz
     - 0
     - 0
     - 1
     - one
   * - 11
     - reserved
     -
     - 0
     - 0
     - 0
     - held, READY stays low

While the block is held in reset, RATE passes straight to the enables, so
they are defined from the first moment of reset and never come from an
unknown register. A rate register follows RATE at every clock edge of the
reset and is frozen by the synchronised release. From then on the enables
come from the register, so they can change only while READY is low. The
clock must change under RSTN low as well.

2. Holds
========

A search run on a clock that does not match RATE saturates the code, so a
change of RATE while RSTN is high must not lead to a calibration. From the
rise of RSTN on, RATE is compared with the rate register. A difference
passes a two-stage synchroniser and puts the state machine into a hold
state, which drops READY (so the filter is reset), powers the replica down
and clears CHARGE. The comparator clock of a pending hold is withheld,
because the replica powers down on the same edge. READY falls at most
three clock edges after RATE moves. The hold is left only by asserting
RSTN, and a RATE that moves back does not end it. The enables keep the
value of the register until RSTN falls.

The comparison starts at the rise of RSTN, while the register still loads
during the two synchroniser clocks. RATE must therefore be steady over at
least one clock edge before RSTN rises. A RATE that moves later than that
counts as a change with RSTN high, and the run is held. The reserved code
holds the state machine in the same way from the release, so no search
starts and the replica stays off.

3. Verification
===============

The logic bench (tests/rtl/tb_rctrim.sv) runs the state machine against a
real-number model of the replica and its comparator (model/replica_model.sv)
in Icarus, and the same testbench builds in Verilator (``make
logic-verilator``). The replica model takes EN4 and EN2, so its time
constant follows the enabled sub-banks, and the testbench drives the clock
at the period of each rate. Every check is made at every event of the run,
and each failure is printed and counted. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Content
   * - Directed searches
     - at each of the three rates, every code at its centre, both sides of
       every code boundary, both ends of the kit's range and the typical
       factor (25 searches a rate)
   * - Reserved code
     - 74 clocks after release with READY, the replica and the enables low
       and no comparator clock
   * - RATE changes with RSTN high
     - from each rate to each other code at five moments of a run (first
       discharge, a charge, a hold pending at the first comparator clock,
       just after it, and after READY), 45 cases. READY must fall within
       four clocks and stay low for 100 clocks, RATE moves back halfway,
       and the enables must not move. A search at the new rate follows
       each case once RSTN has been cycled
   * - Reset test
     - 400 assertions and releases of RSTN at times drawn from a fixed
       seed, a third of them with a new rate and clock partway into the
       low phase and an eighth of the runs with a RATE change partway
       into the run

The bench prints four figures. failures counts every failed check and
unknown_outputs every output that is unknown at a clock edge after the
first reset. rate_codes counts the RATE codes that were searched or held,
and rate_changes the directed RATE changes that held until RSTN was
cycled. The rows of signoff/divreso.toml ask for 0, 0, 4 and 45. The
run of ``make logic`` on 2026-12-23 printed exactly those, in about 1 s of
Icarus time, and Verilator gave the same figures.

4. Layout
=========

The state machine is synthesised, placed and routed by the stock OpenROAD
flow of OpenROAD-flow-scripts on its sky130hd platform, from the RTL to the
routed GDS with filler cells and metal fill. The flow's settings are in
flow/config.mk and its constraints in flow/rctrim.sdc. The table below
gives the block as laid out by ``make flow`` on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Die
     - 50 x 50 um, core 39.1 x 38.1 um (14 rows)
   * - Standard cells
     - 114, of which 23 registers, 4 clock buffers and 19 buffers added
       by the flow, with 16 tap and 73 filler cells
   * - Cell area
     - 1,257 um2 with the taps, 84 % of the core
   * - Pins
     - met2 and met3, placed by the flow

5. Constraints
==============

The clock is the 8 MHz CLK, 125 ns at the block's clk pin, so the block
meets its timing at every rate. Every delay is derated by 5 % (0.95 early,
1.05 late) on cells and wires. The clock uncertainty is 0.25 ns for setup
and 0.05 ns for hold. The ports are constrained as in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Port
     - Driver or load
     - Constraint
   * - clk
     - sky130_fd_sc_hd__clkbuf_2
     - 125 ns period
   * - dec
     - sky130_fd_sc_hd__nand2_2 (replica SR latch)
     - arrives 0.3 to 62.5 ns after CLK rises, so the comparator has half a
       clock to decide
   * - rst_n
     - sky130_fd_sc_hd__buf_2
     - reaches every register it clears, and the RATE comparison, within
       5 ns, no removal check
   * - rate[1:0]
     - sky130_fd_sc_hd__buf_2
     - timed as if launched at a rising edge of CLK, no hold check
   * - trim[2:0], en4, en2, en8, charge, replica_en, ready
     - 10 fF
     - settle within 10 ns of the rising edge of CLK
   * - clkc_en
     - 10 fF
     - settles within 10 ns of the falling edge of CLK and does not move
       before that edge

The load of each output is a kit buffer of the analog part and its wire.
clkc_en is ANDed with CLK outside the block. Its hold check against the
falling edge makes sure that it moves only after CLK has fallen at the
block's pin. RATE has no timing of its own, so its paths are bounded by
one clock to the registers and by the output settling time to the enables.

6. Results
==========

The flow is timed at two corners of the kit's Liberty files, ss at 100 C
and 1.60 V (slow) and ff at -40 C and 1.95 V (fast), the nearest of the
kit's libraries to the ends of the specification's 1.62 to 1.98 V and 0
to 70 C range. Both corners are repaired by the flow, and both are judged
on the routed block with the parasitics of the flow's extraction, each in
an OpenROAD session of its own. The table below gives the figures of the
``make flow`` run of 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - slow
     - fast
   * - Worst setup slack (ns)
     -
     - 3.821
     - 4.611
   * - Worst hold slack (ns)
     -
     - 0.598
     - 0.252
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
     - 0.252
     -
   * - flow.clock_period_ns
     - <= 125
     - 125
     -

The worst setup slack is that of the 5 ns bound from rst_n to the first
stage of the RATE change synchroniser, through the gate of the RATE
comparison. The next is the path from the reset synchroniser through the
enable multiplexer to en2, with 5.17 ns to spare at the slow corner. The
hold slack is that of the removal check of the released reset.
flow.violations adds the router's violations, the markers of the
platform's KLayout deck (metal, via and grid rules) on the filled GDS, the
antenna violations and, at each corner, the slew and capacitance
violations and a count of one where check_setup finds an unconstrained
endpoint or a port without its delay. The metal fill is added after
routing, which is why the GDS is checked again. flow.worst_slack_ns is the
worst setup or hold slack of both corners, recovery and removal included,
and flow.clock_period_ns is the period that both corner reports read back
from the constraints.

7. Use
======

``make logic`` runs the logic bench and prints its figures, and the bench
``logic`` of signoff/divreso.toml runs the same script. ``make flow`` runs
the flow in build/flow and prints the figures, and the bench ``flow`` runs
the same script. Every flow run starts from an empty build/flow. Every tool
runs on one thread. The flow took 200 s on the development machine, and
the whole script 211 s with the DRC deck and both corner reports.
