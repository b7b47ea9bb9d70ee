.. ============================================================================
.. ci-time.rst  whole-circuit run too slow for CI
.. ============================================================================

CI time of the whole-circuit run
================================

1. Failure
----------

On a host of the same kind that runs ngspice about 3 times slower, the three
whole-circuit runs had not finished after their 60 minutes, so CI failed. On
the development machine the deck took about 22 minutes a corner (0.61 s a
clock) when the machine was quiet. With the other sessions of this machine
running beside it, the same deck took 35.5 minutes at tt (1.00 s a clock).
Two runs of one deck at fast_hot, started 10 minutes apart, took 942 s and
1,081 s, so a run time read here carries about 15 % of load noise.

2. Where the steps go
---------------------

The deck was profiled over its first 60 us at tt (240 clocks, of which 180
convert) with ngspice's ``rusage all``. Per clock in conversion it took 124
accepted and about 20 rejected time points, with 4.0 Newton iterations a
point, so about 565 iterations a clock. Device evaluation took 70 % of the
CPU time, the matrix factor 16 % and the solve 5 %.

The table below splits the accepted time points of one clock in
conversion, counting from 1 ns before to 10 ns after each edge, for the
deck as landed and as changed (section 4).

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 42

   * - Part of the clock
     - Landed
     - Changed
     - Source of the points
   * - CLK rising, StrongARM decision
     - 27
     - 19
     - PULSE breakpoints, regeneration
   * - CLK75 rising, DAC on
     - 15
     - 13
     - PULSE breakpoints, DAC switches
   * - CLK falling, StrongARM reset
     - 24
     - 18
     - PULSE breakpoints, precharge
   * - CLK75 falling, DAC off
     - 16
     - 13
     - PULSE breakpoints, DAC switches
   * - Between the edges
     - 41
     - 14
     - step ceiling and truncation error
   * - Whole clock
     - 124
     - 77
     -

A breakpoint at the start and at the end of each 1 ns edge restarts the step
near 0.1 of the gap, and the step then at most doubles, so each edge costs
about ten points before the circuit itself needs them. The rejected points
were rejected on their truncation error, not on the Newton limit, because
raising ``itl4`` from 10 to 40 left every count unchanged.

3. Options tried
----------------

The table below gives the counts of 40 us runs at tt (160 clocks, of which
100 convert). The CPU time is ngspice's own and carries the load noise of
section 1.

.. list-table::
   :header-rows: 1
   :widths: 38 14 12 12 10 14

   * - Deck
     - Iterations
     - Accepted
     - Rejected
     - CPU (s)
     - Full run
   * - As landed (5 ns ceiling, trtol 7)
     - 89,730
     - 19,604
     - 3,140
     - 151
     - landed
   * - 25 ns ceiling
     - 78,507
     - 14,848
     - 3,189
     - 122
     - started
   * - 25 ns ceiling, gear integration
     - 111,405
     - 20,936
     - 5,835
     - 153
     - no
   * - 25 ns ceiling, trtol 14 (kept)
     - 55,897
     - 12,322
     - 443
     - 78
     - section 4
   * - 25 ns ceiling, reltol 2e-3
     - 54,826
     - 12,322
     - 443
     - 76
     - no
   * - 60 ns ceiling, trtol 14
     - 55,177
     - 12,082
     - 448
     - 83
     - no
   * - 25 ns ceiling, trtol 14, abstol 1e-10
     - 55,659
     - 12,332
     - 445
     - 85
     - no
   * - 25 ns ceiling, trtol 14, KLU
     - 55,990
     - 12,332
     - 445
     - 88
     - no

Doubling trtol gives the same time points as doubling reltol, and keeps
the Newton tolerance of the other benches, so trtol was the one run in
full. KLU cut the
factor and solve time from 17.5 s to 13.0 s, which the load noise hides,
and the sign-off benches keep one solver. ``option bypass=1`` on the landed
deck left the iteration count unchanged. Smooth tanh clock edges from a
behavioural source again gave too few points at the StrongARM decision
(27 a clock, filter output swing 0.78 V), as in the note on the XSPICE
time-step rule, so the clocks stay PULSE sources.

Two parts were measured and left as they are. The calibration takes 54 of
the 2,125 clocks, so a lighter logic part there saves at most 2.5 %. The
loop is valid 15.9 to 16.4 us after RSTN at the three corners, and the
record starts at 30 us. Starting it at 20 us would save 40 clocks (1.9 %)
and leaves little room for the extracted core.

4. Changed deck and its figures
-------------------------------

The changed deck ran ``tran 5n 531.25u 0 25n`` with ``set xtrtol=14``, and
kept the record, the settle time and every saved vector of the landed one.
The table below compares the figures of the deck as landed
(before) and as changed (after).

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 10 10 10 10 10 10 8

   * - Corner
     - Deck
     - sndr_db
     - hd3_dbc
     - power_uw
     - ready_us
     - t_valid_us
     - vout_pk
     - Run (s)
     - s a clock
   * - tt
     - before
     - 73.01
     - -63.96
     - 130.208
     - 13.2515
     - 16.15
     - 0.2396
     - 2,127
     - 1.001
   * - tt
     - after
     - 70.24
     - -61.72
     - 130.209
     - 13.2516
     - 16.15
     - 0.2431
     - 1,119
     - 0.526
   * - slow_cold
     - before
     - 69.46
     - -62.36
     - 120.281
     - 13.2517
     - 15.90
     - 0.2689
     - 1,940
     - 0.913
   * - slow_cold
     - after
     - 68.61
     - -60.85
     - 120.275
     - 13.2516
     - 15.90
     - 0.2442
     - 1,301
     - 0.612
   * - fast_hot
     - before
     - 70.40
     - -63.73
     - 141.005
     - 13.2515
     - 16.15
     - 0.2445
     - 1,550
     - 0.729
   * - fast_hot
     - after
     - 68.65
     - -63.28
     - 140.935
     - 13.2516
     - 16.40
     - 0.2595
     - 942
     - 0.443

Every run was made on 2026-12-22 by ``signoff sim -j 1 signoff/divreso.toml
modulator --corner CORNER --out build/runs/DECK_CORNER``, except the
fast_hot run of the landed deck, which was the deck that signoff wrote for
the changed one with the two lines put back, run by ngspice with the
start-up file of signoff, and read by ``python3 -m divreso.modulator_post``.

Power, READY and the valid time agree to four digits or better. The SNDR,
the 60 kHz bin and the peak output follow the chaotic path of a single-bit
loop. Two decks of equal accuracy diverge within about 40 clocks of READY,
and the landed deck with only the linear solver changed diverges within
about 100. To size the noise of these figures, the changed deck was run
once more at tt with a 24 ns ceiling in place of 25 ns, a change of the
time grid alone. It read 68.89 dB and -64.25 dBc against 70.24 dB and
-61.72 dBc, with power, READY and the valid time as before. At tt the two
runs of the changed deck lie 2.8 and 4.1 dB below the landed deck, and at
slow_cold one run lies 0.9 dB below it. Three differences of one sign with
a spread of 1.4 dB between two equal decks do not show that the SNDR is
unchanged. At fast_hot the changed deck reads 1.75 dB lower. The landed
deck was then run at tt with a 4.9 ns ceiling in place of 5 ns, again a
change of the time grid alone, and read 65.99 dB and -59.87 dBc against
73.01 dB and -63.96 dBc, with power 130.201 uW, READY 13.2516 us and the
valid time 16.15 us. The SNDR of one 2,000-clock record therefore spreads
over at least 7 dB between equal decks, and the changed deck's 68.89 to
70.24 dB at tt lie inside the landed deck's 65.99 to 73.01 dB. The changed
deck is kept. A run with the 25 ns ceiling alone at trtol 7 was started at
tt and had not finished when this note was written.

5. Trim bench
-------------

The search session of one sample (tt, sample 1) took 7.9 s as landed, with
22,424 iterations, because the bridges of the logic cut trtol to 1 there.
Restoring trtol 7 took it to 5.8 s (17,218 iterations), and a 25 ns ceiling
as well to 4.5 s (13,225 iterations), with the same code and READY within
0.1 ns. The AC session took 4.8 s, of which about 3.9 s went to its two
operating points, each reached only by true gmin stepping. Neither change
is in the bench, because the 60 samples were not run again to show that
every code holds.

6. Time of CI
-------------

The CI log now prints, from each configuration's report and run folders,
the time of every bench at every corner with its samples added, the
seconds a clock of each whole-circuit run and the total of the bench runs
in core-minutes. A run folder without an end time, or a configuration
without its report, fails CI.

The table below lists the bench times measured here, each one ngspice
thread, with the load of section 1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Bench
     - Time
     - Run
   * - modulator, tt, slow_cold, fast_hot
     - 2,127 s, 1,940 s, 1,550 s
     - section 4, landed deck
   * - trim, tt, 20 samples
     - 319 s of CPU
     - ``signoff sim signoff/divreso.toml trim --corner tt``, five at a time
   * - trim, one sample alone
     - 12.7 s
     - search 7.9 s and AC 4.8 s, tt sample 1

The loop-gain, common-mode step and noise benches and the configuration of
the crossings were not timed. With the landed deck the three whole-circuit
runs took about 66 core-minutes on a quiet machine, and the 64 trim runs
take about 14. The changed deck ran 1.4 to 1.9 times faster here, which
puts the three runs near 40 core-minutes and about 12 minutes a corner on a
quiet machine, still above the aim of about 7. That estimate scales the
quiet 22 minutes by the measured ratio and was not measured on a quiet
machine.

7. Trim search left as it is
----------------------------

The search session of the trim bench was run with trtol restored to 7 and
a 25 ns step ceiling, which took one sample from 7.9 s to 4.5 s. Over the
20 mismatch samples at tt on the extracted core
(``signoff sim -j 2 signoff/divreso.toml trim --corner tt``, 2026-12-22) the
search then ended on codes 2 to 4 and the trimmed error spread from -5.5 %
to +10.5 %, against code 3 and +2.0 to +2.5 % with the landed settings. The
replica comparator needs the short steps to decide near its threshold, so
the search keeps trtol 1 and the 5 ns ceiling.

8. Extracted core
-----------------

With the drawn core in the loop the deck has 2,994 equations, and the
first 60 us at tt (``rusage all``) spent 69 % of the time in device
evaluation and 15 % in the matrix factor. Runs of those 60 us on the
extracted core, made side by side on the loaded machine on 2026-12-22:

.. list-table::
   :header-rows: 1
   :widths: 50 16 16

   * - Deck
     - CPU (s)
     - Accepted points
   * - As landed (5 ns ceiling, trtol 7)
     - 351
     - 29,451
   * - As landed with KLU
     - 237
     - 29,445
   * - 25 ns ceiling, trtol 14
     - 193
     - 18,409
   * - 25 ns ceiling, trtol 14, KLU
     - 134
     - 18,414
   * - 25 ns ceiling, trtol 14, KLU, bypass
     - 115
     - 18,428

The deck now runs KLU with device bypass. Whole runs at tt on the extracted
core (``signoff sim -j 1 signoff/divreso.toml modulator --corner tt``, with
two to four other ngspice jobs on the machine, 2026-12-22):

.. list-table::
   :header-rows: 1
   :widths: 38 12 12 12 12 14

   * - Deck
     - sndr_db
     - hd3_dbc
     - power_uw
     - t_valid_us
     - Run (s)
   * - As landed (layout helper run)
     - 67.85
     - -60.4
     - 117.4
     - 16.15
     - 3,173
   * - 25 ns ceiling, trtol 7, KLU, bypass
     - 64.54
     - -56.96
     - 117.39
     - 16.15
     - 1,320
   * - 25 ns ceiling, trtol 14, KLU, bypass
     - 66.49
     - -62.64
     - 117.42
     - 16.15
     - 1,009

The clean-clone run of ``.ci/run`` on 2026-12-22 (commit 4b81a2f, eight
cores) took 21.6 minutes, with 78.1 core-minutes of bench runs in 234 runs.
The whole-circuit bench on the extracted core took 943 s at tt, 1,062 s at
slow_cold and 902 s at fast_hot (0.42 to 0.50 s a clock), 50 core-minutes
for its three corners. On a host three times slower with two cores the
bench runs alone would take about 117 minutes, and the slow_cold
whole-circuit run about 53 of its 60 minutes, so the CI time stays open
(design review, section 4, case 1).

9. With the model, logic and flow
---------------------------------

The model bench (block runs and model, 63 to 90 s a corner), its planted
fault (71 to 88 s a corner), the logic bench (under 1 s) and the flow
(96 to 109 s) were added. The table below gives the clean-clone runs of
``.ci/run`` on 2026-12-22 that followed. The whole-circuit bench is about
half of every total, and its time moved by 30 % between runs of the same
deck with the load of the machine.

.. list-table::
   :header-rows: 1
   :widths: 24 18 22 36

   * - Commit
     - Core-minutes
     - Whole circuit (s)
     - Note
   * - fc95ae0
     - 84.0
     - 853 to 980
     - resonator configuration not run, the fault check failed first
   * - 806aba6
     - 101.2
     - 1,123 to 1,321
     - resonator configuration not run, the fault check failed first
   * - 4bfe1be
     - 110.3
     - 1,060 to 1,304
     - every configuration, 30.2 minutes on eight cores
   * - fbb32ea
     - 81.1
     - 815 to 937
     - every configuration, 21.7 minutes on eight cores, the same figures

Three times slower on two cores, 81.1 to 110.3 core-minutes comes to
about 122 to 165 minutes, so the CI time stays open. The trim search, which every trim
sample and the model bench run, was profiled at tt: 6,668 accepted time
points in its 57 clocks (117 a clock), 24,096 Newton iterations and 6.0 s
of its 8.5 s in device evaluation. Its step ceiling of 5 ns and trtol of 1
stay, because a coarser step moved codes 2 to 4 (section 7).

10. On two cores
----------------

A clean clone of commit d3e97c0 was run by ``.ci/run`` with an empty HOME
under ``taskset -c 0,1`` on 2026-12-22, so that signoff saw two cores. It
exited 0 after 48.6 minutes, with 86.9 core-minutes of bench runs. The
table below splits the wall time.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Part
     - Minutes
   * - Environment, pytest and layout
     - 2.5
   * - Crossings configuration
     - 7.4
   * - Divreso rows
     - 36.4
   * - Divreso planted faults
     - 2.9
   * - Resonator configuration
     - 0.9

Signoff starts the runs in the order of the rows, and the whole-circuit
rows follow the trim rows. The tt and slow_cold whole-circuit runs started
465 s into the divreso rows, fast_hot started when tt ended at 1,380 s, and
the second core was idle for the last 340 s. The tt and fast_hot runs in
series therefore set the wall time. With two jobs on the machine they took
915 s and 798 s, against 703 s for tt alone on the quiet machine
(``signoff sim signoff/divreso.toml modulator --corner tt``, 0.33 s a
clock). Three times slower, the run comes to about 146 minutes, and CI's
two hours would need about 40 minutes here.

The whole-circuit deck takes 77 accepted time points a clock and 4.5 Newton
iterations a point on the extracted core. Between the edges the step sits
at its 25 ns ceiling, about ten points a clock. The rest follow the four
clock edges (CLK and CLK75, rising and falling), about 17 points each.
ngspice cuts the step after every breakpoint of a PULSE source to a tenth
of the step before it, so the step after a 1 ns edge is about 0.04 ns,
and the step can only double from there. Runs of 80 us (320 clocks) at tt
on the extracted core, with one to four other ngspice jobs on the machine,
gave the figures below. The last column gives the landed deck's time where
it ran in the same set.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Deck
     - Points
     - Rejected
     - Iterations
     - Time (s)
     - Landed (s)
   * - Clocks from smooth B sources, no breakpoints, trtol 14
     - 5,212
     - 1,345
     - 62,986
     - 54
     - 110
   * - The same, trtol 7
     - 8,178
     - 3,230
     - 91,937
     - 99
     - not run
   * - The same, trtol 3
     - 19,918
     - 8,802
     - 163,330
     - 195
     - not run
   * - Clocks from XSPICE square sources (temporary breakpoints)
     - 23,173
     - 3,580
     - 142,887
     - 165
     - not run
   * - CLK75 smooth, CLK as landed
     - 16,296
     - 1,139
     - 90,921
     - 103
     - not run
   * - trtol 28
     - 21,695
     - 492
     - 105,544
     - 112
     - 114
   * - 50 ns ceiling
     - 24,072
     - 840
     - 110,782
     - 121
     - 114
   * - trtol 28 and 50 ns ceiling
     - 21,201
     - 463
     - 103,114
     - 101
     - 114
   * - Landed deck
     - 24,616
     - 845
     - 112,027
     - 110
     - 110

Without breakpoints at the edges the truncation error alone did not follow
them at trtol 14. The differential filter output then reached 0.99 V in
the first 80 us, against 0.22 V for the landed deck. With the square
sources the step was not cut at the breakpoints, but the truncation error
held it near 0.03 ns after each edge all the same. Smooth CLK75 edges
raised the output to 0.36 V. Gear integration (141 s against 104 s over
40 us), no device bypass (129 s) and vntol of 10 uV (104 s) were no
faster, and neither was the calibration logic replaced by fixed sources
(134 s, at trtol 7). Device evaluation takes 60 % of the time, about
0.67 ms an iteration on the extracted core and 0.47 ms on the schematic
core. None of these changes was kept. The best, trtol 28 with a 50 ns
ceiling, saves about 12 % and was not run over a whole record.

The model bench used to build the model with Verilator in every run
folder, which took 18 s of each model run (six runs with the planted
fault). The runs now share one build in ``build/model``, which pytest
makes before sign-off, and a lock keeps two runs from building it at once.
The model bench at tt took 13.7 s for the model against 33.1 s, with the
same figures (``signoff sim signoff/divreso.toml model --corner tt``).
A second run on two cores, of commit 3a9bf84 with the shared build, took
48.8 minutes and 86.0 core-minutes. Its model runs took 43 to 65 s a
corner against 70 to 71 s, and the planted fault 132 s of wall time against
174 s, while the crossings took 478 s against 446 s, so the total moved by
less than the spread of the machine. The last clean-clone run on eight cores, of commit 75412f0,
took 22.8 minutes and 81.0 core-minutes, with every figure as before.

The three 2,000-clock records of the extracted circuit took 46
core-minutes with two jobs on the machine, and all other runs 41 more.
Even with every other run halved, the chain of two whole-circuit runs
keeps CI near 40 minutes on two cores here, so the CI time stays open.

11. Four-part core
------------------

On the redrawn core with four sub-banks the whole-circuit deck holds 593
MOSFETs, 4,544 capacitors and 585 resistors in 3,852 equations, most of
them the body nodes of the kit's MOSFET model. A 185-clock run at tt
(``rusage all``, one core, 23 December 2026) took 177 s: 79 accepted time
points a clock, 4.6 Newton iterations a point and 2.7 ms an iteration, of
which 1.6 ms went to device evaluation and 0.6 ms to the KLU factor. About
60 of the 79 points follow the four clock edges. Every device is evaluated
in full at the first iteration of each time point, so a device that sits
still between the edges still costs its share.

The table below gives the change in time of the same run when one part is
taken out or one setting changed. The first three lines are measurements
of where the time goes, and none of them is a change to the design.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Deck
     - Time
     - Kept
   * - Core's 3,053 extracted capacitors left out
     - -21 %
     - no, a measurement
   * - Core's 166 bank switches as 1 kOhm resistors
     - -16 %
     - no, a measurement
   * - Replica left out (107 MOSFETs)
     - -15 %
     - no, a measurement
   * - reltol 2e-3
     - -6 %
     - no, it loosens every tolerance
   * - Clock edges of 2 ns in place of 1 ns
     - -12 %
     - no, the step spans the decision
   * - Clock edges of 3 ns
     - -14 %
     - no, little more than 2 ns
   * - 2 ns edges and trtol 28
     - -21 %
     - no, not checked over a record
   * - 2 ns edges and a 50 ns ceiling
     - 0 %
     - no
   * - Smooth tanh clocks with one breakpoint an edge
     - +17 %
     - no
   * - Gear integration
     - +56 %
     - no

The 2 ns edges were first kept. A 100-clock run at tt read 68.6 clocks to
a valid bitstream, 0.227 V of filter swing and 117.5 uW, as before, but the
2,000-clock run of ``make spectrum`` on a clean clone read 0.400 V of swing
and 62.6 dB at tt, and the 200-clock runs 0.348 V at 8 MHz and 0.443 V at
2 MHz, against 0.238 V at 8 MHz with 1 ns edges (``signoff sim
signoff/divreso.toml modulator --corner tt --at fclk=8e6 --at nrec=200``).
Inside a 2 ns edge the step
grows to 0.8 ns (200, 400, 800 and 600 ps), which spans the StrongARM
decision, as the smooth clocks of section 10 did. The edges are back at
1 ns, so a 2,000-clock run still takes about 35 minutes at tt on one core,
more than twice the aim of 15 minutes.
