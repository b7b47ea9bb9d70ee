.. ============================================================================
.. datasheet.rst  DIVRESO third-order CT delta-sigma modulator
.. ============================================================================

==========================================================
DIVRESO single-bit third-order continuous-time modulator
==========================================================

1. Description
==============

DIVRESO is a single-bit, third-order continuous-time delta-sigma modulator
on SKY130 for the sensor ADC of a wearable health patch. It samples at
4 MHz and converts a 50 kHz band (OSR 40), and a two-bit input RATE selects
2 or 8 MHz as well, at the same OSR (section 4). The loop filter is one fully
differential two-stage op-amp with feedforward compensation and an RC
network that forms a resonator, so the third order costs a single active
stage. Positive feedback through the cross-coupled R5 cancels the s^2 term
of the filter denominator when R4 = 3 R5 (Cho, Kim and Kim, "A Low-Power
Continuous-Time Delta-Sigma Modulator Using a Resonant Single Op-Amp
Third-Order Loop Filter", IEEE Transactions on Circuits and Systems II,
2018, Section III.A). A StrongARM latch and an SR latch quantize the filter
output, and a switched-resistor DAC returns the bit to the summing nodes as
a return-to-zero pulse of 75 % duty.

After RSTN rises, a replica RC of the filter's resistor unit and capacitor
cell is read by a second StrongARM, and the calibration state machine
binary-searches the 3-bit code of every capacitor bank in 54 clocks. It
then writes the code to all banks, powers the replica down, releases the
filter from reset and raises READY.

Every figure below is marked by its source. "Extracted" means the resonator
core (op-amp, CMFB, R1 to R7, capacitor banks, switches and reset switches)
is the netlist that Magic extracts from the drawn core, while the bias,
comparators, latch, DAC, replica and kit logic cells are transistor-level
schematics with estimated wire loads. "Schematic" means every block is a
schematic. "Model" means the real-number SystemVerilog model, whose
parameters come from block runs on the extracted netlist at the same
corner. Noise figures are estimates from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient runs.

2. Ports
========

The top level (spice/modulator.spice) has the ports listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, ground
   * - INP, INN
     - input
     - differential analog input, 1 Vpp differential full scale about
       0.9 V common mode
   * - VREFP, VREFN
     - input
     - DAC and replica references, 1.3 V and 0.5 V
   * - IREF
     - input
     - bias current, 2 uA into the chip
   * - CLK
     - input
     - 2, 4 or 8 MHz clock as RATE selects, 50 % duty; the comparator
       samples on its rising edge
   * - CLK75
     - input
     - DAC pulse clock, high from 12.5 % to 87.5 % of each period
   * - RSTN
     - input
     - reset, low active; calibration starts when it rises
   * - RATE1, RATE0
     - input
     - clock rate: 00 is 2 MHz, 01 is 4 MHz, 10 is 8 MHz, 11 is reserved
   * - DOUT
     - output
     - bitstream, one bit a clock
   * - READY
     - output
     - high once the calibration has ended and the loop is released
   * - TRIM2 to TRIM0
     - output
     - capacitor code chosen by the calibration

RATE and the clock may change only while RSTN is low, and RATE must be
steady over at least one clock edge before RSTN rises. A change of RATE
while RSTN is high drops READY, holds the filter in reset and powers the
replica down until RSTN has been cycled, and the reserved code holds the
modulator in the same way.

3. Operating conditions
=======================

The conditions below hold for every figure of this datasheet. The bench
supplies the clocks, the reference current and the DAC references each
through a source impedance with 1 ns edges.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V, through 0.5 ohm
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 4 MHz (2 and 8 MHz in section 4), CLK and CLK75 through 50 ohm
   * - References
     - VREFP 1.3 V and VREFN 0.5 V through 100 ohm, IREF 2 uA
   * - Input
     - through 1 kOhm a side; -3 dBFS is 0.354 V differential peak

The corners of the sign-off runs are listed below. Process, resistor and
capacitor corners are those of the kit's combined models.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 10 44

   * - Corner
     - MOS
     - Supply (V)
     - Temp (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - slow_cold
     - ss
     - 1.62
     - 0
     - high
   * - fast_hot
     - ff
     - 1.98
     - 70
     - low

4. Clock rates
==============

RATE selects the clock at a fixed OSR of 40. The resistors keep their
values and every capacitor bank switches in one, two or four of its
sub-banks, so every time constant of the loop scales with the period. The
bias block switches mirror units with the rate, and the replica follows
the filter's sub-banks.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 20 20 20

   * - RATE
     - Clock
     - Band
     - Sub-banks on
     - C1 (nominal)
     - Op-amp and CMFB current
   * - 00
     - 2 MHz
     - 25 kHz
     - four
     - 20 pF
     - two thirds
   * - 01
     - 4 MHz
     - 50 kHz
     - two
     - 10 pF
     - nominal
   * - 10
     - 8 MHz
     - 100 kHz
     - one
     - 5 pF
     - double
   * - 11
     - reserved
     -
     -
     -
     - held in reset

The figures at each rate are in the generated table "figures by clock
rate" of section 6, which gives the worst of the three corners. Peak SNDR,
dynamic range and the figure at OSR 80 come from the model, whose block
runs are made at the rate's bias and bank on the extracted core. Noise is
the .noise estimate of the extracted filter over fclk/80, scaled by the
square root of 50 kHz over the band so that one limit of 70 uV holds at
every rate. Reset release, the 200-clock swing and power come from short
whole-circuit runs of 200 clocks after the calibration at 8 MHz (tt and
slow_cold) and 2 MHz (tt), because a 2,000-clock run at every rate would
not fit the CI time. The Schreier figure of merit is the worst peak SNDR
plus 10 log10 of the band over the power at tt. At 8 MHz the same model
records are also read in 50 kHz, at OSR 80.

5. Performance
==============

The table below gives every binding row of the specification at the worst
of the three corners, from the clean-clone CI run of commit c85d4de on 2026-12-23.
Rows over mismatch give the worst of 20 samples a corner.

.. list-table::
   :header-rows: 1
   :widths: 42 14 14 14 16

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Peak SNDR in 50 kHz, -3 dBFS, after calibration (dB)
     - >= 64
     - 68.69
     - tt
     - model
   * - In-band input-referred noise, 1 Vpp full scale (uV rms)
     - <= 70
     - 50.7
     - slow_cold
     - extracted, .noise estimate
   * - Whole-circuit SNDR, 2,000 clocks, 20 kHz, -3 dBFS (dB)
     - >= 56, >= 60 at tt
     - 66.00
     - fast_hot
     - extracted
   * - Op-amp loop in the network, UGBW (MHz)
     - >= 4.6
     - 6.82
     - fast_hot
     - extracted
   * - Op-amp loop in the network, phase margin (deg)
     - >= 55
     - 60.7
     - slow_cold
     - extracted
   * - Time constant after calibration, 20 samples (%, defined in section 8)
     - -6 to 6
     - -3.87
     - fast_hot
     - extracted
   * - Reset release to a valid bitstream (us)
     - <= 30
     - 16.9
     - fast_hot
     - extracted
   * - Peak differential filter output, -3 dBFS 20 kHz (V)
     - <= 0.6
     - 0.252
     - slow_cold
     - extracted
   * - Power in conversion, tt (uW)
     - <= 220
     - 117.4
     - tt
     - extracted
   * - Model resonance against the AC run (%)
     - -3 to 3
     - 1.38
     - fast_hot
     - model against extracted
   * - Peak SNDR, stretch (dB)
     - >= 68
     - 68.69
     - tt
     - model
   * - Dynamic range, stretch (dB)
     - >= 72
     - 72.45
     - slow_cold
     - model

At 4 MHz every row, the stretch goals included, is met. At 8 MHz the
dynamic range misses its stretch goal (section 13).

6. Results at every corner
==========================

The tables below hold every row of the three sign-off configurations at
each of their corners, with the range of the samples where a row runs over
mismatch. They are generated by ``python3 -m divreso.datasheet`` from the
values of the clean-clone CI run of commit c85d4de on 2026-12-23, and the verdict on each row is
signoff's own. The crossings configuration runs the short benches at the
crossings of the supply, temperature, process and passive ranges
(ss_cold: ss, 1.62 V, 0 C; ff_hot_low_supply: ff, 1.62 V, 70 C;
ss_cold_rc_low and ff_hot_rc_high: the passives against the transistors).
The resonator configuration holds the drawn core alone, with its op-amp
rows on the extracted netlist.

.. include:: datasheet_results.rst

7. Model and transistors
========================

The model runs the same 2,000-clock condition as the whole-circuit
transient (20 kHz, -3 dBFS, hann window) beside its own 2^15-clock peak
record, so that model and transistors meet on one figure. The table below
sets them side by side for the run of commit 4bfe1be on 2026-12-22, on the core before the four-part banks; the current figures of both are in the generated tables of section 6. The SNDR of one 2,000-clock
transistor record moves by a few dB with the simulator's time grid alone
(design note "CI time of the whole-circuit run"), which is why the binding
SNDR is the model's.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - SNDR, 20 kHz, -3 dBFS, 2,000 clocks, hann (dB), transistors
     - 68.42
     - 67.71
     - 66.51
   * - Same condition (dB), model
     - 67.91
     - 68.44
     - 68.86
   * - Peak differential filter output (V), transistors
     - 0.244
     - 0.246
     - 0.233
   * - Peak differential filter output (V), model, 2^15 clocks at 9.89 kHz
     - 0.237
     - 0.257
     - 0.228
   * - Resonance f0 (kHz), AC run of the extracted core
     - 37.87
     - 39.51
     - 37.21
   * - Resonance f0 (kHz), model impulse response
     - 38.24
     - 39.85
     - 37.65
   * - Resonance Q, AC run of the extracted core
     - -948
     - -28.1
     - 30.9
   * - Resonance Q, model
     - -82.2
     - -20.9
     - 42.0
   * - Peak SNDR, -3 dBFS at 9.89 kHz, 2^15 clocks (dB), model, mean of 4
     - 68.78
     - 68.71
     - 68.43
   * - Spread of the 4 records (dB), model
     - 0.76
     - 0.54
     - 0.62
   * - HD3 at 9.89 kHz (dBc), model
     - -80.4
     - -80.3
     - -80.7

The spectra below are the model's 2^15-clock record at tt
(``make sweep``) and the transistors' 2,000-clock record at tt
(``python3 -m divreso.spectrum_plot``), both from run of commit 4bfe1be on 2026-12-22.

.. image:: model_spectrum_tt.png

.. image:: spectrum_tt.png

The model's SNDR against input level and against tone frequency at every
corner are plotted below from ``make sweep``. Its generated record,
``doc/sweep_results.rst``, lists every level and tone with its figure and
every record that failed.

.. image:: model_sndr_level.png

.. image:: model_sndr_tone.png

The model takes its parameters from block runs that its bench makes at the
same corner on the same netlist, the extracted core included. The table of
the parameters at each corner is part of the generated tables of
section 6. The blocks and their fits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Block run
     - Parameters
   * - Trim search
     - the code of the RTL search through d_cosim, used by every other run
   * - Network
     - R1 to R7, C1 to C3, the node capacitances and the R4 middle
       capacitance, fitted to three AC drives of the core's ports at the
       code
   * - Op-amp AC
     - gain, three poles and two zeros from AIN to OUT with the summing
       nodes held, and the input admittance with its Miller part
   * - Op-amp DC
     - cubic output compression, from a closed-loop DC sweep over
       +/-0.4 V of output
   * - Comparator
     - delay with 1 mV of overdrive and offset from a slow ramp, through
       the clock buffer and SR latch
   * - DAC
     - pulse current, edge instants and time constants into held summing
       nodes
   * - Noise
     - input-referred in-band noise of the filter with the DAC in its gap
       state (.noise)

The resonance of the model is fitted from its own impulse response, and
the AC run of the core at the same code serves only the comparison. The
planted fault that makes R4 equal to R5 in the schematic and the layout
(LVS still matches) moved the model's f0 to 63.2 kHz at tt, where the AC
run agreed within 0.1 %, and its SNDR to 57.9 to 58.1 dB, so sndr_peak
catches it.

8. Calibration
==============

The calibration searches the 3-bit code in 54 clocks (13.25 us after RSTN)
and writes it to all ten banks. The table below gives the code and the
time-constant error before and after calibration over 20 mismatch samples
a corner, for the run of commit 4bfe1be on 2026-12-22, on the core before the four-part banks. On the four-part core the 20-sample row reads -3.87 % at worst (fast_hot), CI run of commit c85d4de.
The time-constant error is the nominal resonance, 38.73 kHz at 4 MHz and
in proportion to the clock at the other rates, over the resonance fitted on
the extracted core at the code in question (the chosen code after
calibration, code 3 before), less one.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Code chosen (samples)
     - 3 (20)
     - 0 (20)
     - 7 (18), 6 (2)
   * - Time-constant error before calibration, code 3 (%)
     - 2.06 to 2.46
     - 27.50 to 28.03
     - -20.47 to -20.18
   * - Time-constant error after calibration (%)
     - 2.06 to 2.46
     - -2.20 to -1.77
     - -1.73 to 4.24
   * - Resonator 1/Q after calibration
     - -0.0035 to 0.0006
     - -0.0379 to -0.0340
     - 0.0280 to 0.0340

The histogram below shows the trimmed error of every sample, with the
untrimmed ones marked above it (``make sweep``). The bank's range, the
code boundaries and the crossings are worked out in
``doc/calibration_range.rst``.

.. image:: tau_histogram.png

9. Calibration logic
====================

The state machine (rtl/rctrim.sv) runs in the whole-circuit transient
through d_cosim on Icarus. Its self-checking testbench searches against the
model's replica at the centre of every reachable code and just inside both
sides of every code boundary, and checks the code, the 54-clock sequence,
CHARGE, the comparator clock, the replica's power-down and READY. A second
part asserts and releases reset 400 times at clocks drawn from a fixed
seed and counts every unknown output. The logic is laid out by the kit's
stock OpenROAD flow (sky130hd) and timed at the slow and fast Liberty
corners with a 5 % derate (``doc/calibration_logic.rst``). The table below
gives the figures of the run of commit 4bfe1be on 2026-12-22; the CI run of commit c85d4de met the same rows.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Limit
     - Value
   * - Testbench failures (logic_bench)
     - 0
     - 0
   * - Unknown outputs after reset (logic_reset)
     - 0
     - 0
   * - Routing and DRC violations (flow_violations)
     - 0
     - 0
   * - Worst slack, setup and hold, both corners (ns)
     - >= 0
     - 0.254

The planted fault that keeps the trial bit on the opposite decision is
caught by the testbench.

10. Power
=========

The whole circuit draws 117.4 uW in conversion at tt (1.8 V, 27 C), from
all supplies and references, averaged over the 2,000-clock record of the
CI run of commit c85d4de on 2026-12-23 (extracted), against 220 uW. At
8 and 2 MHz it draws 232.2 and 78.0 uW over 200 clocks.

11. Layout
==========

The resonator core is drawn by ``layout/resonator.py`` (KLayout's Python
module) and covers 144,510 um2. It is clean in KLayout's and Magic's DRC
decks and matches its schematic in LVS. The R4 and R5 units of both halves
form one common-centroid row with a dummy at each end, the op-amp input
pair is common-centroid, the P and N halves mirror each other about the
vertical axis, and the resistor row lies under the MIM banks. Each of the
ten banks is a field of four sub-banks of 9.48 um cells beside a block of
single-PMOS switch slices, and one gate decode beside the reset switches
serves every bank. The other blocks are not drawn yet and are simulated
from their schematics with estimated wire loads. The picture below is
drawn from the GDS by ``make layout-png``.

.. image:: layout_resonator.png

12. Run time
============

The clean-clone CI run of commit c85d4de on 2026-12-23 took 94.3 minutes on
the eight cores of the development machine and 407.2 core-minutes of bench
runs. The 2,000-clock whole-circuit transients on the extracted four-part
core took 3,897 to 4,491 s a corner (1.8 to 2.1 s a clock beside the other
runs), against an aim of about 15 minutes. This stands open (section 13).

13. Open items
==============

The items below are not met or not built and stand in ``signoff/pending``,
which CI prints.

- The replica comparator's offset row at the crossings reads 0.83 mV sigma
  at ss, 1.62 V, 0 C and 1.01 mV at ff, 1.62 V, 70 C against 0.5 mV, after
  three recorded attempts. The trimmed time constant holds over 20 samples
  at every corner and crossing.
- The model's dynamic range at 8 MHz, 70.9 to 71.9 dB against the stretch
  goal of 72 dB.
- The run time of the 2,000-clock whole-circuit transient and of CI
  (section 12).
- The StrongARM, replica StrongARM, SR latch, DAC, bias and replica are not
  drawn yet, and there is no macro, LEF abstract or xschem symbol.
